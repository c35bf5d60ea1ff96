# ----------------------------------------------------------------------------
# test_model_netlist.py    capacitors of the preamp from its netlist
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from lenbandtrim.model import netlist_capacitors
from lenbandtrim.spice import SpiceError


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
