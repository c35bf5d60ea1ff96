# ----------------------------------------------------------------------------
# test_mode.py    the channel's two modes in the benches
# ----------------------------------------------------------------------------
"""GDRIVE in the bench decks, the configuration's mode against the command
line, the supply and pin levels at a new supply, and the benches of the
held mode's own rows on a stand-in simulator."""

import re

import pytest

from conftest import ROOT
from lenbandtrim import bench, spice
from lenbandtrim.measure import MeasureError
from lenbandtrim.spice import Corner, SpiceError, bench_deck, header_mode, mode_ramp

SPEC_FILE = ROOT / "benches" / "gdrive_spec.spice"
HELD_FILE = ROOT / "benches" / "gdrive_held.spice"


def header(tmp_path, *includes):
    path = tmp_path / "header.spice"
    path.write_text("* header\n.param vdd=1.8\n" +
                    "".join(f'.include "{include}"\n' for include in includes))
    return path


def corner(tmp_path, held=False, includes=(SPEC_FILE,), vdd=1.8):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* netlist\n")
    return Corner(name="tt", vdd=vdd, temp=27, header=header(tmp_path, *includes),
                  netlist=netlist, folder=tmp_path, held=held)


# ----------------------------------------------------------------------------
# The configuration's mode
# ----------------------------------------------------------------------------

def test_header_mode_of_both_files(tmp_path):
    assert header_mode(header(tmp_path, SPEC_FILE)) is False
    assert header_mode(header(tmp_path, HELD_FILE)) is True


def test_header_without_a_mode_file(tmp_path):
    assert header_mode(header(tmp_path, ROOT / "models" / "nwell_diode.spice")) is None


def test_header_mode_garbled_value_fails(tmp_path):
    odd = tmp_path / "gdrive_odd.spice"
    odd.write_text(".param gdrive = 0.5\n")
    with pytest.raises(SpiceError, match="not 0 or 1"):
        header_mode(header(tmp_path, odd))


def test_header_mode_both_files_fail(tmp_path):
    with pytest.raises(SpiceError, match="both to 0 and to 1"):
        header_mode(header(tmp_path, SPEC_FILE, HELD_FILE))


def test_header_mode_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        header_mode(header(tmp_path, tmp_path / "gdrive_gone.spice"))


@pytest.mark.parametrize("held, include", [(True, SPEC_FILE), (False, HELD_FILE)])
def test_command_line_against_the_configuration_fails(tmp_path, held, include):
    with pytest.raises(SpiceError, match="but the bench runs"):
        corner(tmp_path, held=held, includes=(include,))


