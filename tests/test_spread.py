# ----------------------------------------------------------------------------
# test_spread.py    block spreads, channel draws and the spread summary
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import MODEL_PARAMS
from lenbandtrim import model
from lenbandtrim.spread import LIMITS, block_spread, draw_channels, summary

SPREAD = {"dv0": 0.02, "dv1": 0.015, "dv2": 0.01, "dv3": 0.007, "dv4": 0.005, "dv5": 0.0035,
          "stack_log_g": 0.3, "mim_unit": 0.004, "a": 0.03, "cpar": 0.05}
DRAWN = ["dv0", "dv1", "dv2", "dv3", "dv4", "dv5", "g0", "cf", "cin", "a", "cpar"]


# ----------------------------------------------------------------------------
# draw_channels
# ----------------------------------------------------------------------------

def test_draw_is_reproducible_with_a_seed():
    first = draw_channels(MODEL_PARAMS, SPREAD, 64, seed=64)
    again = draw_channels(MODEL_PARAMS, SPREAD, 64, seed=64)
    other = draw_channels(MODEL_PARAMS, SPREAD, 64, seed=65)
    assert len(first) == 64
    assert first == again
    assert all(a["g0"] != b["g0"] for a, b in zip(first, other))
    # every channel is its own draw
    assert len({p["g0"] for p in first}) == 64


def test_zero_spread_gives_the_nominal_channel():
    zero = {key: 0.0 for key in SPREAD}
    channels = draw_channels(MODEL_PARAMS, zero, 5, seed=1)
    assert channels == [MODEL_PARAMS] * 5
    assert all(channel is not MODEL_PARAMS for channel in channels)


def test_draw_leaves_the_nominal_alone():
    nominal = dict(MODEL_PARAMS)
    channels = draw_channels(nominal, SPREAD, 3, seed=2)
    assert nominal == MODEL_PARAMS
    for channel in channels:
        for key in set(MODEL_PARAMS) - set(DRAWN):
            assert channel[key] == MODEL_PARAMS[key], key


def test_drawn_sigmas():
    """4000 channels: each parameter's relative sigma is its block's (g0's
    in log), Cin's a tenth of the MIM unit's, to the 3.4 % a sample of 4000
    allows at five sigma; the draws are independent."""
    channels = draw_channels(MODEL_PARAMS, SPREAD, 4000, seed=3)

    def relative(key):
        return np.array([p[key] / MODEL_PARAMS[key] - 1 for p in channels])

    tolerance = 5 / math.sqrt(2 * 4000)
    for bit in range(6):
        assert np.std(relative(f"dv{bit}"), ddof=1) == pytest.approx(
            SPREAD[f"dv{bit}"], rel=tolerance), bit
    log_g = np.log([p["g0"] / MODEL_PARAMS["g0"] for p in channels])
    assert np.std(log_g, ddof=1) == pytest.approx(0.3, rel=tolerance)
    assert abs(np.mean(log_g)) < 5 * 0.3 / math.sqrt(4000)
    assert np.std(relative("cf"), ddof=1) == pytest.approx(0.004, rel=tolerance)
    assert np.std(relative("cin"), ddof=1) == pytest.approx(0.0004, rel=tolerance)
    assert np.std(relative("a"), ddof=1) == pytest.approx(0.03, rel=tolerance)
    assert np.std(relative("cpar"), ddof=1) == pytest.approx(0.05, rel=tolerance)
    assert abs(np.corrcoef(relative("dv0"), relative("dv1"))[0, 1]) < 0.08
    assert abs(np.corrcoef(relative("cf"), relative("cin"))[0, 1]) < 0.08


# ----------------------------------------------------------------------------
# block_spread
# ----------------------------------------------------------------------------

# relative offsets of each sample from the nominal, one column a sample
OFFSETS = {
    "dv0": [0.01, -0.01, 0.02, -0.02],         # sigma sqrt(10/3) %
    "dv1": [0.0, 0.0, 0.0, 0.04],              # sigma 2 %
    "dv2": [0.003, 0.003, 0.003, 0.003],       # no spread
    "dv3": [0.0, 0.01, 0.0, -0.01],            # sigma sqrt(2/3) %
    "dv4": [0.005, -0.005, 0.0, 0.0],          # sigma sqrt(1/6) %
    "dv5": [0.001, 0.002, 0.003, 0.004],       # sigma sqrt(5/3)/10 %
    "log_g": [0.2, -0.2, 0.1, -0.1],
    "unit": [0.001, -0.001, 0.0, 0.0],
    "a": [0.05, 0.0, -0.05, 0.0],
    "cpar": [0.1, 0.1, -0.1, -0.1],
}


def sigma(values):
    values = np.asarray(values, dtype=float)
    return math.sqrt(np.sum((values - values.mean()) ** 2) / (len(values) - 1))


def sampled(nominal, unit=0.2e-12):
    samples = []
    for i in range(4):
        p = dict(nominal)
        for bit in range(6):
            p[f"dv{bit}"] = nominal[f"dv{bit}"] * (1 + OFFSETS[f"dv{bit}"][i])
        p["g0"] = nominal["g0"] * math.exp(OFFSETS["log_g"][i])
        p["a"] = nominal["a"] * (1 + OFFSETS["a"][i])
        p["cpar"] = nominal["cpar"] * (1 + OFFSETS["cpar"][i])
        samples.append((p, {"preamp": {"unit": unit * (1 + OFFSETS["unit"][i])}}))
    return samples


