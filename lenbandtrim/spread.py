# ----------------------------------------------------------------------------
# spread.py    64 channels on the low cut-off model, trimmed at each corner
# ----------------------------------------------------------------------------
"""make spread: the model's block runs at each corner, nominal and on
mismatch samples (signoff sim ... model_blocks), give the spread of the
unit-cell steps, the stack resistance and the MIM unit. 64 channels are
drawn from it with a fixed seed, each is an instance of the compiled model,
and each is trimmed by the production trim procedure (trim.trim_source)
at its corner. The record goes to runs/spread.txt and runs/spread.csv."""

import argparse
import csv
import datetime
import io
import json
import math
import pathlib
import subprocess
import sys
import types

import numpy as np

from lenbandtrim import model
from lenbandtrim.curve import CODES, TrimError
from lenbandtrim.measure import Bound, MeasureError
from lenbandtrim.spice import BITS, ROOT, SpiceError
from lenbandtrim.trim import NOMINAL_CODE, trim_source

CONFIG = "signoff/lenbandtrim.toml"
CORNERS = ("tt", "slow", "fast")
CHANNELS = 64
SAMPLES = 20
SEED = 64
LIMITS = (1.3, 2.0)
TARGET_HZ = 1.6
OSDI = ROOT / "build" / "models" / "lowcut.osdi"


# ----------------------------------------------------------------------------
# Block spreads
# ----------------------------------------------------------------------------

def run_blocks(out, samples, jobs):
    """signoff sim of model_blocks at the three corners: nominal, then the
    mismatch samples. Returns the two spec folders."""
    folders = {}
    for name, count in (("nominal", 0), ("samples", samples)):
        folder = out / name
        command = ["signoff", "sim", CONFIG, "model_blocks", "--corner", ",".join(CORNERS),
                   "--samples", str(count), "-j", str(jobs), "--out", str(folder)]
        print("#", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
        print(done.stdout.strip())
        if done.returncode != 0:
            raise SpiceError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stderr}")
        folders[name] = folder / "spec" / "model_blocks"
    return folders


def read_params(folder):
    params, blocks = model.load(folder / "model_params.json")
    return params, blocks


def block_spread(nominal, samples):
    """Relative sigmas over the mismatch samples: each bit's step, the
    stack's 1/R at the gate voltage of the nominal trimmed code, the MIM
    unit, the OTA's gain and Cpar."""
    p0, b0 = nominal
    code = min(CODES, key=lambda c: abs(math.log(model.lowcut_hz(c, p0["tnom"], p0) / TARGET_HZ)))
    vg = model.gate_voltage(code, p0["tnom"], p0)
    g0 = float(model.transadmittance(vg, p0["tnom"], p0))

    def sigma(values):
        return float(np.std(values, ddof=1)) if len(values) > 1 else 0.0

    spread = {f"dv{bit}": sigma([p[f"dv{bit}"] / p0[f"dv{bit}"] - 1 for p, _ in samples])
              for bit in range(BITS)}
    spread["stack_log_g"] = sigma([math.log(float(model.transadmittance(vg, p["tnom"], p)) / g0)
                                   for p, _ in samples])
    spread["mim_unit"] = sigma([b["preamp"]["unit"] / b0["preamp"]["unit"] - 1
                                for _, b in samples])
    spread["a"] = sigma([p["a"] / p0["a"] - 1 for p, _ in samples])
    spread["cpar"] = sigma([p["cpar"] / p0["cpar"] - 1 for p, _ in samples])
    return spread, code, vg


def draw_channels(nominal, spread, count, seed):
    """count channels, each with its own draw of every spread parameter.
    Cf is one MIM unit and Cin a hundred, so Cin's sigma is a tenth of the
    unit's."""
    rng = np.random.default_rng(seed)
    channels = []
    for _ in range(count):
        p = dict(nominal)
        for bit in range(BITS):
            p[f"dv{bit}"] = nominal[f"dv{bit}"] * (1 + spread[f"dv{bit}"] * rng.standard_normal())
        p["g0"] = nominal["g0"] * math.exp(spread["stack_log_g"] * rng.standard_normal())
        p["cf"] = nominal["cf"] * (1 + spread["mim_unit"] * rng.standard_normal())
        p["cin"] = nominal["cin"] * (1 + spread["mim_unit"] / 10 * rng.standard_normal())
        p["a"] = nominal["a"] * (1 + spread["a"] * rng.standard_normal())
        p["cpar"] = nominal["cpar"] * (1 + spread["cpar"] * rng.standard_normal())
        channels.append(p)
    return channels


# ----------------------------------------------------------------------------
# Trim on the model
# ----------------------------------------------------------------------------