@pytest.mark.parametrize("held, include", [(True, HELD_FILE), (False, SPEC_FILE)])
def test_command_line_with_the_configuration(tmp_path, held, include):
    assert corner(tmp_path, held=held, includes=(include,)).held is held


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source_line(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    return lines[0] if lines else None


def test_specification_deck_drives_vcoarse(tmp_path):
    deck = bench_deck(corner(tmp_path), "test")
    assert source_line(deck, "vco").split()[3] == "0.15"
    assert source_line(deck, "rco").split()[1:] == ["vco_src", "VCOARSE", "100"]
    assert source_line(deck, "vgdrive").split()[3:] == ["dc", "0"]
    assert re.search(r"^xchan .* BAND GDRIVE VDD 0$", deck, re.M)


def test_held_deck_leaves_vcoarse_open(tmp_path):
    deck = bench_deck(corner(tmp_path, held=True, includes=(HELD_FILE,)), "test")
    assert source_line(deck, "vco") is None and source_line(deck, "rco") is None
    bench_part = deck.split(".ends channel", 1)[1]
    on_pin = [line.split()[0] for line in bench_part.splitlines()
              if re.search(r"\bVCOARSE\b", line) and not line.startswith("*")]
    assert on_pin == ["xchan"]
    assert source_line(deck, "vgdrive").split()[3:] == ["dc", "1.8"]
    assert source_line(deck, "rgdrive").split()[1:] == ["gdrive_src", "GDRIVE", "1k"]


def test_held_deck_refuses_a_vcoarse_wave(tmp_path):
    held = corner(tmp_path, held=True, includes=(HELD_FILE,))
    with pytest.raises(SpiceError, match="no source vco"):
        bench_deck(held, "test", waves={"vco": "pwl(0 0 1m 0.15)"})


def test_gdrive_wave_replaces_its_level(tmp_path):
    held = corner(tmp_path, held=True, includes=(HELD_FILE,))
    deck = bench_deck(held, "test", waves=mode_ramp(held, "pwl(0 0 1m {value})"))
    assert source_line(deck, "vgdrive").split()[3:] == ["pwl(0", "0", "1m", "1.8)"]


def test_power_up_ramps_of_each_mode(tmp_path):
    ramp = "pwl(0 0 1m {value})"
    assert mode_ramp(corner(tmp_path), ramp) == {"vco": "pwl(0 0 1m 0.15)"}
    held = corner(tmp_path, held=True, includes=(HELD_FILE,), vdd=1.7)
    assert mode_ramp(held, ramp) == {"vgdrive": "pwl(0 0 1m 1.7)"}


# ----------------------------------------------------------------------------
# A new supply moves every high pin with it
# ----------------------------------------------------------------------------

def recording_simulator(corner_):
    sim = spice.Simulator.__new__(spice.Simulator)
    sim.corner, sim.vdd, sim.code, sim.band = corner_, corner_.vdd, None, 0
    sim.sent = []
    sim.run = lambda commands: sim.sent.extend(commands.splitlines())
    return sim


def levels(sent):
    found = {}
    for line in sent:
        words = line.split()
        found[words[1]] = float(words[-1])
    return found


@pytest.mark.parametrize("held", [False, True])
def test_set_supply_moves_the_pins(tmp_path, held):
    sim = recording_simulator(corner(tmp_path, held=held,
                                     includes=(HELD_FILE if held else SPEC_FILE,)))
    sim.set_code(5)
    sim.set_band(1)
    sim.sent.clear()
    sim.set_supply(1.7)
    found = levels(sim.sent)
    assert found["vdd"] == 1.7
    assert [found[f"vtrim{bit}"] for bit in range(6)] == [1.7, 0.0, 1.7, 0.0, 0.0, 0.0]
    assert found["vband"] == 1.7
    assert found.get("vgdrive") == (1.7 if held else None)
    assert sim.vdd == 1.7


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [[], ["--held"], ["nosuch"], ["trim", "noise"],
                                  ["trim", "--held", "--held"]])
def test_bad_command_lines(argv):
    assert bench.main(argv) == 2


@pytest.mark.parametrize("argv, held", [(["probe"], False), (["probe", "--held"], True),
                                        (["--held", "probe"], True)])
def test_held_flag_reaches_the_corner(monkeypatch, tmp_path, argv, held):
    seen = []
    include = HELD_FILE if held else SPEC_FILE
    monkeypatch.setattr(bench, "Corner", lambda held: corner(tmp_path, held, (include,)))
    monkeypatch.setitem(bench.BENCHES, "probe", lambda c: seen.append(c.held))
    assert bench.main(argv) == 0
    assert seen == [held]


# ----------------------------------------------------------------------------
# Benches of the held mode's own rows, on a stand-in simulator
# ----------------------------------------------------------------------------

