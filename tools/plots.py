#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from the sign-off run folders
# ----------------------------------------------------------------------------
"""Draw the datasheet's main curves as small PNG files in doc/plots/ from the
run folders that `signoff run signoff/lenbandtrim.toml` leaves:

    python3 tools/plots.py
    python3 tools/plots.py --from build/signoff/lenbandtrim.sim.trim/spec \\
        --from build/signoff/lenbandtrim.sim.channel_ac/spec --corners tt
    python3 tools/plots.py --only gain

Each bench's run is looked for in the --from spec folders in the order given
(default build/signoff/lenbandtrim/spec), in spec/BENCH/CORNER/ and, for the
mismatch samples, spec/BENCH/CORNER_sample_N/. spec/values.csv gives the
trimmed low cut-off of every sample.

    gain            channel_ac: ac_spike.txt, ac_lfp.txt, command.log
    lowcut_vs_code  trim: curve.txt
    noise           noise: noise.txt, gain.txt
    lowcut_spread   values.csv, trim/CORNER_sample_N/command.log

Each caption says which blocks the run simulated extracted and which as
schematics (netlists/ of the run). A missing input is an error that names
the file; the other plots are still drawn, and the exit status is 1."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402  (after the backend)
import matplotlib.ticker          # noqa: E402
import numpy as np                # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lenbandtrim import measure                              # noqa: E402
from lenbandtrim.curve import CODES, TARGET_HZ, TrimError, parse_curve, pick_code  # noqa: E402
from lenbandtrim.measure import Bound, MeasureError          # noqa: E402
from lenbandtrim.trim import NOMINAL_CODE, WINDOW            # noqa: E402

SPEC = ROOT / "build" / "signoff" / "lenbandtrim" / "spec"
CONFIG = ROOT / "signoff" / "lenbandtrim.toml"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow", "fast")

# 6.4 x 4 inch at 100 dpi: 640 x 400 pixels, 30 kB to 60 kB a plot
SIZE_IN = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
OTHER_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:brown")
NOISE_BAND_HZ = (1.0, 1e4)
GAIN_REF_HZ = 1e3


class PlotError(RuntimeError):
    """An input is missing or cannot be read."""


def colour(corner):
    if corner in COLOURS:
        return COLOURS[corner]
    return OTHER_COLOURS[sum(map(ord, corner)) % len(OTHER_COLOURS)]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

class Runs:
    """The spec folders of one or more sign-off runs, searched in order."""

    def __init__(self, specs, config=CONFIG):
        self.specs = [pathlib.Path(spec) for spec in specs]
        self.config = pathlib.Path(config)

    def file(self, bench, folder, name):
        """spec/BENCH/FOLDER/NAME from the first spec folder that has it."""
        candidates = [spec / bench / folder / name for spec in self.specs]
        for path in candidates:
            if path.is_file():
                return path
        raise PlotError(f"missing {' and '.join(map(str, candidates))}")

    def netlists(self):
        """Which blocks the run simulated extracted and which as schematics,
        from the netlists/ folder beside the first spec folder."""
        folder = self.specs[0].parent / "netlists"
        names = sorted(path.name for path in folder.glob("*.spice"))
        if not names:
            raise PlotError(f"missing netlists in {folder}")
        extracted = [name[:-len(".spice")] for name in names if ".schematic." not in name]
        schematic = [name.split(".")[0] for name in names if ".schematic." in name]
        parts = []
        if extracted:
            parts.append(f"{', '.join(extracted)} extracted")
        if schematic:
            parts.append(f"{', '.join(schematic)} schematic")
        return "; ".join(parts)

    def values(self):
        """(path, rows) of every values.csv, in the order of the spec folders."""
        found = []
        for spec in self.specs:
            path = spec / "values.csv"
            if path.is_file():
                with open(path, newline="") as stream:
                    found.append((path, list(csv.DictReader(stream))))
        if not found:
            raise PlotError(f"missing {' and '.join(str(spec / 'values.csv') for spec in self.specs)}")
        return found

    def spec_rows(self):
        """The [[spec]] rows of the configuration and the files it includes."""
        rows, seen, todo = [], set(), [self.config]
        while todo:
            path = todo.pop(0)
            if path in seen:
                continue
            seen.add(path)
            if not path.is_file():
                raise PlotError(f"missing {path}")
            with open(path, "rb") as stream:
                table = tomllib.load(stream)
            rows += table.get("spec", [])
            include = table.get("include", [])
            for name in [include] if isinstance(include, str) else include:
                todo.append(ROOT / name)
        return rows


def read_response(path):
    """Frequency and gain in dB of a complex wrdata file of v(OUT), 1 V ac in."""
    try:
        freq, values = measure.read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return freq, measure.gain_db(values)


def trimmed_code(path):
    """The code that the bench trimmed to, from its printed note."""
    match = re.search(r"^# trimmed code (\d+)", path.read_text(), re.M)
    if not match:
        raise PlotError(f"{path}: no line '# trimmed code N'")
    return int(match.group(1))


def printed(path, name):
    """A 'name = value' figure that a bench printed in its command.log."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if not match:
        raise PlotError(f"{path}: no line '{name} = value'")
    return float(match.group(1))


