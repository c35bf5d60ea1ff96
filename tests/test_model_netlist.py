# ----------------------------------------------------------------------------
# test_model_netlist.py    capacitors of the preamp from its netlist, and the
#                          model's block decks in both modes
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from lenbandtrim import model
from lenbandtrim.model import netlist_capacitors
from lenbandtrim.spice import Corner, SpiceError


def pair(a, b):
    return frozenset((a, b))


def case(name):
    return (CASES / name).read_text()


def test_flat_extraction():
    """Units in both plate orders, one with its size on a continuation line;
    plain capacitors summed by net pair in both orders, with f and p
    suffixes, one with its value on a continuation line;
    MIM capacitors off inn, of any size, and transistors left out."""
    units, plain = netlist_capacitors(case("netlist_flat.spice"))

    assert units == {pair("in", "inn"): 3, pair("fb", "inn"): 1}
    assert plain.keys() == {pair("in", "vss"), pair("in", "inn"), pair("inn", "vss"),
                            pair("fb", "inn"), pair("out", "inn"), pair("ref", "inp")}
    assert plain[pair("in", "inn")] == pytest.approx(4e-15, rel=1e-12)
    assert plain[pair("inn", "vss")] == pytest.approx(12.5e-15, rel=1e-12)
    assert plain[pair("fb", "inn")] == pytest.approx(0.25e-15, rel=1e-12)
    assert plain[pair("out", "inn")] == pytest.approx(0.1e-12, rel=1e-12)
    assert plain[pair("ref", "inp")] == pytest.approx(1.14516e-12, rel=1e-12)
    assert plain[pair("in", "vss")] == pytest.approx(2.6377e-13, rel=1e-12)


def test_hierarchical_schematic():
    """Three rows of ten units on inn (one row with its ports the other way
    round), one Cf unit, and a wiring subcircuit whose inner net keeps its
    hierarchical name."""
    units, plain = netlist_capacitors(case("netlist_hierarchical.spice"))

    assert units == {pair("in", "inn"): 30, pair("fb", "inn"): 1}
    assert plain.keys() == {pair("inn", "xwire.mid"), pair("xwire.mid", "out"),
                            pair("inn", "out")}
    assert plain[pair("inn", "xwire.mid")] == pytest.approx(1e-15, rel=1e-12)
    assert plain[pair("xwire.mid", "out")] == pytest.approx(2e-12, rel=1e-12)
    assert plain[pair("inn", "out")] == pytest.approx(3e-15, rel=1e-12)


def test_other_cell_of_the_same_netlist():
    """The wiring cell alone: its ports keep their own names."""
    units, plain = netlist_capacitors(case("netlist_hierarchical.spice"), cell="wiring")
    assert units == {}
    assert plain == {pair("a", "mid"): pytest.approx(1e-15), pair("mid", "b"): pytest.approx(2e-12),
                     pair("a", "b"): pytest.approx(3e-15)}


def test_real_preamp_schematic():
    units, plain = netlist_capacitors((ROOT / "cells" / "preamp.spice").read_text())

    assert units == {pair("in", "inn"): 100, pair("fb", "inn"): 1}
    assert plain == {}


def test_mim_of_another_size_on_inn_fails():
    with pytest.raises(SpiceError, match="not the unit"):
        netlist_capacitors(case("netlist_odd_mim.spice"))


def test_mim_without_size_on_inn_fails():
    text = case("netlist_flat.spice").replace("X3 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
                                              "X3 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85")
    assert text != case("netlist_flat.spice")
    with pytest.raises(SpiceError, match="not the unit"):
        netlist_capacitors(text)


def test_mim_multiplier_on_inn_counts_or_fails():
    """m=4 on a unit is four units; a parser that does not read m must
    refuse the line rather than count one."""
    text = case("netlist_flat.spice").replace("X3 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
                                              "X3 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=4")
    assert text != case("netlist_flat.spice")
    try:
        units, _ = netlist_capacitors(text)
    except SpiceError:
        return
    assert units[pair("in", "inn")] == 6


