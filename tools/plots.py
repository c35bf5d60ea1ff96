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
    python3 tools/plots.py --from build/signoff/lenbandtrim.sim.temperature/spec \\
        --from build/signoff/lenbandtrim.sim.model/spec --only lowcut_temperature
    python3 tools/plots.py --only lowcut_spread --spread build/spread/record.csv
    python3 tools/plots.py --from build/signoff/lenbandtrim.sim.settle/spec \\
        --only settle_powerup
    python3 tools/plots.py --from build/signoff/lenbandtrim/spec \\
        --held build/signoff/lenbandtrim_held/spec --only lowcut_supply

Each bench's run is looked for in the --from spec folders in the order given
(default build/signoff/lenbandtrim/spec), in spec/BENCH/CORNER/ and, for the
mismatch samples, spec/BENCH/CORNER_sample_N/. spec/values.csv gives the
trimmed low cut-off of every sample. The plots that set both modes side by
side take the specification's mode (GDRIVE = 0) from the --from folders and
the held mode (GDRIVE = 1) from the --held folders (default
build/signoff/lenbandtrim_held/spec, a run of signoff/lenbandtrim_held.toml),
and check each curve's heading for its mode.

    gain                channel_ac: ac_spike.txt, ac_lfp.txt, command.log
    lowcut_vs_code      trim: curve.txt; model: model_curve.txt where a
                        corner has it
    noise               noise: noise.txt, gain.txt
    lowcut_spread       values.csv, trim/CORNER_sample_N/command.log, and
                        the 64-channel record of `make spread` on the model
                        (--spread, default runs/spread.csv)
    lowcut_temperature  temperature: temperature_curve.txt, command.log, both
                        modes
    lowcut_supply       supply_hold: supply_curve.txt, command.log, both
                        modes; the held configuration's rows give the band
    settle_powerup      settle: settle_powerup_waves.txt, command.log, at one
                        corner (--settle-corner, default slow)

Each caption says which blocks the run simulated extracted and which as
schematics (netlists/ of the run), and which curves come from the compiled
Verilog-A model. A missing input is an error that names the file, except a
corner's model curve on lowcut_vs_code, which older runs lack: that plot
then draws the transistors alone and says so. The other plots are still
drawn, and the exit status is 1."""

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
from lenbandtrim.bench import SUPPLY_FIGURES, TRIM_TEMP, WAVES_FILE  # noqa: E402
from lenbandtrim.curve import CODES, TARGET_HZ, TrimError, parse_curve, pick_code  # noqa: E402
from lenbandtrim.measure import Bound, MeasureError          # noqa: E402
from lenbandtrim.spice import mode_name                      # noqa: E402
from lenbandtrim.trim import NOMINAL_CODE, WINDOW            # noqa: E402

SPEC = ROOT / "build" / "signoff" / "lenbandtrim" / "spec"
CONFIG = ROOT / "signoff" / "lenbandtrim.toml"
HELD_SPEC = ROOT / "build" / "signoff" / "lenbandtrim_held" / "spec"
HELD_CONFIG = ROOT / "signoff" / "lenbandtrim_held.toml"
OUT = ROOT / "doc" / "plots"
SPREAD = ROOT / "runs" / "spread.csv"
SPREAD_HEADER = ["corner", "channel", "before_hz", "code", "after_hz", "problem"]
CORNERS = ("tt", "slow", "fast")
SETTLE_CORNER = "slow"

# 6.4 x 4 inch at 100 dpi: 640 x 400 pixels, 30 kB to 75 kB a plot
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

    def __init__(self, specs, config=CONFIG, spread=SPREAD, settle_corner=SETTLE_CORNER,
                 held=None, held_config=HELD_CONFIG):
        self.specs = [pathlib.Path(spec) for spec in specs]
        self.config = pathlib.Path(config)
        self.spread = pathlib.Path(spread)
        self.settle_corner = settle_corner
        self.held = [pathlib.Path(spec) for spec in held or [HELD_SPEC]]
        self.held_config = pathlib.Path(held_config)

    def held_runs(self):
        """The held mode's spec folders and configuration, as Runs."""
        return Runs(self.held, self.held_config, self.spread, self.settle_corner,
                    self.held, self.held_config)

    def find(self, bench, folder, name):
        """spec/BENCH/FOLDER/NAME from the first spec folder that has it, or
        None."""
        for spec in self.specs:
            path = spec / bench / folder / name
            if path.is_file():
                return path
        return None

    def file(self, bench, folder, name):
        """spec/BENCH/FOLDER/NAME from the first spec folder that has it."""
        path = self.find(bench, folder, name)
        if path is None:
            candidates = [spec / bench / folder / name for spec in self.specs]
            raise PlotError(f"missing {' and '.join(map(str, candidates))}")
        return path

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
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: {name} = {match.group(1)!r} is not a number") from None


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