class StandIn:
    """Supply and temperature of a Simulator; the low cut-off comes from
    the patched wide_lowcut."""

    def __init__(self, folder):
        self.folder, self.vdd, self.temp = folder, 1.8, 27.0
        self.trimmed_at = None

    def set_supply(self, vdd):
        self.vdd = vdd

    def set_temp(self, temp):
        self.temp = temp

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def stand_in(monkeypatch, tmp_path, lowcut):
    """The benches on a stand-in: trimmed to code 39, a reference gain that
    names the supply and temperature it was taken at, and lowcut(vdd, temp)."""
    sim = StandIn(tmp_path)
    monkeypatch.setattr(bench, "open_simulator", lambda corner_, name, **deck: sim)

    def reference(sim_):
        return 40.0 + 10.0 * sim_.vdd + 0.01 * sim_.temp

    def trimmed(sim_, corner_, full=False):
        sim_.trimmed_at = (sim_.vdd, sim_.temp)
        return 39, {39: lowcut(sim_.vdd, sim_.temp)}, reference(sim_)

    def wide_lowcut(sim_, code, ref_db):
        assert code == 39
        assert ref_db == reference(sim_), "reference gain not taken again"
        return lowcut(sim_.vdd, sim_.temp)

    monkeypatch.setattr(bench, "trimmed", trimmed)
    monkeypatch.setattr(bench, "reference_db", reference)
    monkeypatch.setattr(bench, "wide_lowcut", wide_lowcut)
    return sim


def printed(capsys):
    return {match[1]: float(match[2]) for match in
            re.finditer(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def read_points(path):
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    return [(float(x), float(value)) for x, value in rows]


def test_supply_hold_figures_and_curve(monkeypatch, tmp_path, capsys):
    """fL rising 1.5 x per volt: 1.7 V and 1.9 V unequal, so a swap shows."""
    sim = stand_in(monkeypatch, tmp_path, lambda vdd, temp: 1.6 * (1 + 1.5 * (vdd - 1.8)))
    here = corner(tmp_path)
    bench.bench_supply_hold(here)
    figures = printed(capsys)
    assert sim.trimmed_at == (1.8, 27.0)
    assert figures["lowcut_1v7_hz"] == pytest.approx(1.36, rel=1e-5)
    assert figures["lowcut_1v9_hz"] == pytest.approx(1.84, rel=1e-5)
    points = read_points(tmp_path / "supply_curve.txt")
    assert [x for x, _ in points] == pytest.approx([1.70, 1.75, 1.80, 1.85, 1.90])
    assert points[2][1] == pytest.approx(1.6, rel=1e-5)


def test_supply_hold_falling_curve(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, tmp_path, lambda vdd, temp: 1.6 * (1 - 1.5 * (vdd - 1.8)))
    bench.bench_supply_hold(corner(tmp_path))
    figures = printed(capsys)
    assert figures["lowcut_1v7_hz"] == pytest.approx(1.84, rel=1e-5)
    assert figures["lowcut_1v9_hz"] == pytest.approx(1.36, rel=1e-5)


def test_supply_hold_failed_measure_fails(monkeypatch, tmp_path, capsys):
    def lowcut(vdd, temp):
        if vdd < 1.75:
            raise MeasureError("low cut-off below the window")
        return 1.6

    stand_in(monkeypatch, tmp_path, lowcut)
    with pytest.raises(MeasureError):
        bench.bench_supply_hold(corner(tmp_path))
    assert "lowcut_1v" not in capsys.readouterr().out


def test_test_to_body_trims_at_27_and_reads_37(monkeypatch, tmp_path, capsys):
    sim = stand_in(monkeypatch, tmp_path, lambda vdd, temp: 1.6 * 1.05 ** (temp - 27))
    sim.temp = 70.0
    bench.bench_test_to_body(corner(tmp_path))
    assert sim.trimmed_at == (1.8, 27.0)
    assert printed(capsys)["lowcut_37c_hz"] == pytest.approx(1.6 * 1.05 ** 10, rel=1e-5)


def test_temperature_curve_file(monkeypatch, tmp_path, capsys):
    sim = stand_in(monkeypatch, tmp_path, lambda vdd, temp: 0.5 + 0.05 * temp)
    bench.bench_temperature(corner(tmp_path))
    assert sim.trimmed_at == (1.8, bench.TRIM_TEMP)
    figures = printed(capsys)
    assert figures["lowcut_min_hz"] == pytest.approx(0.5)
    assert figures["lowcut_max_hz"] == pytest.approx(4.0)
    points = read_points(tmp_path / "temperature_curve.txt")
    assert points == [(temp, pytest.approx(0.5 + 0.05 * temp)) for temp in bench.TEMPERATURES]
