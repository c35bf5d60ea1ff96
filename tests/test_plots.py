# ----------------------------------------------------------------------------
# test_plots.py    datasheet plots from a small made-up spec folder
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib

import numpy as np
import pytest

from conftest import CASES, ROOT, wrdata_text

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

NAMES = ("gain", "lowcut_vs_code", "noise", "lowcut_spread", "lowcut_temperature",
         "lowcut_supply", "settle_powerup")


def bandpass(freq, gain, low_hz, high_hz):
    """First-order high pass and low pass, as a complex response."""
    s = 1j * freq
    return gain * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def curve_text():
    """Falling curve, 'above' at the lowest codes and 'below' at the highest."""
    lines = ["# code  low cut-off (Hz), or a bound of the window 0.01 Hz to 200.0 Hz"]
    for code in range(64):
        value = 1.6 * 1.3 ** (20 - code)
        word = "above" if value > 200 else "below" if value < 0.01 else f"{value:.6e}"
        lines.append(f"{code:2d} {word}")
    return "\n".join(lines) + "\n"


def model_curve_text():
    """The model's low cut-off falls by 1.25 a code, its pole is twice it."""
    lines = ["# code  low cut-off of the compiled model behind the electrode, and its pole (Hz)"]
    for code in range(64):
        value = 1.7 * 1.25 ** (20 - code)
        lines.append(f"{code:2d} {value:.6e} {2 * value:.6e}")
    return "\n".join(lines) + "\n"


# the specification's mode trimmed to code 20 at 37 C: 0.5 Hz at 0 C to 4.5 Hz
# at 70 C, as in tests/cases/plot_temperature_curve_spec.txt
TEMPERATURE_LOWCUTS = {0: 0.5, 10: 0.7, 20: 1.0, 30: 1.4, 40: 1.9, 50: 2.6, 60: 3.4, 70: 4.5}


def temperature_log_text(lowcuts=TEMPERATURE_LOWCUTS, code=20, low=None, high=None):
    low = min(lowcuts.values()) if low is None else low
    high = max(lowcuts.values()) if high is None else high
    return ("# corner tt, 1.8 V, 27.0 C, seed none\n"
            f"# trimmed code {code}, low cut-off 1.6 Hz, reference gain 45.500 dB\n" +
            "".join(f"# {temp} C: low cut-off {value:.4g} Hz\n" for temp, value in lowcuts.items()) +
            f"lowcut_min_hz = {low:.6g}\nlowcut_max_hz = {high:.6g}\n")


# the held mode's curves of tests/cases: code 36 trimmed at 37 C, 1.4 Hz at
# 0 C to 1.78 Hz at 70 C; at the supply code 35, 1.7 Hz at 1.7 V, 1.72 Hz at
# 1.8 V, 1.705 Hz at 1.9 V; the specification's mode at the supply code 30,
# 1.6 Hz at 1.7 V falling to 0.6 Hz at 1.9 V
HELD_TEMPERATURE_LOWCUTS = {0: 1.4, 10: 1.48, 20: 1.55, 30: 1.6, 40: 1.62, 50: 1.64, 60: 1.7,
                            70: 1.78}


def supply_log_text(code, at_1v7, at_1v9):
    return (f"# corner tt, 1.8 V, 27.0 C, seed none\n"
            f"# trimmed code {code}, low cut-off 1.6 Hz, reference gain 45.500 dB\n"
            f"lowcut_1v7_hz = {at_1v7:.6g}\nlowcut_1v9_hz = {at_1v9:.6g}\n")


def mode_files(root, held):
    """The temperature and supply_hold benches' curves and logs at tt."""
    mode = "held" if held else "spec"
    temperature = root / "temperature" / "tt"
    temperature.mkdir(parents=True, exist_ok=True)
    (temperature / "temperature_curve.txt").write_text(
        (CASES / f"plot_temperature_curve_{mode}.txt").read_text())
    (temperature / "command.log").write_text(
        temperature_log_text(HELD_TEMPERATURE_LOWCUTS, code=36) if held else
        temperature_log_text())
    supply = root / "supply_hold" / "tt"
    supply.mkdir(parents=True)
    (supply / "supply_curve.txt").write_text((CASES / f"plot_supply_curve_{mode}.txt").read_text())
    (supply / "command.log").write_text(
        supply_log_text(35, 1.7, 1.705) if held else supply_log_text(30, 1.6, 0.6))


def settle_waves_text(corner="slow", switch=2.0, keys=None):
    """Power-up record: vcm rises in 1 ms, pre_out and OUT start 0.3 V off
    and decay with 0.2 s to 0.85 V and 0.851 V, inp climbs from 0.05 V to
    0.8501 V with 0.3 s; the switch at 2 s kicks OUT by 20 mV, which decays
    with 0.1 s."""
    values = {"corner": corner, "code": "30", "switch_s": f"{switch}",
              "final_pre_out_v": "0.85", "final_out_v": "0.851", "final_inp_v": "0.8501",
              "band_v": "0.005"}
    values.update(keys or {})
    time = np.linspace(0, 4, 401)
    vcm = 0.85 * np.minimum(time / 1e-3, 1)
    pre_out = 0.85 + 0.3 * np.exp(-time / 0.2)
    out = 0.851 - 0.3 * np.exp(-time / 0.2) + np.where(time < switch, 0, 0.02 * np.exp(-(time - switch) / 0.1))
    inp = 0.8501 - 0.8001 * np.exp(-time / 0.3)
    heading = ["# power-up from a VDD ramp with discharged nodes, settling procedure, corner "
               f"{corner}, 1.7 V, 0 C, specification's mode (GDRIVE = 0)"]
    heading += [f"# {key} = {value}" for key, value in values.items() if value is not None]
    heading.append("# time (s)  pre_out (V)  OUT (V)  vcm (V)  inp (V)")
    return "\n".join(heading) + "\n" + "".join(
        f"{t:.6e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}\n"
        for t, a, b, c, d in zip(time, pre_out, out, vcm, inp))