def positive(word):
    """A finite positive number, or None."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None


def data_lines(path):
    """(line number, line) of the lines that are neither blank nor comments."""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


def model_inside(curve, window):
    """(code, Hz) of a model curve that lie inside window."""
    return [(code, value) for code, value in curve.items()
            if not isinstance(value, Bound) and window[0] <= value <= window[1]]


def read_model_curve(path):
    """{code: low cut-off in Hz, or a Bound} of the compiled model, from the
    model bench's 'code lowcut_hz pole_hz' lines, every code once; a low
    cut-off outside the bench's window is the word 'above' or 'below'."""
    curve = {}
    bounds = {bound.value: bound for bound in Bound}
    for number, line in data_lines(path):
        fields = line.split()
        values = [bounds.get(fields[1]) or positive(fields[1]) if len(fields) > 1 else None]
        values += [positive(field) for field in fields[2:]]
        if (len(fields) != 3 or not re.fullmatch(r"\d+", fields[0]) or None in values):
            raise PlotError(f"{path}:{number}: expected 'code lowcut_hz pole_hz' with positive "
                            f"frequencies, got {line.strip()!r}")
        code = int(fields[0])
        if code not in CODES or code in curve:
            raise PlotError(f"{path}:{number}: code {code} "
                            f"{'appears twice' if code in curve else 'outside 0..63'}")
        curve[code] = values[0]
    missing = [code for code in CODES if code not in curve]
    if missing:
        raise PlotError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return curve


WAVES_KEYS = ("corner", "code", "switch_s", "final_pre_out_v", "final_out_v", "final_inp_v",
              "band_v")