def test_missing_cell_fails():
    with pytest.raises(SpiceError, match="no subcircuit preamp"):
        netlist_capacitors(case("netlist_hierarchical.spice").replace(".subckt preamp ",
                                                                      ".subckt nocell "))
    with pytest.raises(SpiceError, match="no subcircuit nocell"):
        netlist_capacitors(case("netlist_flat.spice"), cell="nocell")


def test_garbled_capacitor_value_fails():
    text = case("netlist_flat.spice").replace("Cw3 inn VSS 12.5f", "Cw3 inn VSS 12.5x")
    with pytest.raises(ValueError):
        netlist_capacitors(text)


# ----------------------------------------------------------------------------
# The model's block decks in both modes
# ----------------------------------------------------------------------------

GDRIVE_FILE = {False: ROOT / "benches" / "gdrive_spec.spice",
               True: ROOT / "benches" / "gdrive_held.spice"}


def corner(tmp_path, held):
    header = tmp_path / "header.spice"
    header.write_text(f'* header\n.include "{GDRIVE_FILE[held]}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* netlist\n")
    return Corner(name="tt", vdd=1.8, temp=27, header=header, netlist=netlist,
                  folder=tmp_path, held=held)


def elements(deck, name):
    return [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]


DECKS = [model.dac_deck, model.preamp_deck]


@pytest.mark.parametrize("make", DECKS)
def test_specification_block_decks_drive_vcoarse(tmp_path, make):
    """GDRIVE = 0 and VCOARSE from 0.150 V through 100 Ohm, gate_ref and
    the DAC on the channel's nets."""
    deck = make(corner(tmp_path, held=False))
    assert elements(deck, "vco") == [["vco", "vco_src", "0", "0.15"]]
    assert elements(deck, "rco") == [["rco", "vco_src", "VCOARSE", "100"]]
    assert elements(deck, "vgdrive")[0][3:] == ["dc", "0"]
    assert elements(deck, "xgref") == [["xgref", "GDRIVE", "vcm", "VCOARSE", "dac_ref",
                                        "VDD", "0", "gate_ref"]]
    assert elements(deck, "xdac")[0][7:] == ["GDRIVE", "VCOARSE", "vg", "dac_ref", "VDD", "0",
                                             "trim_dac"]


@pytest.mark.parametrize("make", DECKS)
def test_held_block_decks_leave_vcoarse_to_gate_ref(tmp_path, make):
    """GDRIVE at VDD through 1 kOhm; no source on VCOARSE, which only
    gate_ref and the DAC touch; the same gate_ref and DAC lines."""
    deck = make(corner(tmp_path, held=True))
    assert elements(deck, "vco") == [] and elements(deck, "rco") == []
    assert elements(deck, "vgdrive")[0][3:] == ["dc", "1.8"]
    assert elements(deck, "rgdrive")[0][1:] == ["gdrive_src", "GDRIVE", "1k"]
    on_vcoarse = sorted(line.split()[0] for line in deck.splitlines()
                        if not line.startswith("*") and "VCOARSE" in line.split()[1:])
    assert on_vcoarse == ["xdac", "xgref"]
    assert elements(deck, "xgref") == [["xgref", "GDRIVE", "vcm", "VCOARSE", "dac_ref",
                                        "VDD", "0", "gate_ref"]]


def test_block_decks_of_both_modes_differ_only_in_the_mode(tmp_path):
    """The held deck is the specification's without the VCOARSE source and
    with GDRIVE high: nothing else of the block changes."""
    decks = {}
    for held in (False, True):
        folder = tmp_path / str(held)
        folder.mkdir()
        decks[held] = model.dac_deck(corner(folder, held))

    def body(deck):
        return [line for line in deck.splitlines()
                if line.split()[:1] not in (["vco"], ["rco"], ["vgdrive"], [".include"])]

    assert body(decks[False]) == body(decks[True])