# tt: before 8, 10, 12 and 10 Hz (sigma/mean 16 %), after 1.5, 1.6 and 1.8 Hz
# (9.4 %); channel 3 unserved, with a comma in its problem
SPREAD_TEXT = (
    "# written by lenbandtrim/spread.py (python3 -m lenbandtrim.spread), commit abc1234; "
    "every figure from the model\n"
    "corner,channel,before_hz,code,after_hz,problem\n"
    "tt,0,8,38,1.5,\n"
    "tt,1,10,39,1.6,\n"
    "tt,2,12,40,1.8,\n"
    "tt,3,10,-1,nan,trim failed: code 3, code 4 stale\n")


@pytest.fixture
def spec_folder(tmp_path):
    """One corner and two mismatch samples, laid out as signoff leaves them;
    the model bench's files, and the 64-channel record on the model beside
    the spec folder."""
    root = tmp_path / "spec"
    freq = np.logspace(-1, 5, 121)

    channel = root / "channel_ac" / "tt"
    channel.mkdir(parents=True)
    (channel / "ac_spike.txt").write_text(wrdata_text(freq, bandpass(freq, 190, 1.6, 14e3)))
    (channel / "ac_lfp.txt").write_text(wrdata_text(freq, bandpass(freq, 190, 1.6, 280)))
    (channel / "command.log").write_text(
        "# corner tt, 1.8 V, 27.0 C, seed none\n"
        "# trimmed code 20, low cut-off 1.6 Hz, reference gain 45.5 dB\n"
        "gain_1k_db = 45.5\n")

    trim = root / "trim" / "tt"
    trim.mkdir(parents=True)
    (trim / "curve.txt").write_text(curve_text())
    for sample, before, after in ((1, 2.6, 1.62), (2, 3.1, 1.55)):
        folder = root / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"# corner tt, 1.8 V, 27.0 C, seed {sample}\n"
            f"lowcut_trimmed_hz = {after}\nlowcut_nominal_hz = {before}\n")

    noise = root / "noise" / "tt"
    noise.mkdir(parents=True)
    band = np.logspace(0, 4, 81)
    density = 190 * 40e-9 * np.sqrt(1 + 100 / band)
    (noise / "noise.txt").write_text(
        "".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(band, density)))
    audio = np.logspace(np.log10(300), np.log10(3e3), 11)
    (noise / "gain.txt").write_text(wrdata_text(audio, bandpass(audio, 190, 1.6, 14e3)))

    # the columns and 'where' forms that signoff writes
    (root / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "lowcut_trimmed,tt,1.6,Hz,schematic\n"
        "lowcut_trimmed_mismatch,tt sample 1,1.62,Hz,schematic\n"
        "lowcut_trimmed_mismatch,tt sample 2,1.55,Hz,schematic\n"
        'lowcut_untrimmed_spread,"tt, sigma/mean of 2 samples",0.12,Hz,schematic\n')

    mode_files(root, held=False)

    model = root / "model" / "tt"
    model.mkdir(parents=True)
    (model / "model_curve.txt").write_text(model_curve_text())

    settle = root / "settle" / "slow"
    settle.mkdir(parents=True)
    (settle / "settle_powerup_waves.txt").write_text(settle_waves_text())
    (settle / "command.log").write_text(
        "# corner slow, 1.7 V, 0.0 C, seed none, specification's mode (GDRIVE = 0)\n"
        "settle_powerup_s = 2.14\nsettle_overload_s = 2.01\nsettle_overload_positive_s = 2.02\n")

    (tmp_path / "spread.csv").write_text(SPREAD_TEXT)

    # the netlists that the run simulated, beside its spec folder
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("preamp.spice", "amp2.schematic.spice", "bias.schematic.spice"):
        (netlists / name).write_text("* netlist\n")

    # the held mode's run, with gate_ref among its netlists
    mode_files(tmp_path / "held" / "spec", held=True)
    netlists = tmp_path / "held" / "netlists"
    netlists.mkdir()
    for name in ("preamp.spice", "amp2.schematic.spice", "gate_ref.schematic.spice"):
        (netlists / name).write_text("* netlist\n")
    return root


def held_folder(spec_folder):
    return spec_folder.parent / "held" / "spec"


def draw(spec_folder, out, *options):
    return plots.main(["--from", str(spec_folder), "--held", str(held_folder(spec_folder)),
                       "--corners", "tt", "--spread", str(spec_folder.parent / "spread.csv"),
                       "--out", str(out), *options])


@pytest.fixture
def drawn(monkeypatch):
    """What each plot put on its axes, taken just before the file is written:
    {name: (title, legend labels, lines, x tick labels, top tick labels, patches)}."""
    found = {}
    finish = plots.finish

    def record(fig, ax, out, name, ncol):
        lines = [(line.get_label(), line.get_linestyle(), line.get_marker(),
                  np.asarray(line.get_xdata(), float), np.asarray(line.get_ydata(), float))
                 for line in ax.get_lines()]
        top = [label.get_text() for child in ax.child_axes
               for label in child.xaxis.get_ticklabels()]
        found[name] = (ax.get_title(), ax.get_legend_handles_labels()[1], lines,
                       [label.get_text() for label in ax.get_xticklabels()], top,
                       list(ax.patches))
        return finish(fig, ax, out, name, ncol)

    monkeypatch.setattr(plots, "finish", record)
    return found


def line(lines, label):
    """xdata and ydata of the one line of that label."""
    matches = [(x, y, style) for name, style, _, x, y in lines if name == label]
    assert len(matches) == 1, f"{label}: {len(matches)} lines"
    return matches[0]