def read_settle_waves(path):
    """The settle bench's power-up record: its first heading line (what was
    run), its '# key = value' lines (WAVES_KEYS), and the columns time,
    pre_out, OUT, vcm and inp (an OTA input) as arrays."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# power-up"):
        raise PlotError(f"{path}: no heading '# power-up ...' on its first line")
    keys = {}
    for line in lines:
        match = re.fullmatch(r"#\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            keys[match.group(1)] = match.group(2)
    missing = [key for key in WAVES_KEYS if key not in keys]
    if missing:
        raise PlotError(f"{path}: no '# {missing[0]} = value' line")
    try:
        values = {key: (keys[key] if key == "corner" else
                        int(keys[key]) if key == "code" else float(keys[key]))
                  for key in WAVES_KEYS}
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = []
    for number, line in data_lines(path):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 5 or not all(map(math.isfinite, row)):
            raise PlotError(f"{path}:{number}: expected 'time pre_out OUT vcm inp', "
                            f"got {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, expected two or more")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise PlotError(f"{path}: time not increasing")
    if not data[0][0] <= values["switch_s"] < data[0][-1]:
        raise PlotError(f"{path}: the switch at {values['switch_s']:g} s lies outside the record")
    return lines[0].lstrip("# ").strip(), values, data


def check_temperatures(path, points):
    temps = [temp for temp, _ in points]
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} temperature lines, expected two or more")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise PlotError(f"{path}: temperatures not rising: {', '.join(f'{t:g}' for t in temps)}")


def read_temperature_log(path):
    """The temperature bench's trimmed code, its '# T C: low cut-off X Hz'
    notes as (T, Hz), and its printed lowcut_min_hz and lowcut_max_hz,
    which must be the lowest and highest of the notes."""
    code = trimmed_code(path)
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not re.match(r"#\s*\S+\s+C:", line):
            continue
        match = re.fullmatch(r"#\s*([-+]?\d+(?:\.\d*)?)\s+C:\s+low cut-off\s+(\S+)\s+Hz\s*", line)
        value = positive(match.group(2)) if match else None
        if value is None:
            raise PlotError(f"{path}:{number}: expected '# T C: low cut-off X Hz' with a "
                            f"positive X, got {line.strip()!r}")
        points.append((float(match.group(1)), value))
    check_temperatures(path, points)
    figures = (printed(path, "lowcut_min_hz"), printed(path, "lowcut_max_hz"))
    values = [value for _, value in points]
    # the notes hold 4 digits, the figures 6
    for name, figure, value in (("lowcut_min_hz", figures[0], min(values)),
                                ("lowcut_max_hz", figures[1], max(values))):
        if not math.isclose(figure, value, rel_tol=1e-3):
            raise PlotError(f"{path}: {name} = {figure:g} is not the "
                            f"{'lowest' if name == 'lowcut_min_hz' else 'highest'} "
                            f"low cut-off of its temperature lines, {value:.4g} Hz")
    return code, points, figures


class Curve:
    """A low cut-off curve that a bench wrote with write_points: the code,
    the trim condition (C or V), the other condition (V or C), the mode and
    the (x, Hz) points."""

    def __init__(self, path, code, trim, other, held, points):
        self.path, self.code, self.trim, self.other = path, code, trim, other
        self.held, self.points = held, points

    def at(self, x):
        """The low cut-off at x, or None."""
        for point, value in self.points:
            if math.isclose(point, x, rel_tol=1e-9):
                return value
        return None


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# the quantity of the x column, its unit and the unit of the other condition
CURVE_AXES = {"temperature": ("temperature (C)", "C", "V"), "supply": ("VDD (V)", "V", "C")}


def read_lowcut_curve(path, axis):
    """The Curve of a temperature_curve.txt (axis "temperature") or
    supply_curve.txt (axis "supply"): a heading '# QUANTITY  low cut-off at
    code N, trimmed at X UNIT, Y UNIT, MODE (Hz)', then 'x Hz' rows with x
    rising and the low cut-off positive."""
    quantity, unit, other_unit = CURVE_AXES[axis]
    modes = {mode_name(held): held for held in (False, True)}
    lines = path.read_text().splitlines()
    heading = re.fullmatch(
        rf"#\s*{re.escape(quantity)}\s+low cut-off at code (\d+), trimmed at ({NUMBER}) "
        rf"{unit}, ({NUMBER}) {other_unit}, ({'|'.join(map(re.escape, modes))}) \(Hz\)\s*",
        lines[0] if lines else "")
    if not heading:
        raise PlotError(f"{path}: no heading '# {quantity}  low cut-off at code N, trimmed at "
                        f"X {unit}, Y {other_unit}, MODE (Hz)' on its first line")
    code = int(heading.group(1))
    if code not in CODES:
        raise PlotError(f"{path}: code {code} outside 0..63")
    points = []
    for number, line in data_lines(path):
        fields = line.split()
        value = positive(fields[1]) if len(fields) == 2 else None
        try:
            x = float(fields[0])
        except ValueError:
            value = None
        if value is None or not math.isfinite(x):
            raise PlotError(f"{path}:{number}: expected 'x lowcut_hz' with a positive "
                            f"frequency, got {line.strip()!r}")
        points.append((x, value))
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} data rows, expected two or more")
    xs = [x for x, _ in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise PlotError(f"{path}: {axis} not rising: {', '.join(f'{x:g}' for x in xs)}")
    return Curve(path, code, float(heading.group(2)), float(heading.group(3)),
                 modes[heading.group(4)], points)


def check_mode(curve, held):
    if curve.held != held:
        raise PlotError(f"{curve.path}: {mode_name(curve.held)}, but it was given as a run of "
                        f"the {mode_name(held)} ({'--held' if held else '--from'})")


def temperature_curve(runs, corner, held):
    """The temperature bench's curve of one corner in one mode, checked
    against its command.log: the same code, trimmed at 37 C, and the
    printed lowcut_min_hz and lowcut_max_hz its lowest and highest points."""
    curve = read_lowcut_curve(runs.file("temperature", corner, "temperature_curve.txt"),
                              "temperature")
    check_mode(curve, held)
    if curve.trim != TRIM_TEMP:
        raise PlotError(f"{curve.path}: trimmed at {curve.trim:g} C, not {TRIM_TEMP:g} C")
    log = runs.file("temperature", corner, "command.log")
    code, _, (low, high) = read_temperature_log(log)
    values = [value for _, value in curve.points]
    if code != curve.code:
        raise PlotError(f"{curve.path}: code {curve.code}, but {log} trimmed code {code}")
    # the log's figures hold 6 digits, the curve 7
    if not (math.isclose(low, min(values), rel_tol=1e-5)
            and math.isclose(high, max(values), rel_tol=1e-5)):
        raise PlotError(f"{curve.path}: {min(values):.6g} Hz to {max(values):.6g} Hz, but {log} "
                        f"printed lowcut_min_hz = {low:g} and lowcut_max_hz = {high:g}")
    return curve


def supply_curve(runs, corner, held):
    """The supply_hold bench's curve of one corner in one mode, checked
    against its command.log: the same trimmed code, and the printed figures
    at 1.7 V and 1.9 V its points there."""
    curve = read_lowcut_curve(runs.file("supply_hold", corner, "supply_curve.txt"), "supply")
    check_mode(curve, held)
    log = runs.file("supply_hold", corner, "command.log")
    code = trimmed_code(log)
    if code != curve.code:
        raise PlotError(f"{curve.path}: code {curve.code}, but {log} trimmed code {code}")
    for vdd, name in SUPPLY_FIGURES.items():
        value = curve.at(vdd)
        if value is None:
            raise PlotError(f"{curve.path}: no point at {vdd:g} V")
        figure = printed(log, name)
        if not math.isclose(figure, value, rel_tol=1e-5):
            raise PlotError(f"{curve.path}: {value:.6g} Hz at {vdd:g} V, but {log} printed "
                            f"{name} = {figure:g}")
    return curve


def read_spread(path):
    """{corner: [(channel, before Hz, code, after Hz, problem)]} of the
    64-channel record on the model. before and after are nan where the
    record has no value; code is -1 where the trim failed. The problem is
    the last column and may hold commas."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    header, found, seen = False, {}, set()
    for number, line in data_lines(path):
        fields = next(csv.reader([line]))
        if not header:
            if [field.strip() for field in fields] != SPREAD_HEADER:
                raise PlotError(f"{path}:{number}: header {line.strip()!r}, expected "
                                f"{','.join(SPREAD_HEADER)!r}")
            header = True
            continue
        row = spread_row(fields)
        if isinstance(row, str):
            raise PlotError(f"{path}:{number}: {row}: {line.strip()!r}")
        corner = fields[0].strip()
        if (corner, row[0]) in seen:
            raise PlotError(f"{path}:{number}: channel {row[0]} of {corner} appears twice")
        seen.add((corner, row[0]))
        found.setdefault(corner, []).append(row)
    if not found:
        raise PlotError(f"{path}: no channel rows" + ("" if header else " and no header"))
    return found