def test_block_spread_known_sigmas():
    """Junctions off, so that 1/R scales with g0 and its log sigma is g0's."""
    nominal = dict(MODEL_PARAMS, gj0=0.0)
    spread, code, vg = block_spread((nominal, {"preamp": {"unit": 0.2e-12}}), sampled(nominal))

    expected = {"dv0": math.sqrt(10 / 3) * 1e-2, "dv1": 0.02, "dv2": 0.0,
                "dv3": math.sqrt(2 / 3) * 1e-2, "dv4": math.sqrt(1 / 6) * 1e-2,
                "dv5": math.sqrt(5 / 3) * 1e-3}
    for key, value in expected.items():
        assert spread[key] == pytest.approx(value, rel=1e-9, abs=1e-15), key
    assert spread["stack_log_g"] == pytest.approx(sigma(OFFSETS["log_g"]), rel=1e-9)
    assert spread["mim_unit"] == pytest.approx(sigma(OFFSETS["unit"]), rel=1e-9)
    assert spread["a"] == pytest.approx(sigma(OFFSETS["a"]), rel=1e-9)
    assert spread["cpar"] == pytest.approx(0.2 / math.sqrt(3), rel=1e-9)

    # the trimmed code of the nominal channel, nearest 1.6 Hz on a log scale
    distances = [abs(math.log(model.lowcut_hz(c, 27.0, nominal) / 1.6)) for c in range(64)]
    assert code == int(np.argmin(distances))
    assert 0 < code < 63
    assert vg == pytest.approx(model.gate_voltage(code, 27.0, nominal), abs=1e-15)


def test_block_spread_with_junctions_at_the_trimmed_code():
    """With the junctions of the typical corner, at the trimmed code the
    stack's 1/R is still the devices': its log sigma is g0's to 1 %."""
    spread, _, _ = block_spread((MODEL_PARAMS, {"preamp": {"unit": 0.2e-12}}),
                                sampled(MODEL_PARAMS))
    assert spread["stack_log_g"] == pytest.approx(sigma(OFFSETS["log_g"]), rel=0.01)


def test_block_spread_of_one_sample_is_zero():
    nominal = dict(MODEL_PARAMS, gj0=0.0)
    spread, _, _ = block_spread((nominal, {"preamp": {"unit": 0.2e-12}}), sampled(nominal)[:1])
    assert all(value == 0.0 for value in spread.values())


def test_block_spread_without_the_unit_fails():
    nominal = dict(MODEL_PARAMS, gj0=0.0)
    samples = [(p, {"preamp": {}}) for p, _ in sampled(nominal)]
    with pytest.raises(KeyError):
        block_spread((nominal, {"preamp": {"unit": 0.2e-12}}), samples)


# ----------------------------------------------------------------------------
# summary
# ----------------------------------------------------------------------------

ROWS = [
    {"channel": 0, "before_hz": 2.5, "code": 30, "after_hz": 1.6, "problem": ""},
    {"channel": 1, "before_hz": 0.9, "code": 20, "after_hz": 1.29, "problem": ""},
    {"channel": 2, "before_hz": 1.7, "code": 31, "after_hz": 2.01, "problem": ""},
    {"channel": 3, "before_hz": 1.2, "code": -1, "after_hz": math.nan,
     "problem": "trim failed: no two neighbouring measured codes bracket 1.6 Hz"},
    {"channel": 4, "before_hz": math.nan, "code": 63, "after_hz": 1.9,
     "problem": "1.6 Hz outside the curve"},
    {"channel": 5, "before_hz": 2.0, "code": 30, "after_hz": 1.3, "problem": ""},
    {"channel": 6, "before_hz": 1.1, "code": 29, "after_hz": 2.0, "problem": ""},
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_summary_counts_outside_and_unserved(rows):
    s = summary(rows)

    # 1.29 Hz and 2.01 Hz lie outside 1.3 Hz to 2.0 Hz, and so does a
    # channel with no trimmed value; the ends themselves are inside
    assert LIMITS == (1.3, 2.0)
    assert sorted(s["outside"]) == [1, 2, 3]
    assert sorted(s["unserved"]) == [3, 4]
    assert s["codes"] == [20, 29, 30, 31, 63]
    assert s["after_min"] == 1.29
    assert s["after_max"] == 2.01
    assert s["before_min"] == 0.9
    assert s["before_max"] == 2.5
    before = [2.5, 0.9, 1.7, 1.2, 2.0, 1.1]
    after = [1.6, 1.29, 2.01, 1.9, 1.3, 2.0]
    assert s["before_sigma_mean"] == pytest.approx(sigma(before) / np.mean(before), rel=1e-12)
    assert s["after_sigma_mean"] == pytest.approx(sigma(after) / np.mean(after), rel=1e-12)


def test_summary_all_inside():
    rows = [{"channel": i, "before_hz": 1.0 + i, "code": 30 + i, "after_hz": 1.5 + 0.1 * i,
             "problem": ""} for i in range(4)]
    s = summary(rows)
    assert s["outside"] == [] and s["unserved"] == []


def test_summary_with_no_trimmed_channel():
    rows = [{"channel": i, "before_hz": 1.0 + i, "code": -1, "after_hz": math.nan,
             "problem": "trim failed"} for i in range(3)]
    s = summary(rows)
    assert s["outside"] == [0, 1, 2]
    assert s["unserved"] == [0, 1, 2]
    assert s["codes"] == []
    assert math.isnan(s["after_min"]) and math.isnan(s["after_sigma_mean"])