def test_every_plot_written(spec_folder, tmp_path):
    out = tmp_path / "png"

    assert draw(spec_folder, out) == 0
    for name in NAMES:
        path = out / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 80_000


def test_only_one(spec_folder, tmp_path):
    out = tmp_path / "png"

    assert draw(spec_folder, out, "--only", "noise") == 0
    assert sorted(path.name for path in out.iterdir()) == ["noise.png"]


@pytest.mark.parametrize("name, missing", [
    ("gain", "channel_ac/tt/ac_lfp.txt"),
    ("lowcut_vs_code", "trim/tt/curve.txt"),
    ("noise", "noise/tt/noise.txt"),
    ("lowcut_spread", "trim/tt_sample_2/command.log"),
    ("lowcut_temperature", "temperature/tt/command.log"),
    ("lowcut_temperature", "temperature/tt/temperature_curve.txt"),
    ("lowcut_temperature", "../held/spec/temperature/tt/temperature_curve.txt"),
    ("lowcut_temperature", "../held/spec/temperature/tt/command.log"),
    ("lowcut_supply", "supply_hold/tt/supply_curve.txt"),
    ("lowcut_supply", "../held/spec/supply_hold/tt/supply_curve.txt"),
    ("lowcut_supply", "../held/spec/supply_hold/tt/command.log"),
    ("settle_powerup", "settle/slow/settle_powerup_waves.txt"),
    ("settle_powerup", "settle/slow/command.log"),
])
def test_missing_file_named(spec_folder, tmp_path, capsys, name, missing):
    # ../held/spec: the held mode's run beside the specification's
    path = pathlib.Path(os.path.normpath(spec_folder / missing))
    path.unlink()
    out = tmp_path / "png"
    out.mkdir()
    (out / f"{name}.png").write_bytes(b"an older plot")

    assert draw(spec_folder, out) == 1
    assert str(path) in capsys.readouterr().err
    assert not (out / f"{name}.png").exists()
    assert all((out / f"{other}.png").exists() for other in NAMES if other != name)


def test_values_without_samples(spec_folder, tmp_path, capsys):
    values = spec_folder / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if "sample " not in line))

    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_spread") == 1
    assert str(values) in capsys.readouterr().err


def test_caption_names_extracted_and_schematic_blocks(spec_folder):
    runs = plots.Runs([spec_folder])
    assert runs.netlists() == "preamp extracted; amp2, bias schematic"


def test_missing_netlists_fail(spec_folder, tmp_path, capsys):
    for path in (tmp_path / "netlists").iterdir():
        path.unlink()
    assert draw(spec_folder, tmp_path / "plots") == 1
    assert "missing netlists" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The compiled model on the trim curve
# ----------------------------------------------------------------------------

def test_model_curve_read(tmp_path):
    path = tmp_path / "model_curve.txt"
    path.write_text(model_curve_text())

    curve = plots.read_model_curve(path)

    assert sorted(curve) == list(range(64))
    # the low cut-off, not the pole beside it
    assert curve[20] == pytest.approx(1.7, rel=1e-6)
    assert curve[0] == pytest.approx(1.7 * 1.25 ** 20, rel=1e-6)
    assert curve[63] == pytest.approx(1.7 * 1.25 ** -43, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("12 ", "12 1.0e+00 "),               # four columns
    ("12 ", "x12 "),                      # code not a number
    ("63 ", "64 "),                       # code out of range
    ("63 ", "62 "),                       # code twice, 63 missing
    ("40 ", "#40 "),                      # code missing
])
def test_model_curve_garbled_code_fails(tmp_path, old, new):
    lines = model_curve_text().splitlines()
    index = next(i for i, text in enumerate(lines) if text.startswith(old))
    lines[index] = new + lines[index][len(old):]
    path = tmp_path / "model_curve.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(plots.PlotError, match=str(path)):
        plots.read_model_curve(path)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-1.2e+00", "0", "Above", "bound"])
def test_model_curve_garbled_value_fails(tmp_path, value):
    lines = model_curve_text().splitlines()
    fields = lines[31].split()
    lines[31] = f"{fields[0]} {value} {fields[2]}"
    path = tmp_path / "model_curve.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(plots.PlotError, match=rf"{path}:32:"):
        plots.read_model_curve(path)


@pytest.mark.parametrize("word, bound", [("above", plots.Bound.ABOVE), ("below", plots.Bound.BELOW)])
def test_model_curve_bound_of_the_window(tmp_path, word, bound):
    """A code whose low cut-off leaves the bench's window reads as its
    Bound; the pole column stays a number."""
    lines = model_curve_text().splitlines()
    fields = lines[31].split()
    lines[31] = f"{fields[0]} {word} {fields[2]}"
    path = tmp_path / "model_curve.txt"
    path.write_text("\n".join(lines) + "\n")

    curve = plots.read_model_curve(path)
    assert curve[int(fields[0])] is bound
    assert sum(isinstance(value, plots.Bound) for value in curve.values()) == 1


def test_model_curve_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_model_curve(tmp_path / "model_curve.txt")


def test_model_curve_drawn_dashed(spec_folder, tmp_path, drawn):
    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_vs_code") == 0

    title, labels, lines, *_ = drawn["lowcut_vs_code"]
    codes, values, style = line(lines, "tt, model")
    assert style == "--"
    # only the codes inside the transistors' window, 0.01 Hz to 200 Hz
    inside = [code for code in range(64) if 0.01 <= 1.7 * 1.25 ** (20 - code) <= 200]
    assert inside[-1] < 63
    assert list(codes) == inside
    assert values == pytest.approx([1.7 * 1.25 ** (20 - code) for code in inside], rel=1e-6)
    assert line(lines, "tt, transistors")[2] == "-"
    assert "solid: transistors, preamp extracted; amp2, bias schematic" in title
    assert "dashed: compiled Verilog-A model" in title
    assert "transistors alone" not in title
    assert "benches trim and model" in title