def spread_row(fields):
    """(channel, before, code, after, problem) of a row, or what is wrong."""
    if len(fields) < len(SPREAD_HEADER):
        return f"{len(fields)} columns, expected {len(SPREAD_HEADER)}"
    corner, channel, before, code, after = (field.strip() for field in fields[:5])
    problem = ",".join(fields[5:]).strip()
    if not re.fullmatch(r"\w+", corner):
        return f"corner {corner!r}"
    if not re.fullmatch(r"\d+", channel):
        return f"channel {channel!r} is not a channel number"
    if not re.fullmatch(r"-1|\d+", code) or int(code) not in (-1, *CODES):
        return f"code {code!r} is neither -1 nor 0..63"
    values = []
    for name, word in (("before_hz", before), ("after_hz", after)):
        value = positive(word)
        if value is None and word.lower() != "nan":
            return f"{name} {word!r} is neither a positive frequency nor nan"
        values.append(math.nan if value is None else value)
    if math.isnan(values[1]) != (code == "-1"):
        return "after_hz is nan where code is not -1, or the other way round"
    if math.isnan(values[1]) and not problem:
        return "no value after trim and no problem named"
    return int(channel), values[0], int(code), values[1], problem


def temperature_window(runs):
    """The specification's lowest and highest low cut-off from 0 C to 70 C."""
    rows = runs.spec_rows()
    low = [float(row["min"]) for row in rows
           if row.get("figure") == "temperature.lowcut_min_hz" and "min" in row]
    high = [float(row["max"]) for row in rows
            if row.get("figure") == "temperature.lowcut_max_hz" and "max" in row]
    if not low or not high:
        raise PlotError(f"{runs.config}: no [[spec]] rows of temperature.lowcut_min_hz with min "
                        f"and temperature.lowcut_max_hz with max")
    return low[0], high[0]


def supply_band(runs):
    """The held configuration's window of the low cut-off at 1.7 V and
    1.9 V, trimmed at the corner's supply: every such row with min and max,
    all alike."""
    figures = {f"supply_hold.{name}" for name in SUPPLY_FIGURES.values()}
    bands = {(float(row["min"]), float(row["max"])) for row in runs.spec_rows()
             if row.get("figure") in figures and "min" in row and "max" in row}
    if len(bands) != 1:
        raise PlotError(f"{runs.config}: {len(bands)} windows among the [[spec]] rows of "
                        f"{' and '.join(sorted(figures))} with min and max, expected one")
    return bands.pop()


