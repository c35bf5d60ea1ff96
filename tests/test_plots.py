# ----------------------------------------------------------------------------
# test_plots.py    datasheet plots from a small made-up spec folder
# ----------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from conftest import ROOT, wrdata_text

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

NAMES = ("gain", "lowcut_vs_code", "noise", "lowcut_spread")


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


@pytest.fixture
def spec_folder(tmp_path):
    """One corner and two mismatch samples, laid out as signoff leaves them."""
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

    # the netlists that the run simulated, beside its spec folder
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("preamp.spice", "amp2.schematic.spice", "bias.schematic.spice"):
        (netlists / name).write_text("* netlist\n")
    return root


def draw(spec_folder, out, *options):
    return plots.main(["--from", str(spec_folder), "--corners", "tt",
                       "--out", str(out), *options])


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
])
def test_missing_file_named(spec_folder, tmp_path, capsys, name, missing):
    (spec_folder / missing).unlink()
    out = tmp_path / "png"
    out.mkdir()
    (out / f"{name}.png").write_bytes(b"an older plot")

    assert draw(spec_folder, out) == 1
    assert str(spec_folder / missing) in capsys.readouterr().err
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