def test_model_curve_missing_draws_transistors_alone(spec_folder, tmp_path, drawn):
    (spec_folder / "model" / "tt" / "model_curve.txt").unlink()
    out = tmp_path / "png"

    assert draw(spec_folder, out, "--only", "lowcut_vs_code") == 0

    title, labels, lines, *_ = drawn["lowcut_vs_code"]
    assert (out / "lowcut_vs_code.png").is_file()
    assert "tt, model" not in labels
    assert all(style != "--" for _, style, *_ in lines)
    assert "no model curve" in title and "transistors alone" in title
    assert "dashed" not in title


def test_model_curve_missing_at_one_corner_named(spec_folder, tmp_path, drawn):
    slow = spec_folder / "trim" / "slow"
    slow.mkdir()
    (slow / "curve.txt").write_text((spec_folder / "trim" / "tt" / "curve.txt").read_text())
    out = tmp_path / "png"
    out.mkdir()

    plots.plot_lowcut_vs_code(plots.Runs([spec_folder]), ["tt", "slow"], out)

    title, labels, *_ = drawn["lowcut_vs_code"]
    assert "tt, model" in labels and "slow, model" not in labels
    assert "no model curve at slow: transistors alone there" in title


def test_model_curve_garbled_fails_the_plot(spec_folder, tmp_path, capsys):
    path = spec_folder / "model" / "tt" / "model_curve.txt"
    path.write_text(path.read_text().replace("\n30 ", "\n30 x"))
    out = tmp_path / "png"

    assert draw(spec_folder, out) == 1
    assert str(path) in capsys.readouterr().err
    assert not (out / "lowcut_vs_code.png").exists()
    assert all((out / f"{other}.png").exists() for other in NAMES if other != "lowcut_vs_code")


# ----------------------------------------------------------------------------
# Low cut-off against temperature
# ----------------------------------------------------------------------------

def test_temperature_log_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(temperature_log_text())

    code, points, figures = plots.read_temperature_log(path)

    assert code == 20
    assert points == [(float(temp), value) for temp, value in TEMPERATURE_LOWCUTS.items()]
    assert figures == (0.5, 4.5)


def test_temperature_log_falling(tmp_path):
    """Lowest and highest in the other order: the lowest at 70 C."""
    falling = dict(zip(TEMPERATURE_LOWCUTS, reversed(TEMPERATURE_LOWCUTS.values())))
    path = tmp_path / "command.log"
    path.write_text(temperature_log_text(falling, code=7))

    code, points, figures = plots.read_temperature_log(path)

    assert code == 7
    assert points[0] == (0.0, 4.5) and points[-1] == (70.0, 0.5)
    assert figures == (0.5, 4.5)


@pytest.mark.parametrize("text", [
    temperature_log_text().replace("# 30 C: low cut-off 1.4 Hz", "# 30 C: low cut-off 1,4 Hz"),
    temperature_log_text().replace("# 30 C: low cut-off 1.4 Hz", "# 30 C: low cut-off -1.4 Hz"),
    temperature_log_text().replace("# 30 C: low cut-off 1.4 Hz", "# 30 C: low cut-off nan Hz"),
    temperature_log_text().replace("# 30 C: low cut-off 1.4 Hz", "# 3O C: low cut-off 1.4 Hz"),
    temperature_log_text().replace("# 30 C: low cut-off 1.4 Hz", "# 30 C: low cut-off 1.4"),
    temperature_log_text().replace("# 30 C", "# 10 C"),
    temperature_log_text().replace("# trimmed code 20", "# trimmed code x"),
    temperature_log_text().replace("lowcut_min_hz = 0.5", "lowcut_min_hz = abc"),
    temperature_log_text().replace("lowcut_max_hz = 4.5\n", ""),
    # figures of another run, and min and max swapped
    temperature_log_text(low=0.25),
    temperature_log_text(low=4.5, high=0.5),
    "".join(line + "\n" for line in temperature_log_text().splitlines() if " C: " not in line),
], ids=["comma", "negative", "nan", "temperature", "no unit", "not rising", "code", "figure",
        "no max", "other min", "swapped", "no temperatures"])
def test_temperature_log_garbled_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)

    with pytest.raises(plots.PlotError, match=str(path)):
        plots.read_temperature_log(path)


def test_temperature_window_from_the_limits():
    """The project's configuration includes the limits file, which holds the
    rows."""
    assert plots.temperature_window(plots.Runs([])) == (0.8, 3.2)


def test_temperature_window_through_include(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "temperature.lowcut_max_hz"\nmax = 4.0\n'
                      '[[spec]]\nname = "b"\nfigure = "temperature.lowcut_min_hz"\nmin = 0.5\n'
                      '[[spec]]\nname = "c"\nfigure = "trim.lowcut_trimmed_hz"\nmin = 0.1\n'
                      'max = 9.0\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')

    assert plots.temperature_window(plots.Runs([], config)) == (0.5, 4.0)


def test_temperature_window_missing_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "temperature.lowcut_max_hz"\nmax = 4.0\n')

    with pytest.raises(plots.PlotError, match=str(config)):
        plots.temperature_window(plots.Runs([], config))