def run_folder(spec):
    """A spec folder as the project names it: from its build/ on, where it
    has one (a run in another checkout of the project), else as given."""
    parts = pathlib.Path(spec).resolve().parts
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return shown_path(spec)


def shown_path(path):
    """A path relative to the project where it lies inside it."""
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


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


def model_note(corners, models):
    """The caption's line on the model curves of lowcut_vs_code."""
    missing = [corner for corner in corners if models[corner] is None]
    if len(missing) == len(corners):
        return "no model curve (bench model, model_curve.txt): transistors alone"
    note = "dashed: compiled Verilog-A model behind the electrode, bench model"
    if missing:
        note += f"; no model curve at {', '.join(missing)}: transistors alone there"
    return note


def plot_lowcut_vs_code(runs, corners, out):
    """Low cut-off against trim code, bounds at the edges of the window; the
    compiled model's curve beside the transistors' where the model bench's
    run holds one."""
    band = lowcut_band(runs)
    curves = []
    models = {}
    for corner in corners:
        path = runs.file("trim", corner, "curve.txt")
        points, window = read_curve(path)
        try:
            code = pick_code(points)
        except TrimError as error:
            print(f"plots: {path}: {error}; no trimmed code marked", file=sys.stderr)
            code = None
        curves.append((corner, points, window, code))
        # older runs have no model bench: not an error here
        model_path = runs.find("model", corner, "model_curve.txt")
        models[corner] = read_model_curve(model_path) if model_path else None

    fig, ax = figure()
    ax.axhspan(*band, color="tab:green", alpha=0.15,
               label=f"trimmed limits, {band[0]:g} Hz to {band[1]:g} Hz")
    ax.axhline(TARGET_HZ, color="tab:green", lw=1, label=f"target {TARGET_HZ:g} Hz")
    edges = set()
    for corner, points, window, code in curves:
        measured = [(c, v) for c, v in points if not isinstance(v, Bound)]
        if measured:
            ax.semilogy(*zip(*measured), color=colour(corner), lw=1.2,
                        marker=".", ms=4, label=f"{corner}, transistors")
        if models[corner] is not None:
            # the model inside the transistors' window, where both are read
            inside = model_inside(models[corner], window)
            ax.semilogy(*zip(*inside), color=colour(corner), lw=1.2, ls="--",
                        label=f"{corner}, model")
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
    shown += [v for (_, _, window, _), corner in zip(curves, corners) if models[corner]
              for _, v in model_inside(models[corner], window)]
    if any(code is not None for *_, code in curves):
        ax.plot([], [], ls="none", marker="*", ms=9, color="grey", label="trimmed code")
    ax.set_ylim(min(shown) / 2, max(shown) * 2)
    plain_log_ticks(ax.yaxis)
    ax.set_xlim(CODES[0] - 1, CODES[-1] + 1)
    ax.set_xlabel(f"trim code (TRIM5..TRIM0); {NOMINAL_CODE} untrimmed")
    ax.set_ylabel("low cut-off (Hz)")
    benches = "benches trim and model" if any(models.values()) else "bench trim"
    ax.set_title(f"Low cut-off against trim code, spike setting\n"
                 f"solid: transistors, {runs.netlists()}\n"
                 f"{model_note(corners, models)}\n"
                 f"{benches}, {', '.join(corners)}", fontsize=9)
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


def mode_curves(runs, corners, read):
    """(corner, held, Curve) of both modes at every corner: the
    specification's mode from runs, the held mode from runs.held_runs()."""
    held_runs = runs.held_runs()
    return [(corner, held, read(held_runs if held else runs, corner, held))
            for corner in corners for held in (False, True)]


def mode_caption(runs, curves):
    """The caption's lines on the two modes: line styles, netlists and the
    spec folders that the curves came from."""
    folders = {held: [] for held in (False, True)}
    for _, held, curve in curves:
        folder = run_folder(curve.path.parents[2])
        if folder not in folders[held]:
            folders[held].append(folder)
    netlists = {False: runs.netlists(), True: runs.held_runs().netlists()}
    if netlists[False] == netlists[True]:
        blocks = f"both modes: {netlists[False]}"
    else:
        blocks = (f"specification's mode: {netlists[False]}\n"
                  f"held mode: {netlists[True]}")
    return (f"solid: {mode_name(True)}, dashed: {mode_name(False)}\n{blocks}\n"
            f"runs {', '.join(folders[False])} (GDRIVE = 0)\n"
            f"and {', '.join(folders[True])} (GDRIVE = 1)")