def trim_channels(corner_name, vdd, channels, folder):
    """Before and after trim for each channel: the low cut-off at code 32,
    the code chosen, its low cut-off, and what went wrong if anything."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (folder / "spice").resolve()
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    corner = types.SimpleNamespace(name=corner_name, vdd=vdd, folder=folder)
    rows = []
    # one ngspice process a channel: an .ac of a deck of all 64 would solve
    # every channel for each code that one channel's trim asks for
    for index, channel in enumerate(channels):
        with model.CompiledModel(corner, [channel], f"spread_{index:02d}",
                                 env={"SPICE_USERINIT_DIR": str(init)}) as compiled:
            compiled.set_temp(channel["tnom"])
            row = {"channel": index}
            before = compiled.lowcut(0, NOMINAL_CODE, model.WIDE_WINDOW, model.WIDE_SWEEP)
            row["before_hz"] = before if not isinstance(before, Bound) else math.nan
            try:
                choice, points = trim_source(model.ModelSource(compiled, 0))
                after = dict(points)[choice.code]
                row.update(code=choice.code, after_hz=after,
                           problem="1.6 Hz outside the curve" if choice.outside else "")
            except (TrimError, MeasureError) as error:
                row.update(code=-1, after_hz=math.nan, problem=f"trim failed: {error}")
            rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                          capture_output=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           text=True, capture_output=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def summary(rows):
    before = np.array([r["before_hz"] for r in rows])
    after = np.array([r["after_hz"] for r in rows])
    good = np.isfinite(after)
    outside = [r["channel"] for r in rows
               if not (math.isfinite(r["after_hz"]) and LIMITS[0] <= r["after_hz"] <= LIMITS[1])]
    unserved = [r["channel"] for r in rows if r["problem"]]
    return {
        "before_min": np.nanmin(before), "before_max": np.nanmax(before),
        "before_sigma_mean": np.nanstd(before, ddof=1) / np.nanmean(before),
        "after_min": np.min(after[good]) if good.any() else math.nan,
        "after_max": np.max(after[good]) if good.any() else math.nan,
        "after_sigma_mean": (np.std(after[good], ddof=1) / np.mean(after[good])
                             if good.sum() > 1 else math.nan),
        "codes": sorted({r["code"] for r in rows if r["code"] >= 0}),
        "outside": outside, "unserved": unserved}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--channels", type=int, default=CHANNELS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--out", default=str(ROOT / "build" / "spread"))
    parser.add_argument("--record", default=str(ROOT / "runs" / "spread"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    command = "python3 -m lenbandtrim.spread " + " ".join(argv if argv is not None else sys.argv[1:])
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    # the commit that the run starts on, not the one checked out when it ends
    ran_on = commit()

    try:
        folders = run_blocks(out / "blocks", args.samples, args.jobs)
        report = [f"# 64-channel spread on the low cut-off model (models/lowcut.va)",
                  f"# written by lenbandtrim/spread.py: {command.strip()} (make spread)",
                  f"# commit {ran_on}, started {started}",
                  f"# block runs: signoff sim {CONFIG} model_blocks, nominal and "
                  f"{args.samples} mismatch samples a corner; {args.channels} channels drawn "
                  f"with seed {args.seed} + corner index; every figure is from the model",
                  ""]
        table = io.StringIO()
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["corner", "channel", "before_hz", "code", "after_hz", "problem"])
        for position, name in enumerate(CORNERS):
            nominal = read_params(folders["nominal"] / name)
            samples = sorted(folders["samples"].glob(f"{name}_sample_*"))
            if len(samples) != args.samples:
                raise SpiceError(f"{name}: {len(samples)} mismatch samples, expected {args.samples}")
            sampled = [read_params(folder) for folder in samples]
            spread, code, vg = block_spread(nominal, sampled)
            channels = draw_channels(nominal[0], spread, args.channels, args.seed + position)
            if "vdd" not in nominal[1]:
                raise model.FitError(f"{name}: the block run gives no supply voltage")
            rows = trim_channels(name, nominal[1]["vdd"], channels, out / "trim" / name)
            s = summary(rows)
            report += [f"== {name}: {nominal[0]['tnom']:g} C",
                       "block spread (relative sigma over the samples): " +
                       ", ".join(f"{key} {100 * value:.3f} %" for key, value in spread.items() if key != "stack_log_g") +
                       f"; stack 1/R at code {code} (vg {vg:.4f} V) {100 * spread['stack_log_g']:.2f} % in log",
                       f"before trim, code {NOMINAL_CODE}: {s['before_min']:.4g} Hz to "
                       f"{s['before_max']:.4g} Hz, sigma/mean {s['before_sigma_mean']:.4f}",
                       f"after trim: {s['after_min']:.4g} Hz to {s['after_max']:.4g} Hz, "
                       f"sigma/mean {s['after_sigma_mean']:.4f}",
                       f"trim codes used: {', '.join(map(str, s['codes']))}",
                       f"channels outside {LIMITS[0]} Hz to {LIMITS[1]} Hz after trim: "
                       f"{', '.join(map(str, s['outside'])) or 'none'}",
                       f"channels the trim could not serve: {', '.join(map(str, s['unserved'])) or 'none'}",
                       "channel  before (Hz)  code  after (Hz)  problem"]
            for r in rows:
                report.append(f"{r['channel']:7d}  {r['before_hz']:11.4g}  {r['code']:4d}  "
                              f"{r['after_hz']:10.4g}  {r['problem']}")
                writer.writerow([name, r["channel"], f"{r['before_hz']:.6g}", r["code"],
                                 f"{r['after_hz']:.6g}", r["problem"]])
            report.append("")
    except (SpiceError, MeasureError, TrimError, model.FitError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    record = pathlib.Path(args.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.with_suffix(".txt").write_text("\n".join(report) + "\n")
    record.with_suffix(".csv").write_text(
        f"# written by lenbandtrim/spread.py ({command.strip()}), commit {ran_on}; "
        "every figure from the model\n" + table.getvalue())
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