def test_temperature_plot(spec_folder, tmp_path, drawn):
    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_temperature") == 0

    title, labels, lines, _, _, patches = drawn["lowcut_temperature"]
    temps, values, style = line(lines, "tt, spec., code 20: 0.5 Hz to 4.5 Hz")
    assert style == "--"
    assert list(temps) == list(TEMPERATURE_LOWCUTS)
    assert list(values) == list(TEMPERATURE_LOWCUTS.values())
    temps, values, style = line(lines, "tt, held, code 36: 1.4 Hz to 1.78 Hz")
    assert style == "-"
    assert list(values) == list(HELD_TEMPERATURE_LOWCUTS.values())
    # the stretch window of the specification, shaded; no model curve
    (window,) = patches
    assert (window.get_y(), window.get_y() + window.get_height()) == pytest.approx((0.8, 3.2))
    assert "stretch limits, 0.8 Hz to 3.2 Hz" in labels
    assert not any("model" in label for label in labels)
    assert "trimmed at 37 C" in title
    assert "solid: held mode (GDRIVE = 1), dashed: specification's mode (GDRIVE = 0)" in title
    assert ("specification's mode: preamp extracted; amp2, bias schematic\n"
            "held mode: preamp extracted; amp2, gate_ref schematic") in title
    assert "no model curve (bench model)" in title
    assert "bench temperature, tt" in title
    assert f"runs {spec_folder} (GDRIVE = 0)\nand {held_folder(spec_folder)} (GDRIVE = 1)" in title


def test_temperature_plot_garbled_fails(spec_folder, tmp_path, capsys):
    path = spec_folder / "temperature" / "tt" / "command.log"
    path.write_text(temperature_log_text().replace("1.4 Hz", "1.4 kHz"))
    out = tmp_path / "png"

    assert draw(spec_folder, out) == 1
    assert str(path) in capsys.readouterr().err
    assert not (out / "lowcut_temperature.png").exists()


# ----------------------------------------------------------------------------
# The 64-channel spread on the model
# ----------------------------------------------------------------------------

def test_spread_read(tmp_path):
    path = tmp_path / "spread.csv"
    path.write_text(SPREAD_TEXT + "slow,0,1.1,30,1.45,\nslow,1,nan,63,2.5,1.6 Hz outside the curve\n")

    found = plots.read_spread(path)

    assert list(found) == ["tt", "slow"]
    assert found["tt"][:3] == [(0, 8.0, 38, 1.5, ""), (1, 10.0, 39, 1.6, ""),
                               (2, 12.0, 40, 1.8, "")]
    channel, before, code, after, problem = found["tt"][3]
    assert (channel, before, code) == (3, 10.0, -1)
    assert np.isnan(after)
    assert problem == "trim failed: code 3, code 4 stale"
    channel, before, code, after, problem = found["slow"][1]
    assert np.isnan(before)
    assert (code, after, problem) == (63, 2.5, "1.6 Hz outside the curve")


@pytest.mark.parametrize("text", [
    SPREAD_TEXT.replace("corner,channel,before_hz,code,after_hz,problem",
                        "corner,channel,after_hz,code,before_hz,problem"),
    SPREAD_TEXT.replace("tt,1,10,39,1.6,", "tt,1,10,39,1.6"),
    SPREAD_TEXT.replace("tt,1,10,", "tt,1,1O,"),
    SPREAD_TEXT.replace("tt,1,10,", "tt,1,-10,"),
    SPREAD_TEXT.replace("tt,1,10,", "tt,1,inf,"),
    SPREAD_TEXT.replace("tt,1,10,39,1.6,", "tt,1,10,39,,"),
    SPREAD_TEXT.replace("tt,1,10,39,", "tt,1,10,64,"),
    SPREAD_TEXT.replace("tt,1,10,39,", "tt,x,10,39,"),
    SPREAD_TEXT.replace("tt,1,", "tt,0,"),
    SPREAD_TEXT.replace("tt,1,10,39,1.6,", "tt,1,10,39,nan,trim failed"),
    SPREAD_TEXT.replace("tt,3,10,-1,nan,trim failed: code 3, code 4 stale", "tt,3,10,-1,nan,"),
    SPREAD_TEXT.replace("tt,3,10,-1,nan,", "tt,3,10,-1,1.6,"),
    "".join(line + "\n" for line in SPREAD_TEXT.splitlines() if not line.startswith("tt")),
    "".join(line + "\n" for line in SPREAD_TEXT.splitlines() if not line.startswith("corner")),
], ids=["header", "columns", "letter", "negative", "inf", "empty", "code", "channel", "twice",
        "nan with a code", "nan with no problem", "value with code -1", "no rows", "no header"])
def test_spread_garbled_fails(tmp_path, text):
    path = tmp_path / "spread.csv"
    path.write_text(text)

    with pytest.raises(plots.PlotError, match=str(path)):
        plots.read_spread(path)


def test_spread_missing_fails(spec_folder, tmp_path, capsys):
    missing = tmp_path / "none" / "spread.csv"
    out = tmp_path / "png"

    assert plots.main(["--from", str(spec_folder), "--held", str(held_folder(spec_folder)),
                       "--corners", "tt", "--spread", str(missing), "--out", str(out)]) == 1
    assert f"missing {missing}" in capsys.readouterr().err
    assert not (out / "lowcut_spread.png").exists()
    assert all((out / f"{other}.png").exists() for other in NAMES if other != "lowcut_spread")


def test_spread_plot(spec_folder, tmp_path, drawn):
    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_spread") == 0

    title, labels, lines, ticks, top, _ = drawn["lowcut_spread"]
    # transistors: 2.6 and 3.1 Hz before (12 %), 1.62 and 1.55 Hz after (3.1 %);
    # model: 16 % before, 9.4 % after of the three served, one unserved
    assert ticks == ["before\n12 %", "after\n3.1 %", "before\n16 %", "after\n9.4 %\n1 unserved"]
    assert top == ["tt transistors\n2 samples", "tt model\n4 channels"]
    # every sample and every channel with a value, once; the unserved one's
    # nan is no point
    points = sorted(v for _, _, marker, _, y in lines if marker in ("o", "s", "x")
                    for v in y if np.isfinite(v))
    assert points == pytest.approx(sorted([2.6, 3.1, 1.62, 1.55, 8, 10, 12, 10, 1.5, 1.6, 1.8]))
    assert "transistors: bench trim, preamp extracted; amp2, bias schematic" in title
    assert f"model: {spec_folder.parent / 'spread.csv'}" in title
    assert "model after trim" in labels and "transistors after trim" in labels