def draw_modes(ax, curves, trims):
    """Each corner's curve in both modes; a star at the trim point where the
    curve has one (trims: the corner's trim x, or None). The y values shown."""
    shown = []
    for corner, held, curve in curves:
        values = [value for _, value in curve.points]
        ax.semilogy(*zip(*curve.points), color=colour(corner), lw=1.4 if held else 1.2,
                    ls="-" if held else "--", marker="o" if held else "s", ms=3,
                    mfc=colour(corner) if held else "none",
                    label=f"{corner}, {'held' if held else 'spec.'}, code {curve.code}: "
                          f"{min(values):.3g} Hz to {max(values):.3g} Hz")
        trim = trims(curve)
        if trim is not None and curve.at(trim) is not None:
            ax.semilogy([trim], [curve.at(trim)], ls="none", marker="*", ms=10,
                        color=colour(corner), mec="white", mew=0.5)
        shown += values
    return shown


def lowcut_axis(ax, shown):
    """A log axis of plain numbers over what is shown; a linear one where
    that spans less than a factor of 3, whose log ticks would be bare."""
    low, high = min(shown), max(shown)
    if high / low < 3:
        margin = 0.08 * (high - low)
        ax.set_yscale("linear")
        ax.set_ylim(low - margin, high + margin)
    else:
        ax.set_ylim(low / 1.3, high * 1.3)
        plain_log_ticks(ax.yaxis)


MODES_SIZE_IN = (6.4, 5.0)


def plot_lowcut_modes(runs, curves, window, window_label, trim_of, mark, xlabel, pad,
                      title, out, name):
    """Both modes' curves of one corner each against a window of low
    cut-off: mark adds what the plot marks beside the curves, trim_of gives
    a curve's trimmed point to star, and pad widens the x range."""
    fig, ax = plt.subplots(figsize=MODES_SIZE_IN, layout="constrained")
    ax.axhspan(*window, color="tab:green", alpha=0.15, label=window_label)
    mark(ax)
    lowcut_axis(ax, draw_modes(ax, curves, trim_of) + list(window))
    xs = [x for _, _, curve in curves for x, _ in curve.points]
    ax.set_xlim(min(xs) - pad, max(xs) + pad)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("low cut-off (Hz)")
    ax.set_title(f"{title}\n{mode_caption(runs, curves)}", fontsize=7.5)
    return finish(fig, ax, out, name, ncol=2)


def plot_lowcut_temperature(runs, corners, out):
    """Low cut-off from 0 C to 70 C at one code trimmed at 37 C, in both
    modes, against the specification's stretch window. The compiled model's
    curves stay off this plot: twelve curves would hide each other."""
    window = temperature_window(runs)
    return plot_lowcut_modes(
        runs, mode_curves(runs, corners, temperature_curve), window,
        f"stretch limits, {window[0]:g} Hz to {window[1]:g} Hz", lambda curve: None,
        lambda ax: ax.axvline(TRIM_TEMP, color="grey", lw=0.8, ls=":",
                              label=f"trimmed at {TRIM_TEMP:g} C"),
        "temperature (C)", 2,
        f"Low cut-off against temperature, one code trimmed at {TRIM_TEMP:g} C, "
        f"at the corner's supply\n"
        f"bench temperature, {', '.join(corners)}, transistors; no model curve "
        f"(bench model): twelve curves would hide each other",
        out, "lowcut_temperature")


def plot_lowcut_supply(runs, corners, out):
    """Low cut-off from 1.70 V to 1.90 V at the code trimmed at the corner's
    own supply and temperature, in both modes, against the held mode's
    window at 1.7 V and 1.9 V."""
    band = supply_band(runs.held_runs())
    return plot_lowcut_modes(
        runs, mode_curves(runs, corners, supply_curve), band,
        f"held mode's limits at 1.7 V and 1.9 V, {band[0]:g} Hz to {band[1]:g} Hz",
        lambda curve: curve.trim,
        lambda ax: ax.plot([], [], ls="none", marker="*", ms=8, color="grey",
                           label="trimmed here"),
        "VDD (V)", 0.01,
        f"Low cut-off against VDD, code trimmed at the corner's own supply "
        f"and temperature\nbench supply_hold, {', '.join(corners)}, transistors",
        out, "lowcut_supply")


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


# before and after trim, on the x axis of the spread plot
STEP = 1.2


