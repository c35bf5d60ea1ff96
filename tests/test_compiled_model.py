# ----------------------------------------------------------------------------
# test_compiled_model.py    the compiled Verilog-A model against the law
# ----------------------------------------------------------------------------
"""models/lowcut.va, compiled by OpenVAF (make model), in ngspice through
model.CompiledModel, against the Python law of model.py and the first-order
response its header states. Needs build/models/lowcut.osdi: without it
every test here fails."""

import math
import types

import numpy as np
import pytest

from conftest import MODEL_PARAMS, ROOT
from lenbandtrim import measure, model
from lenbandtrim.measure import Bound
from lenbandtrim.spice import SpiceError

OSDI = ROOT / "build" / "models" / "lowcut.osdi"


CODES = (0, 13, 31, 32, 47, 63)
TEMPS = (0.0, 70.0)


def spiceinit(folder, osdi_line):
    init = folder / "spiceinit"
    init.mkdir()
    # numdgt: print 12 digits, so that a comparison is not held to ngspice's
    # default 7
    (init / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=12\n{osdi_line}\n")
    return {"SPICE_USERINIT_DIR": str(init)}


def compiled(tmp_path, channels, osdi=None):
    if osdi is None:
        assert OSDI.is_file(), f"{OSDI} is missing: run make model"
        osdi = OSDI
    corner = types.SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    return model.CompiledModel(corner, channels, "compiled",
                               env=spiceinit(tmp_path, f"osdi '{osdi.resolve()}'"))


def params(**changes):
    p = dict(MODEL_PARAMS)
    p.update(changes)
    return p


def high_pass(freq, pole_hz, p):
    """OUT over IN as the model's header states: the electrode's zero and
    pole (1 + s rel cel) / (1 + s rel (cel + cin)), then a first-order
    high-pass at the pole."""
    s = 2j * math.pi * np.asarray(freq)
    electrode = (1 + s * p["rel"] * p["cel"]) / (1 + s * p["rel"] * (p["cel"] + p["cin"]))
    tau = 1 / (2 * math.pi * pole_hz)
    return electrode * s * tau / (1 + s * tau)


def continuous_lowcut(pole_hz, p):
    """The -3 dB point of high_pass against its gain at 1 kHz, by halving on
    a log scale."""
    ref = abs(high_pass(1000.0, pole_hz, p))
    low, high = pole_hz / 10, pole_hz * 10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if 20 * math.log10(abs(high_pass(middle, pole_hz, p)) / ref) < -3:
            low = middle
        else:
            high = middle
    return low


# ----------------------------------------------------------------------------
# Pole and gate voltage against the Python law
# ----------------------------------------------------------------------------

def test_pole_matches_the_python_law(tmp_path):
    """The compiled model's pole is the Python law's at every code and at
    temperatures where each temperature coefficient acts."""
    p = params()
    with compiled(tmp_path, [p]) as model_run:
        for temp in TEMPS:
            model_run.set_temp(temp)
            for code in CODES:
                assert model_run.pole(0, code) == pytest.approx(
                    model.lowcut_hz(code, temp, p), rel=1e-6), (temp, code)


def test_junction_shunts_of_mid4_in_both_orders(tmp_path):
    """mid4's areas to the main well and to the far-end well unequal, in
    both orders, where the junctions move the pole by 5 % to a factor 4:
    each channel is the law's, and more area to the main well gives the
    higher pole."""
    channels = [params(aj_well4=0.05, aj_far4=0.3), params(aj_well4=0.3, aj_far4=0.05)]
    with compiled(tmp_path, channels) as model_run:
        for temp in (27.0, 70.0):
            model_run.set_temp(temp)
            for code in (55, 63):
                poles = [model_run.pole(index, code) for index in (0, 1)]
                for index, p in enumerate(channels):
                    assert poles[index] == pytest.approx(model.lowcut_hz(code, temp, p),
                                                         rel=1e-7), (temp, code, index)
                assert poles[1] > 1.2 * poles[0]


def test_gate_voltage_and_dnl(tmp_path):
    """V(VG) of two channels, one with dV5 of 31 units: its code 32 sits on
    code 31, as gate_voltage says; the other steps one unit."""
    dnl = params(dv5=31 * 8.0e-3)
    channels = [params(), dnl]
    with compiled(tmp_path, channels) as model_run:
        for temp in TEMPS:
            model_run.set_temp(temp)
            for index, p in enumerate(channels):
                for code in CODES:
                    assert model_run.gate_voltage(index, code) == pytest.approx(
                        model.gate_voltage(code, temp, p), abs=1e-9), (temp, index, code)
            assert model_run.gate_voltage(1, 32) == pytest.approx(
                model_run.gate_voltage(1, 31), abs=1e-9)
            assert model_run.gate_voltage(0, 32) - model_run.gate_voltage(0, 31) == pytest.approx(
                8.0e-3 * (1 + 1.9e-3 * (temp - 27.0)), rel=1e-6)


def test_held_mode_gate_voltage_and_pole(tmp_path):
    """The held mode's replica-referenced VG and its pole, at two replica
    currents, one with a residual drift KVC, are the Python law's at every
    code and temperature; the pin's value plays no part."""
    channels = [params(held=1, irep=3e-12, vcoarse=5.0), params(held=1, irep=12e-12),
                params(held=1, irep=3e-12, kvc=-0.6e-3)]
    with compiled(tmp_path, channels) as model_run:
        for temp in (0.0, 37.0, 70.0):
            model_run.set_temp(temp)
            for index, p in enumerate(channels):
                for code in CODES:
                    assert model_run.gate_voltage(index, code) == pytest.approx(
                        model.gate_voltage(code, temp, p), abs=1e-9), (temp, index, code)
                    assert model_run.pole(index, code) == pytest.approx(
                        model.lowcut_hz(code, temp, p), rel=1e-6), (temp, index, code)
            # four times the current: VC lower by about n UT ln 4
            assert model_run.gate_voltage(1, 0) < model_run.gate_voltage(0, 0) - 0.03
            # KVC: the same replica, moved by KVC (T - TNOM)
            assert model_run.gate_voltage(2, 0) - model_run.gate_voltage(0, 0) == pytest.approx(
                -0.6e-3 * (temp - 27.0), abs=1e-9)


def test_each_channel_has_its_own_card(tmp_path):
    """Two channels in one deck, Cf doubled on the second: each pole is its
    own card's."""
    channels = [params(), params(cf=2 * MODEL_PARAMS["cf"])]
    with compiled(tmp_path, channels) as model_run:
        model_run.set_temp(27.0)
        poles = [model_run.pole(index, 32) for index in (0, 1)]
    assert poles[0] == pytest.approx(model.lowcut_hz(32, 27.0, channels[0]), rel=1e-7)
    assert poles[1] == pytest.approx(model.lowcut_hz(32, 27.0, channels[1]), rel=1e-7)
    assert 0.45 < poles[1] / poles[0] < 0.55


# ----------------------------------------------------------------------------
# The .ac response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("electrode", [False, True])
def test_response_is_the_stated_high_pass(tmp_path, electrode):
    """OUT over IN over the whole sweep against high_pass at the model's own
    pole, to 1e-6 of the gain."""
    p = params() if electrode else params(rel=0.0, cel=0.0)
    with compiled(tmp_path, [p]) as model_run:
        model_run.set_temp(27.0)
        for code in (28, 40):
            pole = model_run.pole(0, code)
            model_run.lowcut(0, code)
            freq, values = measure.read_wrdata(tmp_path / "model_ac_0.txt")
            expected = high_pass(freq, pole, p)
            assert np.max(np.abs(values - expected) / np.abs(expected)) < 1e-6, code


def reference_db(pole, p):
    """The stated response's gain at 1 kHz with the reference code's pole,
    which the model's low cut-off is read against."""
    freq = np.array([model.REFERENCE_HZ])
    return float(measure.gain_db(high_pass(freq, pole, p))[0])


def test_reference_is_the_gain_at_1khz_at_the_reference_code(tmp_path):
    """A code whose pole lies at a few hundred Hz: read against its own
    1 kHz gain its -3 dB point would fall well below the pole; read against
    the reference code's (47) it lies at the pole, as the transistors' trim
    reads it."""
    p = params(rel=0.0, cel=0.0)
    with compiled(tmp_path, [p]) as model_run:
        model_run.set_temp(27.0)
        code = next(c for c in range(64) if model_run.pole(0, c) < 600)
        pole = model_run.pole(0, code)
        found = model_run.lowcut(0, code, model.WIDE_WINDOW, model.WIDE_SWEEP)
    # first-order high-pass read against its own gain r at 1 kHz:
    # x^2 / (1 + x^2) = r^2 / 2 with x = f / pole
    r2 = (1000.0 / pole) ** 2 / (1 + (1000.0 / pole) ** 2)
    own = pole * math.sqrt(r2 / 2 / (1 - r2 / 2))
    assert 200 < pole < 600
    assert found == pytest.approx(pole, rel=0.02)
    assert own < 0.9 * pole


@pytest.mark.parametrize("code", [28, 34, 40, 46])
def test_lowcut_without_electrode_is_the_pole(tmp_path, code):
    """With rel = cel = 0 the -3 dB point is the pole: exactly as the same
    sweep of the stated response gives it, and within 1 % of the pole (the
    sweep's points are 12 % apart, and -3.00 dB lies 0.24 % above the
    pole's -3.01 dB)."""
    p = params(rel=0.0, cel=0.0)
    with compiled(tmp_path, [p]) as model_run:
        model_run.set_temp(27.0)
        pole = model_run.pole(0, code)
        reference = model_run.pole(0, model.REFERENCE_CODE)
        found = model_run.lowcut(0, code)
        freq, _ = measure.read_wrdata(tmp_path / "model_ac_0.txt")
    gain = measure.gain_db(high_pass(freq, pole, p))
    same_sweep = measure.lowcut_hz(freq, gain, reference_db(reference, p), model.LOWCUT_WINDOW)
    assert not isinstance(found, Bound)
    assert 0.05 < pole < 50
    assert found == pytest.approx(same_sweep, rel=1e-6)
    assert found == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("code", [38, 40, 42])
def test_lowcut_with_the_bench_electrode_moves_as_its_pole_and_zero(tmp_path, code):
    """100 MOhm || 1 nF in front of Cin puts a pole at 1/(2 pi rel (cel +
    cin)) just under the zero at 1/(2 pi rel cel), both near 1.6 Hz: the -3 dB
    point falls about 2 % below the bare channel's (the pair swapped would
    raise it 2 %). The model's -3 dB point
    is what the same sweep of the stated response gives, and the shift from
    the bare channel is the continuous response's to within the sweep's
    interpolation."""
    bare, bench = params(rel=0.0, cel=0.0), params()
    with compiled(tmp_path, [bare, bench]) as model_run:
        model_run.set_temp(27.0)
        poles = [model_run.pole(index, code) for index in (0, 1)]
        reference = model_run.pole(1, model.REFERENCE_CODE)
        found = [model_run.lowcut(index, code) for index in (0, 1)]
        freq, _ = measure.read_wrdata(tmp_path / "model_ac_1.txt")
    assert poles[0] == poles[1]
    pole = poles[1]
    gain = measure.gain_db(high_pass(freq, pole, bench))
    same_sweep = measure.lowcut_hz(freq, gain, reference_db(reference, bench),
                                   model.LOWCUT_WINDOW)
    assert found[1] == pytest.approx(same_sweep, rel=1e-6)

    shift = continuous_lowcut(pole, bench) / continuous_lowcut(pole, bare)
    assert 0.95 < shift < 0.99                  # the electrode lowers the -3 dB point
    assert found[1] / found[0] == pytest.approx(shift, abs=0.002)


# ----------------------------------------------------------------------------
# A model that cannot load fails
# ----------------------------------------------------------------------------

def test_missing_osdi_fails(tmp_path):
    with pytest.raises(SpiceError):
        with compiled(tmp_path, [params()], osdi=tmp_path / "absent" / "lowcut.osdi") as model_run:
            model_run.pole(0, 32)


def test_garbled_osdi_fails(tmp_path):
    garbled = tmp_path / "garbled.osdi"
    garbled.write_text("not a shared library\n")
    with pytest.raises(SpiceError):
        with compiled(tmp_path, [params()], osdi=garbled) as model_run:
            model_run.pole(0, 32)


def test_no_osdi_line_fails(tmp_path):
    corner = types.SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path)
    with pytest.raises(SpiceError):
        with model.CompiledModel(corner, [params()], "compiled",
                                 env=spiceinit(tmp_path, "")) as model_run:
            model_run.pole(0, 32)