def test_spread_plot_served_outside_the_curve(spec_folder, tmp_path, drawn):
    """A channel with a value after trim but a problem is drawn apart and
    counted."""
    (spec_folder.parent / "spread.csv").write_text(
        SPREAD_TEXT.replace("tt,3,10,-1,nan,trim failed: code 3, code 4 stale",
                            "tt,3,nan,63,2.5,1.6 Hz outside the curve"))

    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_spread") == 0

    _, _, lines, ticks, _, _ = drawn["lowcut_spread"]
    # before 8, 10 and 12 Hz, after 1.5, 1.6, 1.8 and 2.5 Hz
    assert ticks[2:] == ["before\n20 %\n1 nan", "after\n24 %\n1 unserved"]
    crosses = [y for _, _, marker, _, y in lines if marker == "x" and len(y)]
    assert len(crosses) == 1 and list(crosses[0]) == [2.5]


# ----------------------------------------------------------------------------
# Power-up with the settling procedure
# ----------------------------------------------------------------------------

def test_settle_waves_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(settle_waves_text())
    what, keys, (time, pre_out, out, vcm, inp) = plots.read_settle_waves(path)
    assert what.startswith("power-up from a VDD ramp")
    assert keys == {"corner": "slow", "code": 30, "switch_s": 2.0, "final_pre_out_v": 0.85,
                    "final_out_v": 0.851, "final_inp_v": 0.8501, "band_v": 0.005}
    assert time.size == 401 and vcm[-1] == pytest.approx(0.85)
    assert inp[0] == pytest.approx(0.05)


@pytest.mark.parametrize("keys, message", [
    ({"final_out_v": None}, "final_out_v"),
    ({"final_inp_v": None}, "final_inp_v"),
    ({"code": "thirty"}, "thirty"),
    ({"switch_s": "9"}, "outside the record"),
])
def test_settle_waves_garbled_heading_fails(tmp_path, keys, message):
    path = tmp_path / "waves.txt"
    path.write_text(settle_waves_text(keys=keys))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_settle_waves(path)


@pytest.mark.parametrize("old, new, message", [
    ("\n1.000000e-02 ", "\n1.000000e-02 nan ", "expected 'time pre_out OUT vcm inp'"),
    ("\n1.000000e-02 ", "\n0.000000e+00 ", "not increasing"),
    ("# power-up", "# power up", "first line"),
])
def test_settle_waves_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "waves.txt"
    text = settle_waves_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_settle_waves(path)


def test_settle_plot(spec_folder, tmp_path, drawn):
    assert draw(spec_folder, tmp_path / "png", "--only", "settle_powerup") == 0
    title, labels, lines, *_ = drawn["settle_powerup"]
    assert "settle, slow" in title and "preamp extracted" in title
    assert "operating point at code 30" in title
    assert labels[:4] == ["pre_out", "OUT", "vcm", "inp (OTA input)"]
    assert "code 0 until 2 s, then code 30" in labels
    assert any(label.startswith("settled, 2.14 s") for label in labels)
    x, y, _ = line(lines, "OUT")
    assert x[-1] == pytest.approx(4.0) and y[-1] == pytest.approx(0.851, abs=1e-4)


def test_settle_plot_other_corner_fails(spec_folder, tmp_path, capsys):
    path = spec_folder / "settle" / "slow" / "settle_powerup_waves.txt"
    path.write_text(settle_waves_text(keys={"corner": "tt"}))
    assert draw(spec_folder, tmp_path / "png", "--only", "settle_powerup") == 1
    assert "corner tt, not slow" in capsys.readouterr().err


def test_settle_bench_record_read_back(tmp_path):
    """The settle bench's writer and the plot's reader agree, and time
    steps 1 ns apart near 2 s stay in order."""
    import types
    from lenbandtrim import bench
    time = np.concatenate([np.linspace(0, 2, 201), 2 + np.array([1e-9, 2e-9, 5e-9]),
                           np.linspace(2.01, 4, 200)])
    record = {node: np.full(time.size, level) for node, level in
              zip(bench.SETTLE_NODES, (0.85, 0.851, 0.85, 0.8502, 0.8501))}
    corner = types.SimpleNamespace(name="slow", vdd=1.7, temp=0.0, held=False)
    finals = {"xchan.pre_out": 0.85, "out": 0.851, "xchan.xpre.inn": 0.8502,
              "xchan.xpre.inp": 0.8501}
    path = tmp_path / bench.WAVES_FILE
    bench.write_waves(path, corner, 30, 2.00000001, finals, time, record)
    what, keys, (read_time, pre_out, out, vcm, inp) = plots.read_settle_waves(path)
    assert "specification's mode" in what
    assert keys["code"] == 30 and keys["switch_s"] == pytest.approx(2.00000001, abs=1e-12)
    assert keys["final_inp_v"] == pytest.approx(0.8501)
    assert np.allclose(read_time, time, rtol=1e-14, atol=0) and np.all(np.diff(read_time) > 0)
    assert out[0] == pytest.approx(0.851) and inp[-1] == pytest.approx(0.8501)


