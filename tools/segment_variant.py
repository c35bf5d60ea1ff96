#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# segment_variant.py    amp2 with resegmented R1 and R2, against cells/
# ----------------------------------------------------------------------------
"""Write a variant of cells/amp2.spice whose R1 and R2 are split into another
number of equal segments of the same total resistance at typical, run
benches/amp2_block.sp with plain ngspice on cells/amp2.spice and on the
variant, one ngspice process at a time, and print the high cut-offs of both
(schematic):

    python3 tools/segment_variant.py --segments 20 --corner tt
    python3 tools/segment_variant.py --segments 1 --resistors r2 --corner tt,slow,fast

The variant goes to build/variants/amp2_seg<N>.spice, and each run to its own
folder build/variants/amp2_block_{cell,seg<N>}_<corner>/. cells/ is only read.

Each run's deck is the bench with a header in front: the kit's combined
models for the corner (the files that sky130.lib.spice names for that
process, with the resistor and capacitor corner swapped in), the corners of
signoff/lenbandtrim.limits.toml and the [spice] options and includes of
signoff/lenbandtrim.toml."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "amp2_block.sp"
CONFIG = ROOT / "signoff" / "lenbandtrim.toml"
VARIANTS = ROOT / "build" / "variants"
RES = "sky130_fd_pr__res_high_po_0p35"

# ----------------------------------------------------------------------------
# res_high_po_0p35 at typical, from the kit's res_high_po subcircuit
# (libs.tech/combined/continuous/models_resistors.spice):
#   weff  = w - 0.001 - 0.0672 (0.69 - w)          effective width, um
#   R(l)  = rhead_ps / (weff + 0.1558)             one head
#         + rsh (l + 0.247) / weff                 body
# ----------------------------------------------------------------------------

WIDTH_UM = 0.35
RSH_OHM = 325.0            # sw_sky130_fd_pr__res_high_po_rs, nominal
RHEAD_OHM = 345.8312       # rhead_ps, sw_poly_head_res = 1
WEFF_UM = WIDTH_UM - 0.001 - 0.0672 * (0.69 - WIDTH_UM)


def segment_ohm(length_um):
    """Resistance of one res_high_po_0p35 segment at typical."""
    return RHEAD_OHM / (WEFF_UM + 0.1558) + RSH_OHM * (length_um + 0.247) / WEFF_UM


def segment_length(ohm):
    """Length of one segment of the given resistance at typical."""
    return (ohm - RHEAD_OHM / (WEFF_UM + 0.1558)) * WEFF_UM / RSH_OHM - 0.247


# ----------------------------------------------------------------------------
# Variant
# ----------------------------------------------------------------------------

SEGMENT = re.compile(rf"^x(r[12])_seg(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{RES}\s+l=([\d.]+)\s*$",
                     re.I)


def chain(lines, name):
    """The segment lines of one resistor, in order from its first end to its
    last, with their lengths; they must be one unbranched series chain."""
    found = [(index, match) for index, line in enumerate(lines)
             if (match := SEGMENT.match(line)) and match[1].lower() == name]
    if not found:
        raise SystemExit(f"segment_variant: no {name} segments in cells/amp2.spice")
    found.sort(key=lambda item: int(item[1][2]))
    for (_, before), (_, after) in zip(found, found[1:]):
        if before[4] != after[3]:
            raise SystemExit(f"segment_variant: {name} is not one series chain")
    rows = [index for index, _ in found]
    if rows != list(range(rows[0], rows[0] + len(rows))):
        raise SystemExit(f"segment_variant: the {name} segments are not one block")
    first, last = found[0][1], found[-1][1]
    return rows, first[3], last[4], first[5], [float(match[6]) for _, match in found]


def resegment(lines, name, count):
    """lines with resistor name (r1 or r2) redrawn as count equal segments of
    the same total resistance at typical."""
    rows, start, end, substrate, lengths = chain(lines, name)
    total = sum(segment_ohm(length) for length in lengths)
    length = segment_length(total / count)
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    block = [f"* {name.upper()}, {count} x {total / count / 1e6:.3f} MOhm: {length:.2f} um"
             f" each, {len(lengths)} segments in cells/amp2.spice"]
    for index in range(count):
        block.append(f"x{name}_seg{index:<3d} {nodes[index]:8} {nodes[index + 1]:8} "
                     f"{substrate} {RES} l={length:.2f}")
    comment = rows[0] - 1
    if lines[comment].startswith(f"* {name.upper()},"):
        rows = [comment] + rows
    return lines[:rows[0]] + block + lines[rows[-1] + 1:], len(lengths)


def write_variant(count, names):
    """build/variants/amp2_seg<count>.spice, and the segment counts of the
    cell and the variant."""
    lines = (CELLS / "amp2.spice").read_text().splitlines()
    cell_counts, variant_counts = {}, {}
    for name in names:
        lines, cell_counts[name] = resegment(lines, name, count)
        variant_counts[name] = count
    for name in {"r1", "r2"} - set(names):
        cell_counts[name] = variant_counts[name] = len(chain(lines, name)[0])
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^\.include[ \t]+amp2_ota\.spice[ \t]*$", f".include {CELLS / 'amp2_ota.spice'}",
                  text, flags=re.M | re.I)
    text = (f"* variant of cells/amp2.spice: {', '.join(name.upper() for name in names)}"
            f" in {count} segments, written by tools/segment_variant.py\n" + text)
    VARIANTS.mkdir(parents=True, exist_ok=True)
    path = VARIANTS / f"amp2_seg{count}.spice"
    path.write_text(text)
    return path, cell_counts, variant_counts


# ----------------------------------------------------------------------------
# Header and deck
# ----------------------------------------------------------------------------

def read_config():
    """Corners of the limits file and the [spice] table of the configuration."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    return corners, config.get("spice", {})


