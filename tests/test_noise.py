# ----------------------------------------------------------------------------
# test_noise.py    noise totals by device and their split by group
# ----------------------------------------------------------------------------

import pytest

from lenbandtrim.measure import MeasureError
from lenbandtrim.noise import device_totals, preamp_gates, split

PRINTED = """\
inoise_total = 4.47e-06
onoise_total = 5.0e-04
onoise_total.m.xchan.xpre.xota.xpair_a1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-04
onoise_total.m.xchan.xpre.xota.xpair_a1.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.9e-04
onoise_total.m.xchan.xpre.xota.xpair_a1.msky130_fd_pr__pfet_01v8_lvt.id = 0.5e-04
onoise_total.m.xchan.xpre.xota.xbleed_a1.xtop.msky130_fd_pr__nfet_01v8 = 1.0e-04
onoise_total_rnoise_in = 2.0e-04
onoise_total_rnoise_in_thermal = 2.0e-04
onoise_total_r.xchan.xamp2.xr1_seg0.x0.rbody = 1.0e-04
"""


def test_device_totals_keep_devices_not_their_sources():
    totals = device_totals(PRINTED)

    assert totals == {
        "m.xchan.xpre.xota.xpair_a1.msky130_fd_pr__pfet_01v8_lvt": 3.0e-04,
        "m.xchan.xpre.xota.xbleed_a1.xtop.msky130_fd_pr__nfet_01v8": 1.0e-04,
        "rnoise_in": 2.0e-04,
        "r.xchan.xamp2.xr1_seg0.x0.rbody": 1.0e-04,
    }


def test_split_is_by_power_and_largest_first():
    shares = split(device_totals(PRINTED))

    # powers 9, 1, 4 and 1 (1e-8 V^2) of 15
    assert shares[0] == ("preamp input pair", pytest.approx(9 / 15))
    assert dict(shares) == {
        "preamp input pair": pytest.approx(9 / 15),
        "pseudo-resistor stacks, added thermal noise": pytest.approx(4 / 15),
        "preamp bleed sinks": pytest.approx(1 / 15),
        "amp2 and its resistors": pytest.approx(1 / 15),
    }


def test_unequal_groups_in_either_order():
    text = ("onoise_total_rnoise_in = 1.0e-04\n"
            "onoise_total.m.xchan.xpre.xota.xpair_b1.msky130_fd_pr__pfet_01v8_lvt = 2.0e-04\n")
    reversed_text = "\n".join(reversed(text.splitlines()))

    for printed in (text, reversed_text):
        assert [group for group, _ in split(device_totals(printed))] == [
            "preamp input pair", "pseudo-resistor stacks, added thermal noise"]


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="no number"):
        device_totals("onoise_total_rnoise_in = 2.0e-0x4\n")


def test_negative_value_fails():
    with pytest.raises(MeasureError):
        device_totals("onoise_total_rnoise_in = -2.0e-04\n")


def test_no_device_entries_fails():
    with pytest.raises(MeasureError, match="no device entries"):
        device_totals("inoise_total = 4.47e-06\nonoise_total = 5.0e-04\n")


EXTRACTED = """\
.subckt preamp IN REF vg vcm out fb ib VDD VSS
X0 xota_drain_b inp xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
X2 xota_drain_b xota_vbn net_28 VSS sky130_fd_pr__nfet_01v8 w=2 l=20
X18 xpr_in_mid3 vg xpr_in_mid2 fb sky130_fd_pr__pfet_01v8 w=0.42 l=10
X50 xota_tail ib VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X90 inn IN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends preamp
.subckt amp2_ota inn inp out ib VDD VSS
X0 out inn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends amp2_ota
"""


def test_extracted_devices_group_by_gate():
    gates = preamp_gates(EXTRACTED)
    assert gates == {"x0": "inp", "x2": "xota_vbn", "x18": "vg", "x50": "ib"}

    totals = {"m.xchan.xpre.x0.msky130_fd_pr__pfet_01v8_lvt": 2.0,
              "m.xchan.xpre.x2.msky130_fd_pr__nfet_01v8": 1.0,
              "m.xchan.xpre.x50.msky130_fd_pr__pfet_01v8_lvt": 1.0,
              "m.xchan.xamp2.xota.x0.msky130_fd_pr__nfet_01v8": 1.0}
    assert dict(split(totals, gates)) == {
        "preamp input pair": pytest.approx(4 / 7),
        "preamp bleed sinks": pytest.approx(1 / 7),
        "preamp, other devices": pytest.approx(1 / 7),
        "amp2 and its resistors": pytest.approx(1 / 7),
    }