# ----------------------------------------------------------------------------
# Both modes: the temperature and supply curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, axis, code, trim, other, held, first, last", [
    ("plot_temperature_curve_spec.txt", "temperature", 20, 37.0, 1.8, False, (0, 0.5), (70, 4.5)),
    ("plot_temperature_curve_held.txt", "temperature", 36, 37.0, 1.9, True, (0, 1.4), (70, 1.78)),
    ("plot_supply_curve_spec.txt", "supply", 30, 1.7, 0.0, False, (1.7, 1.6), (1.9, 0.6)),
    ("plot_supply_curve_held.txt", "supply", 35, 1.8, 27.0, True, (1.7, 1.7), (1.9, 1.705)),
])
def test_lowcut_curve_read(name, axis, code, trim, other, held, first, last):
    curve = plots.read_lowcut_curve(CASES / name, axis)

    assert (curve.code, curve.trim, curve.other, curve.held) == (code, trim, other, held)
    assert curve.points[0] == pytest.approx(first) and curve.points[-1] == pytest.approx(last)
    assert len(curve.points) == (8 if axis == "temperature" else 5)


def test_lowcut_curve_at():
    curve = plots.read_lowcut_curve(CASES / "plot_supply_curve_held.txt", "supply")
    assert curve.at(1.75) == pytest.approx(1.71)
    assert curve.at(1.8) == pytest.approx(1.72)
    assert curve.at(1.78) is None


@pytest.mark.parametrize("held", [False, True])
@pytest.mark.parametrize("axis", ["temperature", "supply"])
def test_lowcut_curve_writer_and_reader_agree(tmp_path, axis, held):
    """The benches' heading, as bench_temperature and bench_supply_hold
    write it, reads back with its mode."""
    from lenbandtrim import bench
    from lenbandtrim.spice import mode_name
    path = tmp_path / "curve.txt"
    if axis == "temperature":
        heading = (f"temperature (C)  low cut-off at code 41, trimmed at {bench.TRIM_TEMP:g} C, "
                   f"{1.7:g} V, {mode_name(held)} (Hz)")
        points = list(zip(bench.TEMPERATURES, np.geomspace(1.2, 2.1, len(bench.TEMPERATURES))))
    else:
        heading = (f"VDD (V)  low cut-off at code 41, trimmed at {1.9:g} V, {70.0:g} C, "
                   f"{mode_name(held)} (Hz)")
        points = list(zip(bench.SUPPLIES, np.geomspace(1.2, 2.1, len(bench.SUPPLIES))))
    bench.write_points(path, heading, points)

    curve = plots.read_lowcut_curve(path, axis)

    assert curve.held is held and curve.code == 41
    assert np.array(curve.points) == pytest.approx(np.array(points, float), rel=1e-6)