def header(corner, spice):
    """Models, options, temperature and vdd of one corner."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = (f"res_{res}__cap_{cap}" if res != "nom" else "res_typical__cap_typical")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    models = [f"continuous/parameters_fet_{process}.spice",
              f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice",
              "continuous/models_global.spice", "continuous/models_fet.spice",
              "continuous/models_bjt.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
              f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / model}" for model in models]
    lines += [f".option seed=1 {spice.get('options', '')}".rstrip(),
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for path in spice.get("include", []):
        path = path.replace("$PDK_ROOT", str(pdk))
        lines.append(f'.include "{(ROOT / path).resolve()}"')
    return lines


def deck(corner, spice, amp2, counts):
    """benches/amp2_block.sp with the header behind its title, whole paths in
    its includes, amp2 taken from the given file and the noise groups' segment
    counts set to match it."""
    title, *body = BENCH.read_text().splitlines()
    out = [title, f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, "
           f"{corner['temp']} C, amp2 from {amp2.relative_to(ROOT)}"]
    out += header(corner, spice)
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = (BENCH.parent / match[1]).resolve()
            line = f".include {amp2 if path == CELLS / 'amp2.spice' else path}"
        for name, count in counts.items():
            line = re.sub(rf"^set {name}_segments = \d+$", f"set {name}_segments = {count}", line)
        out.append(line)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
FIGURE = re.compile(r"^(amp2_\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"check failed|unable to open", re.I)


def run(folder, text):
    """Run one deck with plain ngspice in its own folder; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if ERROR.search(line)]
    if result.returncode or bad:
        raise SystemExit(f"segment_variant: {folder / 'run.log'}: "
                         + (bad[0].strip() if bad else f"ngspice exit {result.returncode}"))
    figures = {match[1]: float(match[2]) for line in result.stdout.splitlines()
               if (match := FIGURE.match(line))}
    for name in ("amp2_highcut_spike_hz", "amp2_highcut_lfp_hz"):
        if name not in figures:
            raise SystemExit(f"segment_variant: {folder / 'run.log'}: no {name}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--segments", type=int, default=20, help="segments in the variant")
    parser.add_argument("--resistors", default="r1,r2", help="which to resegment: r1, r2 or both")
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    args = parser.parse_args()
    names = sorted(name.strip().lower() for name in args.resistors.split(","))
    if args.segments < 1 or not names or set(names) - {"r1", "r2"}:
        parser.error("--segments at least 1, --resistors from r1 and r2")

    corners, spice = read_config()
    variant, cell_counts, variant_counts = write_variant(args.segments, names)
    counts = ", ".join(f"{name.upper()} {cell_counts[name]}" for name in ("r1", "r2"))
    print(f"# cells/amp2.spice ({counts} segments) against {variant.relative_to(ROOT)}"
          f" ({', '.join(name.upper() for name in names)} {args.segments}), schematic")
    for corner_name in args.corner.split(","):
        if corner_name not in corners:
            parser.error(f"no corner {corner_name} in {CONFIG.relative_to(ROOT)}")
        corner = corners[corner_name]
        cell = run(VARIANTS / f"amp2_block_cell_{corner_name}",
                   deck(corner, spice, CELLS / "amp2.spice", cell_counts))
        other = run(VARIANTS / f"amp2_block_seg{args.segments}_{corner_name}",
                    deck(corner, spice, variant, variant_counts))
        label = f"{corner_name}_seg{args.segments}"
        for band in ("spike", "lfp"):
            ours, theirs = cell[f"amp2_highcut_{band}_hz"], other[f"amp2_highcut_{band}_hz"]
            print(f"{corner_name}_cell_highcut_{band}_hz = {ours:.6g}")
            print(f"{label}_highcut_{band}_hz = {theirs:.6g}")
            print(f"{label}_highcut_{band}_change_pct = {100 * (theirs / ours - 1):.3f}")


if __name__ == "__main__":
    sys.exit(main())