def plot_lowcut_spread(runs, corners, out):
    """Low cut-off before and after trim: every mismatch sample of the trim
    bench on the transistors, and every channel of the 64-channel record on
    the model, corner by corner."""
    band = lowcut_band(runs)
    samples = sample_lowcuts(runs)
    channels = read_spread(runs.spread)

    # (corner, source, before, after, after drawn as a problem, group label,
    # tick labels)
    groups = []
    order = CORNERS + tuple(sorted(set(samples) | set(channels)))
    for corner in sorted(set(samples) | set(channels), key=order.index):
        if corner in samples:
            rows = samples[corner]
            before = np.array([b for _, b, _ in rows])
            after = np.array([a for _, _, a in rows])
            groups.append((corner, "transistors", before, after, np.zeros(len(rows), bool),
                           f"{corner} transistors\n{len(rows)} samples",
                           [f"before\n{spread(before)}", f"after\n{spread(after)}"]))
        if corner in channels:
            rows = channels[corner]
            before = np.array([b for _, b, _, _, _ in rows])
            after = np.array([a for _, _, _, a, _ in rows])
            problem = np.array([bool(p) for *_, p in rows])
            labels = [f"before\n{spread(before[np.isfinite(before)])}",
                      f"after\n{spread(after[np.isfinite(after)])}"]
            if not np.isfinite(before).all():
                labels[0] += f"\n{np.sum(~np.isfinite(before))} nan"
            if problem.any():
                labels[1] += f"\n{problem.sum()} unserved"
            groups.append((corner, "model", before, after, problem,
                           f"{corner} model\n{len(rows)} channels", labels))

    fig, ax = figure()
    ax.axhspan(*band, color="tab:green", alpha=0.15,
               label=f"trimmed limits, {band[0]:g} Hz to {band[1]:g} Hz")
    ax.axhline(TARGET_HZ, color="tab:green", lw=1, label=f"target {TARGET_HZ:g} Hz")
    ticks, labels, centres, names, values = [], [], [], [], []
    x, last = 0.0, None
    for corner, source, before, after, problem, name, tick_labels in groups:
        if last is not None and corner != last:
            x += 0.6
        last = corner
        # fixed spread across the strip, by sample or channel order
        jitter = np.linspace(-0.3, 0.3, len(before)) if len(before) > 1 else np.zeros(1)
        marker = "o" if source == "transistors" else "s"
        ms = 4 if source == "transistors" else 3
        ax.semilogy(x + jitter, before, ls="none", marker=marker, ms=ms, mfc="none",
                    color=colour(corner))
        ax.semilogy(x + STEP + jitter[~problem], after[~problem], ls="none", marker=marker,
                    ms=ms, alpha=0.8, color=colour(corner))
        ax.semilogy(x + STEP + jitter[problem], after[problem], ls="none", marker="x", ms=5,
                    color=colour(corner))
        ticks += [x, x + STEP]
        labels += tick_labels
        centres.append(x + STEP / 2)
        names.append(name)
        values += [v for v in np.concatenate([before, after]) if np.isfinite(v)]
        x += STEP + 1.1
    ax.plot([], [], ls="none", marker="o", mfc="none", color="grey",
            label=f"transistors before trim, code {NOMINAL_CODE}")
    ax.plot([], [], ls="none", marker="o", color="grey", label="transistors after trim")
    ax.plot([], [], ls="none", marker="s", ms=3, mfc="none", color="grey",
            label=f"model before trim, code {NOMINAL_CODE}")
    ax.plot([], [], ls="none", marker="s", ms=3, color="grey", label="model after trim")
    ax.plot([], [], ls="none", marker="x", ms=5, color="grey",
            label="model, trim could not serve")
    ax.set_xticks(ticks, labels, fontsize=6.5)
    top = ax.secondary_xaxis("top")
    top.set_xticks(centres, names, fontsize=7)
    top.tick_params(length=0)
    ax.set_xlim(-0.7, x - 0.4)
    ax.set_ylim(min(values + [band[0]]) / 1.5, max(values + [band[1]]) * 1.5)
    plain_log_ticks(ax.yaxis)
    ax.set_ylabel("low cut-off (Hz)")
    ax.set_xlabel(f"before trim (code {NOMINAL_CODE}) and after, sigma/mean; "
                  "nan: no value; unserved: the trim could not serve", fontsize=8)
    ax.set_title(f"Low cut-off before and after trim, mismatch samples and model channels\n"
                 f"transistors: bench trim, {runs.netlists()}\n"
                 f"model: {shown_path(runs.spread)} (make spread), compiled Verilog-A model",
                 fontsize=9)
    return finish(fig, ax, out, "lowcut_spread", ncol=3)