def read_curve(path):
    """(code, Hz or Bound) pairs of a trim curve file, by code, and the
    window that its bounds refer to."""
    text = path.read_text()
    try:
        points = sorted(parse_curve(text))
    except TrimError as error:
        raise PlotError(f"{path}: {error}") from None
    match = re.search(r"window\s+([-+.\deE]+)\s*Hz\s+to\s+([-+.\deE]+)\s*Hz", text)
    window = (float(match.group(1)), float(match.group(2))) if match else WINDOW
    return points, window


def hz(f):
    """A frequency in Hz or kHz, for labels."""
    return f"{f / 1e3:g} kHz" if f >= 1e3 else f"{f:g} Hz"


def plain_log_ticks(axis):
    """1, 10, 100 rather than 10^0, 10^1, 10^2 on a log axis."""
    plain = matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}")
    axis.set_major_formatter(plain)
    low, high = axis.get_view_interval()
    if high / low < 100:
        # two decades or less: label minor ticks too
        subs = (2, 3, 4, 5, 6, 7, 8, 9) if high / low < 10 else (2, 5)
        axis.set_minor_locator(matplotlib.ticker.LogLocator(subs=subs))
        axis.set_minor_formatter(plain)
    else:
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def caption(title, bench, corners, runs):
    return f"{title}\n{runs.netlists()}\nbench {bench}, {', '.join(corners)}"


def finish(fig, ax, out, name, ncol):
    """Grid, the legend under the axes where it hides no curve, and the file."""
    ax.grid(True, which="major", alpha=0.4)
    ax.grid(True, which="minor", alpha=0.15)
    fig.legend(loc="outside lower center", ncol=ncol, fontsize=7, frameon=False)
    path = out / f"{name}.png"
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def figure():
    fig, ax = plt.subplots(figsize=SIZE_IN, layout="constrained")
    return fig, ax