def edited(name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    return text.replace(old, new, 1)


ROW = "1.75 1.710000e+00"


def supply_case(old, new, message):
    """The held mode's supply curve with old replaced by new."""
    return ("plot_supply_curve_held.txt", "supply",
            edited("plot_supply_curve_held.txt", old, new), message)


@pytest.mark.parametrize("name, axis, text, message", [
    ("plot_supply_curve_held.txt", "temperature", None, "no heading '# temperature"),
    ("plot_temperature_curve_spec.txt", "supply", None, "no heading '# VDD"),
    supply_case("held mode (GDRIVE = 1)", "held mode", "no heading"),
    supply_case("(GDRIVE = 1)", "(GDRIVE = 0)", "no heading"),
    supply_case("1.8 V, 27 C", "1.8 C, 27 V", "no heading"),
    supply_case("at code 35", "at code 64", "code 64 outside"),
    ("plot_supply_curve_held.txt", "supply",
     "# made-up\n" + (CASES / "plot_supply_curve_held.txt").read_text(), "first line"),
    supply_case(ROW, "1.75 -1.71", ":4: expected"),
    supply_case(ROW, "1.75 nan", ":4: expected"),
    supply_case(ROW, "1.75 0", ":4: expected"),
    supply_case(ROW, "1,75 1.71", ":4: expected"),
    supply_case(ROW, "1.75 1.71 3.4", ":4: expected"),
    supply_case(ROW, "1.75", ":4: expected"),
    supply_case(ROW, "1.7 1.71", "supply not rising"),
    ("plot_temperature_curve_held.txt", "temperature",
     edited("plot_temperature_curve_held.txt", "30 1.6", "3O 1.6"), ":6: expected"),
    ("plot_temperature_curve_held.txt", "temperature",
     "".join(line + "\n" for line in
             (CASES / "plot_temperature_curve_held.txt").read_text().splitlines()[:3]),
     "1 data rows"),
    ("plot_temperature_curve_held.txt", "temperature", "", "no heading"),
], ids=["supply as temperature", "temperature as supply", "mode cut", "mode mixed", "units",
        "code", "comment first", "negative", "nan", "zero", "comma", "three columns", "one column",
        "not rising", "temperature letter", "one row", "empty"])
def test_lowcut_curve_garbled_fails(tmp_path, name, axis, text, message):
    path = tmp_path / name
    path.write_text((CASES / name).read_text() if text is None else text)

    with pytest.raises(plots.PlotError, match=str(path)) as error:
        plots.read_lowcut_curve(path, axis)
    assert message in str(error.value)


def test_supply_band_from_the_held_configuration():
    assert plots.supply_band(plots.Runs([]).held_runs()) == (1.3, 2.0)


@pytest.mark.parametrize("rows", [
    "",
    '[[spec]]\nname = "a"\nfigure = "supply_hold.lowcut_1v7_hz"\nmin = 1.3\n',
    '[[spec]]\nname = "a"\nfigure = "supply_hold.lowcut_1v7_hz"\nmin = 1.3\nmax = 2.0\n'
    '[[spec]]\nname = "b"\nfigure = "supply_hold.lowcut_1v9_hz"\nmin = 1.2\nmax = 2.0\n',
], ids=["none", "no max", "two windows"])
def test_supply_band_missing_or_unlike_fails(tmp_path, rows):
    config = tmp_path / "held.toml"
    config.write_text(rows)

    with pytest.raises(plots.PlotError, match=str(config)):
        plots.supply_band(plots.Runs([], config))


def test_run_folder_from_build():
    assert plots.run_folder("/somewhere/else/build/signoff/lenbandtrim_held/spec") == \
        "build/signoff/lenbandtrim_held/spec"
    assert plots.run_folder(ROOT / "runs" / "spec") == "runs/spec"


def test_supply_plot(spec_folder, tmp_path, drawn):
    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_supply") == 0

    title, labels, lines, _, _, patches = drawn["lowcut_supply"]
    vdds, values, style = line(lines, "tt, held, code 35: 1.7 Hz to 1.72 Hz")
    assert style == "-"
    assert list(vdds) == [1.7, 1.75, 1.8, 1.85, 1.9]
    assert list(values) == [1.7, 1.71, 1.72, 1.715, 1.705]
    vdds, values, style = line(lines, "tt, spec., code 30: 0.6 Hz to 1.6 Hz")
    assert style == "--"
    assert list(values) == [1.6, 1.25, 0.98, 0.77, 0.6]
    (band,) = patches
    assert (band.get_y(), band.get_y() + band.get_height()) == pytest.approx((1.3, 2.0))
    assert "held mode's limits at 1.7 V and 1.9 V, 1.3 Hz to 2 Hz" in labels
    # a star where each mode was trimmed: 1.8 V held, 1.7 V specification's
    stars = sorted((float(x[0]), float(y[0])) for _, _, marker, x, y in lines
                   if marker == "*" and len(x))
    assert stars == [(1.7, 1.6), (1.8, 1.72)]
    assert "trimmed here" in labels
    assert "solid: held mode (GDRIVE = 1), dashed: specification's mode (GDRIVE = 0)" in title
    assert "bench supply_hold, tt" in title
    assert f"runs {spec_folder} (GDRIVE = 0)\nand {held_folder(spec_folder)} (GDRIVE = 1)" in title


@pytest.mark.parametrize("name", ["lowcut_supply", "lowcut_temperature"])
def test_modes_swapped_fail(spec_folder, tmp_path, capsys, name):
    """The specification's run given as the held mode's, and the other way
    round: each curve's heading names its mode."""
    out = tmp_path / "png"
    assert plots.main(["--from", str(held_folder(spec_folder)), "--held", str(spec_folder),
                       "--corners", "tt", "--out", str(out), "--only", name]) == 1
    err = capsys.readouterr().err
    assert "held mode (GDRIVE = 1), but it was given as a run of the specification's mode" in err
    assert not (out / f"{name}.png").exists()


@pytest.mark.parametrize("name", ["lowcut_supply", "lowcut_temperature"])
def test_held_default_missing_fails(spec_folder, tmp_path, capsys, monkeypatch, name):
    """With no --held, the default held run must be there."""
    monkeypatch.setattr(plots, "HELD_SPEC", tmp_path / "none" / "spec")
    out = tmp_path / "png"
    assert plots.main(["--from", str(spec_folder), "--corners", "tt", "--out", str(out),
                       "--only", name]) == 1
    assert f"missing {tmp_path / 'none' / 'spec'}" in capsys.readouterr().err
    assert not (out / f"{name}.png").exists()


@pytest.mark.parametrize("bench, log, old, new, message", [
    ("supply_hold", "supply_hold", "# trimmed code 35", "# trimmed code 34",
     "code 35, but"),
    ("supply_hold", "supply_hold", "lowcut_1v9_hz = 1.705", "lowcut_1v9_hz = 1.706",
     "1.705 Hz at 1.9 V, but"),
    ("supply_hold", "supply_hold", "lowcut_1v7_hz = 1.7\n", "",
     "no line 'lowcut_1v7_hz = value'"),
    ("temperature", "temperature", "# trimmed code 36", "# trimmed code 37", "code 36, but"),
    # the log of another run, 1.1 times the curve
    ("temperature", "temperature", None,
     temperature_log_text({t: 1.1 * v for t, v in HELD_TEMPERATURE_LOWCUTS.items()}, code=36),
     "1.4 Hz to 1.78 Hz, but"),
], ids=["supply code", "supply figure", "supply no figure", "temperature code",
        "temperature figures"])
def test_held_curve_against_its_log_fails(spec_folder, tmp_path, capsys, bench, log, old, new,
                                          message):
    """A curve and a command.log of different runs do not pass as one."""
    path = held_folder(spec_folder) / log / "tt" / "command.log"
    text = path.read_text()
    assert old is None or old in text
    path.write_text(new if old is None else text.replace(old, new))
    name = "lowcut_supply" if bench == "supply_hold" else "lowcut_temperature"

    assert draw(spec_folder, tmp_path / "png", "--only", name) == 1
    err = capsys.readouterr().err
    assert message in err and str(held_folder(spec_folder)) in err


def test_supply_curve_without_1v9_fails(spec_folder, tmp_path, capsys):
    path = held_folder(spec_folder) / "supply_hold" / "tt" / "supply_curve.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("1.9 ")))

    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_supply") == 1
    assert f"{path}: no point at 1.9 V" in capsys.readouterr().err


def test_temperature_curve_trimmed_elsewhere_fails(spec_folder, tmp_path, capsys):
    path = spec_folder / "temperature" / "tt" / "temperature_curve.txt"
    path.write_text(path.read_text().replace("trimmed at 37 C", "trimmed at 27 C"))

    assert draw(spec_folder, tmp_path / "png", "--only", "lowcut_temperature") == 1
    assert f"{path}: trimmed at 27 C, not 37 C" in capsys.readouterr().err