def plot_settle_powerup(runs, corners, out):
    """Power-up from a VDD ramp with discharged nodes, with the settling
    procedure, at one corner: pre_out, OUT, vcm and an OTA input against
    time, and below their distance from the final values with the 5 mV
    band."""
    corner = runs.settle_corner
    path = runs.file("settle", corner, WAVES_FILE)
    what, keys, (time, pre_out, out_v, vcm, inp) = read_settle_waves(path)
    if keys["corner"] != corner:
        raise PlotError(f"{path}: corner {keys['corner']}, not {corner}")
    settled = printed(runs.file("settle", corner, "command.log"), "settle_powerup_s")

    fig, (ax, low) = plt.subplots(2, 1, figsize=(SIZE_IN[0], 5.2), sharex=True,
                                  layout="constrained", height_ratios=(3, 2))
    ax.plot(time, pre_out, color="tab:blue", lw=1.3, label="pre_out")
    ax.plot(time, out_v, color="black", lw=1.3, label="OUT")
    ax.plot(time, vcm, color="tab:orange", lw=1.0, ls="--", label="vcm")
    ax.plot(time, inp, color="tab:purple", lw=1.0, label="inp (OTA input)")
    for axis in (ax, low):
        axis.axvline(keys["switch_s"], color="grey", lw=0.8, ls=":")
        axis.axvline(settled, color="tab:green", lw=1.0, ls="-.")
    ax.plot([], [], color="grey", lw=0.8, ls=":",
            label=f"code 0 until {keys['switch_s']:.3g} s, then code {keys['code']}")
    ax.plot([], [], color="tab:green", lw=1.0, ls="-.",
            label=f"settled, {settled:.3g} s: within {1e3 * keys['band_v']:g} mV of the final values")
    ax.set_ylabel("V")
    band = 1e3 * keys["band_v"]
    low.axhspan(-band, band, color="tab:green", alpha=0.15)
    low.plot(time, 1e3 * (pre_out - keys["final_pre_out_v"]), color="tab:blue", lw=1.3)
    low.plot(time, 1e3 * (out_v - keys["final_out_v"]), color="black", lw=1.3)
    low.plot(time, 1e3 * (inp - keys["final_inp_v"]), color="tab:purple", lw=1.0)
    low.set_ylim(-5 * band, 5 * band)
    low.set_ylabel("from final (mV)")
    low.set_xlabel("time (s)")
    low.set_xlim(time[0], time[-1])
    low.grid(True, alpha=0.4)
    # the record's heading on two lines, before and after its corner
    head, _, tail = what.partition(", corner ")
    what = f"{head[:1].upper()}{head[1:]}\ncorner {tail}" if tail else what
    ax.set_title(f"{what}\n{runs.netlists()}\nbench settle, {corner}; final values: the "
                 f"operating point at code {keys['code']}", fontsize=8)
    return finish(fig, ax, out, "settle_powerup", ncol=3)


PLOTS = {
    "gain": plot_gain,
    "lowcut_vs_code": plot_lowcut_vs_code,
    "noise": plot_noise,
    "lowcut_spread": plot_lowcut_spread,
    "lowcut_temperature": plot_lowcut_temperature,
    "lowcut_supply": plot_lowcut_supply,
    "settle_powerup": plot_settle_powerup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from sign-off run folders.")
    parser.add_argument("--from", dest="specs", action="append", metavar="SPEC",
                        help=f"a spec folder of a sign-off run, searched in the order given "
                             f"(default {SPEC.relative_to(ROOT)})")
    parser.add_argument("--held", action="append", metavar="SPEC",
                        help=f"a spec folder of a run of the held mode (GDRIVE = 1), searched "
                             f"in the order given (default {shown_path(HELD_SPEC)})")
    parser.add_argument("--only", choices=PLOTS, help="draw this plot alone")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the gain, trim curve, noise, temperature and supply "
                             "plots (default tt,slow,fast)")
    parser.add_argument("--config", default=str(CONFIG),
                        help="sign-off configuration that holds the limits")
    parser.add_argument("--held-config", default=str(HELD_CONFIG),
                        help="the held mode's configuration, whose rows give the supply plot's "
                             "band")
    parser.add_argument("--spread", default=str(SPREAD),
                        help=f"64-channel record on the model of the spread plot "
                             f"(default {SPREAD.relative_to(ROOT)}, written by make spread)")
    parser.add_argument("--settle-corner", default=SETTLE_CORNER,
                        help=f"corner of the power-up plot (default {SETTLE_CORNER})")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNG files")
    args = parser.parse_args(argv)

    runs = Runs(args.specs or [SPEC], args.config, args.spread, args.settle_corner,
                args.held, args.held_config)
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
