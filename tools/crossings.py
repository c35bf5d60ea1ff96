#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Run each block's shortest bench, and the trim of the whole channel, once
at the crossings of the specification's ranges, outside CI:

    python3 tools/crossings.py [--jobs 3] [--record runs/crossings.txt]

The crossings are corners of their own, so the benches run through a
configuration written to build/crossings/crossings.toml: the blocks, cells,
[spice] and benches of signoff/lenbandtrim.toml with these corners and no
rows, and amp2's response deck. Every figure that a bench prints is
recorded, failures too, with the blocks whose layout was extracted."""

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lenbandtrim.toml"
FOLDER = ROOT / "build" / "crossings"

# name: (process, vdd, temp, res and cap, what it crosses)
CROSSINGS = {
    "slow_cold": ("ss", 1.7, 0, "high", "slow and cold: the slow corner"),
    "fast_hot_low_supply": ("ff", 1.7, 70, "low", "fast and hot at the low supply"),
    "ss_passives_low": ("ss", 1.7, 0, "low", "slow transistors, resistors and capacitors low, 0 C"),
    "ff_passives_high": ("ff", 1.9, 70, "high", "fast transistors, resistors and capacitors high, 70 C"),
    "fast_75c": ("ff", 1.9, 75, "low", "the fast corner 5 K above the range"),
}

# each block's shortest bench, then the trim window of the whole channel.
# amp2's is benches/amp2_response.sp, the channel's amp2_block less its noise
# groups: those name the schematic's resistor segments and OTA devices, so
# amp2_block stops on the extraction of the drawn amp2, and the crossings
# read only the response. The channel's configurations carry it.
BENCHES = ["pseudo_resistor", "trim_dac_block", "preamp_loop", "amp2_loop", "amp2_response", "trim"]


def extracted_blocks():
    """The blocks that signoff/lenbandtrim.toml simulates from their layout:
    its [[cell]] entries with a layout key."""
    blocks, name, in_cell = [], None, False
    for line in CONFIG.read_text().splitlines() + ["[end]"]:
        header = re.match(r"\s*\[\[?(\w+)", line)
        if header:
            in_cell, name = header.group(1) == "cell", None
            continue
        key = re.match(r'\s*(name|layout)\s*=\s*"([^"]*)"', line)
        if in_cell and key:
            if key.group(1) == "name":
                name = key.group(2)
            elif key.group(2) and name:
                blocks.append(name)
    return blocks


def configuration():
    """signoff/lenbandtrim.toml without its include, rows and faults, with
    the crossings as its corners."""
    kept, skipping = [], False
    for line in CONFIG.read_text().splitlines():
        header = re.match(r"\s*\[\[?(\w+)", line)
        if header:
            skipping = header.group(1) in ("spec", "fault")
        if skipping or re.match(r'include\s*=\s*"', line):
            continue
        kept.append(line)

    corners = []
    for name, (process, vdd, temp, passives, _) in CROSSINGS.items():
        corners += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"',
                    f"vdd     = {vdd}", f"temp    = {temp}", f'res     = "{passives}"',
                    f'cap     = "{passives}"', ""]
    head = ["# written by tools/crossings.py; the crossings of the specification's ranges",
            'kind = "models"', 'kit  = "sky130"', "",
            "[models]", 'no_liberty = "block benches at the crossings, no rows"', ""]
    return "\n".join(head + corners + kept) + "\n"


def run(config, bench, corner):
    """(bench, corner, printed figures or the failure)."""
    out = FOLDER / f"{corner}.{bench}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    if bench == "trim":
        command += ["--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
    text = lines[0].split(":", 1)[1].strip() if lines else (result.stdout + result.stderr).strip()
    if result.returncode != 0 and lines:
        text += f" (signoff sim exit {result.returncode})"
    return bench, corner, text, bool(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record", default="runs/crossings.txt")
    args = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "crossings.toml"
    config.write_text(configuration())

    jobs = [(bench, corner) for corner in CROSSINGS for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(config, *job), jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    drawn = extracted_blocks()
    blocks = (f"{' and '.join(drawn)} extracted, other blocks schematic" if drawn
              else "every block schematic")
    lines = [f"# crossings of the specification's ranges, made by: python3 tools/crossings.py "
             f"--jobs {args.jobs}",
             f"# commit {commit}{' with uncommitted changes' if dirty else ''}, "
             f"{datetime.date.today().isoformat()}, {blocks}",
             "# one line per bench and crossing: the figures it printed, or its failure"]
    for name, (process, vdd, temp, passives, about) in CROSSINGS.items():
        lines.append(f"# {name}: {process}, {vdd} V, {temp} C, resistors and capacitors "
                     f"{passives} ({about})")
    for bench, corner, text, _ in results:
        lines.append(f"{corner} {bench}: {text}")
    failed = [f"{corner} {bench}" for bench, corner, _, printed in results if not printed]
    record = "\n".join(lines) + "\n"
    print(record, end="")
    path = ROOT / args.record
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record)
    if failed:
        print(f"crossings: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