def lowcut_band(runs):
    """min and max of the specification's trimmed low cut-off row."""
    for row in runs.spec_rows():
        if row.get("figure") == "trim.lowcut_trimmed_hz" and "min" in row and "max" in row:
            return float(row["min"]), float(row["max"])
    raise PlotError(f"{runs.config}: no [[spec]] row of trim.lowcut_trimmed_hz with min and max")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_gain(runs, corners, out):
    """Channel gain against frequency at the trimmed code, both settings."""
    curves = []
    for corner in corners:
        code = trimmed_code(runs.file("channel_ac", corner, "command.log"))
        spike = read_response(runs.file("channel_ac", corner, "ac_spike.txt"))
        lfp = read_response(runs.file("channel_ac", corner, "ac_lfp.txt"))
        curves.append((corner, code, spike, lfp))

    fig, ax = figure()
    top = -math.inf
    for corner, code, (freq, gain), (freq_lfp, gain_lfp) in curves:
        ax.semilogx(freq, gain, color=colour(corner), lw=1.4,
                    label=f"{corner}, spike, code {code}")
        ax.semilogx(freq_lfp, gain_lfp, color=colour(corner), lw=1.2, ls="--",
                    label=f"{corner}, field potential")
        top = max(top, gain.max(), gain_lfp.max())
    ax.set_ylim(top - 45, top + 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(caption("Channel gain, electrode to OUT, trimmed code",
                         "channel_ac", corners, runs), fontsize=10)
    return finish(fig, ax, out, "gain", ncol=3)


def plot_lowcut_vs_code(runs, corners, out):
    """Low cut-off against trim code, bounds at the edges of the window."""
    band = lowcut_band(runs)
    curves = []
    for corner in corners:
        path = runs.file("trim", corner, "curve.txt")
        points, window = read_curve(path)
        try:
            code = pick_code(points)
        except TrimError as error:
            print(f"plots: {path}: {error}; no trimmed code marked", file=sys.stderr)
            code = None
        curves.append((corner, points, window, code))

    fig, ax = figure()
    ax.axhspan(*band, color="tab:green", alpha=0.15,
               label=f"trimmed limits, {band[0]:g} Hz to {band[1]:g} Hz")
    ax.axhline(TARGET_HZ, color="tab:green", lw=1, label=f"target {TARGET_HZ:g} Hz")
    edges = set()
    for corner, points, window, code in curves:
        measured = [(c, v) for c, v in points if not isinstance(v, Bound)]
        if measured:
            ax.semilogy(*zip(*measured), color=colour(corner), lw=1.2,
                        marker=".", ms=4, label=corner)
        for bound, edge in ((Bound.BELOW, window[0]), (Bound.ABOVE, window[1])):
            codes = [c for c, v in points if v is bound]
            if codes:
                edges.add((bound, edge))
                ax.semilogy(codes, [edge] * len(codes), ls="none", marker="o", ms=4,
                            mfc="none", color=colour(corner))
        if code is not None:
            ax.semilogy([code], [dict(points)[code]], ls="none", marker="*", ms=11,
                        color=colour(corner), mec="white", mew=0.5)
    for bound, edge in sorted(edges, key=lambda e: e[1]):
        ax.axhline(edge, color="grey", lw=0.8, ls=":")
        ax.plot([], [], ls="none", marker="o", ms=4, mfc="none", color="grey",
                label=f"open: {bound.value} {edge:g} Hz, window edge")
    shown = [TARGET_HZ / 10, TARGET_HZ * 10]
    shown += [v for _, points, _, _ in curves for _, v in points if not isinstance(v, Bound)]
    shown += [edge for _, _, window, _ in curves for edge in window]
    if any(code is not None for *_, code in curves):
        ax.plot([], [], ls="none", marker="*", ms=9, color="grey", label="trimmed code")
    ax.set_ylim(min(shown) / 2, max(shown) * 2)
    plain_log_ticks(ax.yaxis)
    ax.set_xlim(CODES[0] - 1, CODES[-1] + 1)
    ax.set_xlabel(f"trim code (TRIM5..TRIM0); {NOMINAL_CODE} untrimmed")
    ax.set_ylabel("low cut-off (Hz)")
    ax.set_title(caption("Low cut-off against trim code, spike setting",
                         "trim", corners, runs), fontsize=10)
    return finish(fig, ax, out, "lowcut_vs_code", ncol=3)


def plot_noise(runs, corners, out):
    """Input-referred noise density: output density over the 1 kHz gain."""
    curves = []
    for corner in corners:
        noise_path = runs.file("noise", corner, "noise.txt")
        try:
            freq, density = measure.read_wrdata(noise_path, complex_values=False)
            gain_freq, gain = read_response(runs.file("noise", corner, "gain.txt"))
            gain_1k = 10 ** (measure.value_at(gain_freq, gain, GAIN_REF_HZ) / 20)
            f_lo = max(NOISE_BAND_HZ[0], freq[0])
            f_hi = min(NOISE_BAND_HZ[1], freq[-1])
            rms = measure.integrate_noise(freq, density, f_lo, f_hi) / gain_1k
        except MeasureError as error:
            raise PlotError(f"{noise_path.parent}: {error}") from None
        curves.append((corner, freq, density / gain_1k, rms, (f_lo, f_hi)))

    fig, ax = figure()
    for corner, freq, density, rms, (f_lo, f_hi) in curves:
        ax.loglog(freq, 1e9 * density, color=colour(corner), lw=1.4,
                  label=f"{corner}: {1e6 * rms:.2f} uV rms at the input, "
                        f"{hz(f_lo)} to {hz(f_hi)}")
    plain_log_ticks(ax.yaxis)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(r"output noise / 1 kHz gain (nV/$\sqrt{\mathrm{Hz}}$)")
    ax.set_title(caption("Input-referred noise, trimmed code, spike setting, "
                         "source resistors noiseless", "noise", corners, runs), fontsize=10)
    return finish(fig, ax, out, "noise", ncol=2)


def sample_lowcuts(runs):
    """{corner: [(sample, before, after)]}: after trim from values.csv, before
    trim (code 32) from each sample's printed lowcut_nominal_hz, since
    values.csv holds only the spread of that figure."""
    names = {row["name"] for row in runs.spec_rows()
             if row.get("figure") == "trim.lowcut_trimmed_hz" and row.get("samples")
             and row.get("statistic", "worst") == "worst"}
    after = {}
    paths = []
    for path, rows in runs.values():
        paths.append(path)
        for row in rows:
            match = re.fullmatch(r"(\S+) sample (\d+)", row["where"].strip())
            if row["row"] in names and match:
                after.setdefault(match.group(1), {})[int(match.group(2))] = float(row["value"])
        if after:
            break
    if not after:
        raise PlotError(f"{' and '.join(map(str, paths))}: no sample of "
                        f"trim.lowcut_trimmed_hz (rows {', '.join(sorted(names)) or 'none'})")

    found = {}
    for corner in sorted(after, key=lambda c: (CORNERS + (c,)).index(c)):
        found[corner] = []
        for sample, value in sorted(after[corner].items()):
            log = runs.file("trim", f"{corner}_sample_{sample}", "command.log")
            found[corner].append((sample, printed(log, "lowcut_nominal_hz"), value))
    return found


def spread(values):
    """sigma/mean in per cent, as signoff's statistic takes it (n - 1)."""
    if len(values) < 2:
        return "one sample"
    return f"{100 * np.std(values, ddof=1) / np.mean(values):.2g} %"


def plot_lowcut_spread(runs, corners, out):
    """Low cut-off of every mismatch sample before and after trim."""
    band = lowcut_band(runs)
    samples = sample_lowcuts(runs)

    fig, ax = figure()
    ax.axhspan(*band, color="tab:green", alpha=0.15,
               label=f"trimmed limits, {band[0]:g} Hz to {band[1]:g} Hz")
    ax.axhline(TARGET_HZ, color="tab:green", lw=1, label=f"target {TARGET_HZ:g} Hz")
    ticks, labels, values = [], [], []
    for i, (corner, rows) in enumerate(samples.items()):
        before = np.array([b for _, b, _ in rows])
        after = np.array([a for _, _, a in rows])
        # fixed spread across the strip, by sample order
        jitter = np.linspace(-0.3, 0.3, len(rows)) if len(rows) > 1 else np.zeros(1)
        x = 3 * i
        ax.semilogy(x + jitter, before, ls="none", marker="o", ms=4, mfc="none",
                    color=colour(corner))
        ax.semilogy(x + 1 + jitter, after, ls="none", marker="o", ms=4, alpha=0.8,
                    color=colour(corner))
        ticks += [x, x + 1]
        labels += [f"{corner}\ncode {NOMINAL_CODE}\n{spread(before)}",
                   f"{corner}\ntrimmed\n{spread(after)}"]
        values += list(before) + list(after)
    ax.plot([], [], ls="none", marker="o", mfc="none", color="grey",
            label=f"before trim, code {NOMINAL_CODE}")
    ax.plot([], [], ls="none", marker="o", color="grey", label="after trim")
    ax.set_xticks(ticks, labels, fontsize=7)
    ax.set_xlim(-0.8, 3 * len(samples) - 1.2)
    ax.set_ylim(min(values + [band[0]]) / 1.5, max(values + [band[1]]) * 1.5)
    plain_log_ticks(ax.yaxis)
    ax.set_ylabel("low cut-off (Hz)")
    ax.set_xlabel("corner, code, sigma/mean of the samples")
    counts = sorted({len(rows) for rows in samples.values()})
    ax.set_title(caption("Low cut-off of each mismatch sample before and after trim",
                         "trim", [f"{'/'.join(map(str, counts))} samples a corner"], runs),
                 fontsize=10)
    return finish(fig, ax, out, "lowcut_spread", ncol=4)


PLOTS = {
    "gain": plot_gain,
    "lowcut_vs_code": plot_lowcut_vs_code,
    "noise": plot_noise,
    "lowcut_spread": plot_lowcut_spread,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from sign-off run folders.")
    parser.add_argument("--from", dest="specs", action="append", metavar="SPEC",
                        help=f"a spec folder of a sign-off run, searched in the order given "
                             f"(default {SPEC.relative_to(ROOT)})")
    parser.add_argument("--only", choices=PLOTS, help="draw this plot alone")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the gain, trim curve and noise plots (default tt,slow,fast)")
    parser.add_argument("--config", default=str(CONFIG),
                        help="sign-off configuration that holds the limits")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNG files")
    args = parser.parse_args(argv)

    runs = Runs(args.specs or [SPEC], args.config)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, plot in PLOTS.items():
        if args.only and name != args.only:
            continue
        # an old plot must not stand in for one that fails now
        (out / f"{name}.png").unlink(missing_ok=True)
        try:
            path = plot(runs, corners, out)
        except (PlotError, OSError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
