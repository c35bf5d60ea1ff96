# ----------------------------------------------------------------------------
# test_loop.py    phase margin and loop post script tests
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lenbandtrim.loop import main, phase_margin_deg, unity_crossing
from lenbandtrim.measure import MeasureError

# 20 points a decade, 1 Hz to 1 GHz
FREQ = np.logspace(0, 9, 181)

# dominant pole 100 Hz, dc gain 80 dB: two second poles, two margins
WIDE = dict(dc_gain=1e4, p1=100.0, p2=3e6)
NARROW = dict(dc_gain=1e4, p1=100.0, p2=1e6)


def two_pole(freq, dc_gain, p1, p2):
    s = 1j * freq
    return dc_gain / ((1 + s / p1) * (1 + s / p2))


def textbook(dc_gain, p1, p2):
    """Crossover and margin of the two-pole loop, from |T| = 1 solved exactly."""
    # (1 + x/p1^2)(1 + x/p2^2) = dc_gain^2, x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    return crossover, margin


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loop", [WIDE, NARROW], ids=["wide", "narrow"])
def test_two_pole_margin(loop):
    crossover, margin = textbook(**loop)
    measured_crossover, measured = unity_crossing(FREQ, two_pole(FREQ, **loop))

    assert measured == pytest.approx(margin, abs=0.5)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)
    assert phase_margin_deg(FREQ, two_pole(FREQ, **loop)) == measured


def test_known_margins_differ():
    assert textbook(**WIDE)[1] > 70
    assert 45 < textbook(**NARROW)[1] < 55


def test_opposite_sign_convention_is_refused():
    with pytest.raises(MeasureError, match="1 - T"):
        phase_margin_deg(FREQ, -two_pole(FREQ, **WIDE))


def test_no_unity_crossing():
    stops_early = FREQ < 1e5
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin_deg(FREQ[stops_early], two_pole(FREQ[stops_early], **WIDE))


def test_starts_below_unity():
    with pytest.raises(MeasureError, match="starts"):
        phase_margin_deg(FREQ, two_pole(FREQ, 0.5, 100.0, 1e6))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

@pytest.fixture
def loop_files(write_wrdata):
    return (write_wrdata("loop_wide.txt", FREQ, two_pole(FREQ, **WIDE)),
            write_wrdata("loop_narrow.txt", FREQ, two_pole(FREQ, **NARROW)))


def figure(output):
    last = output.strip().splitlines()[-1]
    name, value = last.split(" = ")
    assert name == "phase_margin_deg"
    return float(value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["wide_first", "narrow_first"])
def test_cli_prints_the_worst(loop_files, capsys, order):
    assert main([str(loop_files[i]) for i in order]) == 0
    output = capsys.readouterr().out

    assert figure(output) == pytest.approx(textbook(**NARROW)[1], abs=0.5)
    assert output.count("phase margin") == 2


def test_cli_bare_names_in_signoff_dir(loop_files, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_files[0].parent))
    monkeypatch.chdir(ROOT)
    assert main(["loop_wide.txt"]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(textbook(**WIDE)[1], abs=0.5)


def test_cli_missing_file_fails(loop_files, capsys):
    status = main([str(loop_files[0]), str(loop_files[0].parent / "loop_absent.txt")])
    captured = capsys.readouterr()

    assert status != 0
    assert "no such file" in captured.err
    assert "phase_margin_deg" not in captured.out


def test_cli_loop_without_crossing_fails(write_wrdata, capsys):
    stops_early = FREQ < 1e5
    path = write_wrdata("loop_open.txt", FREQ[stops_early], two_pole(FREQ[stops_early], **WIDE))

    assert main([str(path)]) != 0
    assert "never falls" in capsys.readouterr().err


def test_cli_without_arguments_fails(capsys):
    assert main([]) != 0
    assert "usage" in capsys.readouterr().err


def test_module_runs_as_a_command(loop_files):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "lenbandtrim.loop", *map(str, loop_files)],
                            capture_output=True, text=True, env=environment, cwd=loop_files[0].parent)

    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(textbook(**NARROW)[1], abs=0.5)
