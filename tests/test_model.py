# ----------------------------------------------------------------------------
# test_model.py    low cut-off model law, card, saved parameters and fits
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from conftest import MODEL_PARAMS as BASE
from lenbandtrim import model, spice
from lenbandtrim.fit import FitError

# k/q, V/K, written out here so that the law is checked
# against its own expression, not against the module's constant
K_Q = 1.3806503e-23 / 1.602176462e-19   # P_K / P_Q of OpenVAF's constants.vams, as the model


def params(**changes):
    p = dict(BASE)
    p.update(changes)
    return p


def ekv_device(vg, temp_c, p):
    """One device's conductance, the EKV expression written out:
    g0 (T/TNOM)^xg ln^2(1 + exp((vcm - vg - VT(T)) / (2 n UT)))."""
    tk, tn = temp_c + 273.15, p["tnom"] + 273.15
    ut = K_Q * tk
    vt = p["vt0"] - p["kvt"] * (tk - tn)
    x = (p["vcm"] - vg - vt) / (2 * p["n"] * ut)
    return p["g0"] * (tk / tn) ** p["xg"] * math.log1p(math.exp(x)) ** 2


def junction(temp_c, p):
    """gj per um2: gj0 exp(Ea/k (1/TNOM - 1/T))."""
    tk, tn = temp_c + 273.15, p["tnom"] + 273.15
    return p["gj0"] * math.exp(p["ea"] / K_Q * (1 / tn - 1 / tk))


def ladder_by_hand(vg, temp_c, p):
    """Current into b per volt on a, from the node equations of
    a - 1 - mid1 - 2 - mid2 - 3 - mid3 - 4 - mid4 - 5 - b with b held at 0:
    mid1 to mid3 each shunted to a by gj aj_inner, mid4 to a by gj aj_well4
    and to vcm (ground) by gj aj_far4."""
    g = ekv_device(vg, temp_c, p)
    gj = junction(temp_c, p)
    to_a = [gj * p["aj_inner"]] * 3 + [gj * p["aj_well4"]]
    to_ground = [0.0, 0.0, 0.0, gj * p["aj_far4"]]
    matrix = np.zeros((4, 4))
    right = np.zeros(4)
    for k in range(4):
        matrix[k, k] = 2 * g + to_a[k] + to_ground[k]
        if k > 0:
            matrix[k, k - 1] = -g
        if k < 3:
            matrix[k, k + 1] = -g
        right[k] = to_a[k]
    right[0] += g                                 # device 1 from a at 1 V
    mid = np.linalg.solve(matrix, right)
    return g * mid[3]                             # device 5 into b


# ----------------------------------------------------------------------------
# transadmittance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vg, temp", [(0.30, 27.0), (0.47, 0.0), (0.47, 70.0), (0.65, 37.0)])
def test_without_junctions_five_equal_devices_in_series(vg, temp):
    p = params(gj0=0.0)
    assert model.transadmittance(vg, temp, p) == pytest.approx(ekv_device(vg, temp, p) / 5,
                                                               rel=1e-12)


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_weak_inversion_decade_per_n_ut_ln10(temp):
    """Deep in weak inversion g is g0 exp(2x): vg up by n UT ln 10 divides
    1/R by ten exactly, and down by the same multiplies it by ten."""
    p = params(gj0=0.0)
    step = p["n"] * K_Q * (temp + 273.15) * math.log(10)
    # x near -10 at 70 C, -13 at 0 C: ln(1 + e^x) is e^x to 1e-4
    vg = 1.1
    y = model.transadmittance(vg, temp, p)
    assert model.transadmittance(vg + step, temp, p) / y == pytest.approx(0.1, rel=1e-4)
    assert model.transadmittance(vg - step, temp, p) / y == pytest.approx(10.0, rel=1e-4)


def test_vector_gate_voltage():
    vg = np.array([0.3, 0.5, 0.7])
    y = model.transadmittance(vg, 27.0, BASE)
    assert y.shape == (3,)
    assert y == pytest.approx([ladder_by_hand(v, 27.0, BASE) for v in vg], rel=1e-9)
    assert np.all(np.diff(y) < 0)          # a higher gate, a larger R


def test_ladder_matches_node_equations_for_random_parameters():
    rng = np.random.default_rng(7)
    for _ in range(40):
        p = params(g0=10 ** rng.uniform(-10, -8), vt0=rng.uniform(0.5, 0.7),
                   n=rng.uniform(1.1, 1.5), gj0=10 ** rng.uniform(-16, -11),
                   ea=rng.uniform(0.6, 1.2), xg=rng.uniform(0, 8), kvt=rng.uniform(0, 1.5e-3),
                   aj_inner=rng.uniform(0.01, 0.3), aj_well4=rng.uniform(0.01, 0.3),
                   aj_far4=rng.uniform(0.01, 0.3))
        vg, temp = rng.uniform(0.1, 1.0), rng.uniform(0.0, 70.0)
        assert float(model.transadmittance(vg, temp, p)) == pytest.approx(
            ladder_by_hand(vg, temp, p), rel=1e-9), (p, vg, temp)


def test_mid4_shunt_to_vcm_alone_raises_r():
    """Only mid4 to vcm, gc: four devices (g/4) from a to mid4, then gc to
    ground and g to b, a T network: Y = (g/4) g / (g/4 + g + gc). It equals
    g/5 at gc = 0 and falls as gc grows."""
    vg, temp = 0.9, 70.0
    p = params(aj_inner=0.0, aj_well4=0.0, aj_far4=0.5)
    g = ekv_device(vg, temp, p)
    gc = junction(temp, p) * 0.5
    assert gc > g / 10                     # the shunt matters at this gate
    expected = (g / 4) * g / (g / 4 + g + gc)
    y = model.transadmittance(vg, temp, p)
    assert y == pytest.approx(expected, rel=1e-9)
    assert y < g / 5


def test_mid4_shunt_to_the_main_well_alone_lowers_r():
    """Only mid4 to a, ga: g/4 in parallel with ga from a to mid4, then g to
    b: Y = (g/4 + ga) g / (g/4 + ga + g)."""
    vg, temp = 0.9, 70.0
    p = params(aj_inner=0.0, aj_well4=0.5, aj_far4=0.0)
    g = ekv_device(vg, temp, p)
    ga = junction(temp, p) * 0.5
    expected = (g / 4 + ga) * g / (g / 4 + ga + g)
    y = model.transadmittance(vg, temp, p)
    assert y == pytest.approx(expected, rel=1e-9)
    assert y > g / 5


def test_inner_shunts_to_the_main_well_short_devices_one_to_three():
    """mid1 to mid3 tied hard to a leave devices 4 and 5: Y -> g/2."""
    vg, temp = 0.5, 27.0
    p = params(aj_inner=1e6, aj_well4=0.0, aj_far4=0.0)
    g = ekv_device(vg, temp, p)
    assert model.transadmittance(vg, temp, p) == pytest.approx(g / 2, rel=1e-6)


def test_junctions_lower_r_at_high_gate_voltage_only():
    """With every shunt of the cell, 1/R at a high gate (device off) is set by
    the junctions to the main well and lies far above g/5; at a low gate
    (device on) the junctions change nothing."""
    temp = 70.0
    high, low = 0.95, 0.2
    g_high, g_low = ekv_device(high, temp, BASE), ekv_device(low, temp, BASE)
    assert model.transadmittance(high, temp, BASE) > 2 * g_high / 5
    assert model.transadmittance(low, temp, BASE) == pytest.approx(g_low / 5, rel=1e-6)


# ----------------------------------------------------------------------------
# gate_voltage
# ----------------------------------------------------------------------------

def binary(unit, **changes):
    steps = {f"dv{bit}": unit * 2 ** bit for bit in range(6)}
    steps.update(changes)
    return params(**steps)


def test_binary_dac_is_linear():
    p = binary(7e-3)
    for code in range(64):
        assert model.gate_voltage(code, 27.0, p) == pytest.approx(
            p["vcoarse"] + p["voff"] + code * 7e-3, abs=1e-12)


@pytest.mark.parametrize("bit", range(6))
def test_each_bit_adds_its_own_step(bit):
    """Each bit's step set to an odd value of its own: code 2^bit and every
    code that turns the bit on add exactly that step."""
    p = binary(8e-3, **{f"dv{bit}": 8e-3 * 2 ** bit * 1.0137})
    zero = model.gate_voltage(0, 27.0, p)
    assert model.gate_voltage(1 << bit, 27.0, p) - zero == pytest.approx(p[f"dv{bit}"], rel=1e-9)
    for code in range(64):
        if not code >> bit & 1:
            step = model.gate_voltage(code | 1 << bit, 27.0, p) - model.gate_voltage(code, 27.0, p)
            assert step == pytest.approx(p[f"dv{bit}"], rel=1e-9)


@pytest.mark.parametrize("units, carry_units", [(31, 0.0), (32, 1.0), (33, 2.0)])
def test_dnl_at_the_carry_31_to_32(units, carry_units):
    """dV5 of 31 units: code 32 sits on code 31 (a DNL of -1 LSB); of 33
    units, two LSB above it."""
    unit = 8e-3
    p = binary(unit, dv5=units * unit)
    step = model.gate_voltage(32, 27.0, p) - model.gate_voltage(31, 27.0, p)
    assert step == pytest.approx(carry_units * unit, abs=1e-12)
    # the other carries stay one unit
    for code in (15, 47):
        assert model.gate_voltage(code + 1, 27.0, p) - model.gate_voltage(code, 27.0, p) \
            == pytest.approx(unit, rel=1e-9)


@pytest.mark.parametrize("temp, factor", [(47.0, 1.04), (7.0, 0.96), (27.0, 1.0)])
def test_tcdv_moves_the_steps_not_vcoarse(temp, factor):
    p = binary(8e-3, tcdv=2e-3)
    base = p["vcoarse"] + p["voff"]
    assert model.gate_voltage(0, temp, p) == pytest.approx(base, abs=1e-15)
    for code in (1, 32, 63):
        assert model.gate_voltage(code, temp, p) - base == pytest.approx(
            factor * code * 8e-3, rel=1e-12)


# ----------------------------------------------------------------------------
# The held mode's coarse voltage
# ----------------------------------------------------------------------------

HELD = {"held": 1, "irep": 4.0e-12, "vcoarse": 9.9}


def held(**changes):
    return params(**{**HELD, **changes})


@pytest.mark.parametrize("temp", [0.0, 27.0, 37.0, 70.0])
def test_held_replica_device_carries_its_ptat_current(temp):
    """At VG = VC a stack device sits at the replica's VSG, so its
    conductance, the EKV expression written out, is IREP T/TNOM over UT."""
    p = held()
    vc = model.coarse_voltage(temp, p)
    ut = K_Q * (temp + 273.15)
    ptat = p["irep"] * (temp + 273.15) / (p["tnom"] + 273.15)
    assert ekv_device(vc, temp, p) == pytest.approx(ptat / ut, rel=1e-9)


def test_held_mode_ignores_the_pin_and_follows_vcm():
    """The pin's value plays no part in the held mode; VC moves one for one
    with VCM, and lies 50 mV to 1 V below it for these parameters."""
    p = held()
    vc = model.coarse_voltage(27.0, p)
    assert model.coarse_voltage(27.0, held(vcoarse=0.0)) == vc
    moved = held(vcm=p["vcm"] + 0.1)
    assert model.coarse_voltage(27.0, moved) == pytest.approx(vc + 0.1, abs=1e-12)
    assert 0.05 < p["vcm"] - vc < 1.0
    assert model.coarse_voltage(27.0, params()) == BASE["vcoarse"]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_held_replica_current_moves_vc_by_n_ut_ln(factor):
    """In weak inversion a factor on IREP moves VC by -n UT ln(factor), in
    both directions."""
    low = held(irep=1e-18)
    moved = held(irep=1e-18 * factor)
    ut = K_Q * (27.0 + 273.15)
    shift = model.coarse_voltage(27.0, moved) - model.coarse_voltage(27.0, low)
    assert shift == pytest.approx(-BASE["n"] * ut * math.log(factor), rel=1e-3)


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
@pytest.mark.parametrize("vc", [0.15, 0.30])
@pytest.mark.parametrize("kvc", [0.0, -0.7e-3])
def test_held_replica_current_inverts_coarse_voltage(temp, vc, kvc):
    p = held(kvc=kvc)
    current = model.replica_current(vc, temp, p)
    assert model.coarse_voltage(temp, held(irep=current, kvc=kvc)) == pytest.approx(vc, abs=1e-9)


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_held_kvc_adds_its_drift_only(temp):
    """KVC moves the held mode's VC by KVC (T - TNOM) and nothing else; the
    specification's mode does not read it."""
    base = model.coarse_voltage(temp, held())
    assert model.coarse_voltage(temp, held(kvc=-0.7e-3)) == pytest.approx(
        base - 0.7e-3 * (temp - 27.0), abs=1e-12)
    assert model.coarse_voltage(temp, params(kvc=-0.7e-3)) == BASE["vcoarse"]


def test_held_steps_on_the_replica():
    """VG of a code in the held mode is VC + VOFF + its steps, which drift
    as the PTAT unit current, T/TNOM, times 1 + TCDV dT."""
    p = binary(8e-3, **HELD)
    ptat = (37.0 + 273.15) / (27.0 + 273.15)
    for code in (0, 1, 32, 63):
        assert model.gate_voltage(code, 37.0, p) == pytest.approx(
            model.coarse_voltage(37.0, p) + p["voff"]
            + code * 8e-3 * ptat * (1 + p["tcdv"] * 10.0), abs=1e-12)


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_step_drift_of_each_mode(temp):
    """The specification's mode: 1 + TCDV dT. The held mode: T/TNOM times
    that, so with TCDV = 0 the steps are PTAT, and a held code's step at
    70 C is 343.15/300.15 of its step at 27 C."""
    dt = temp - 27.0
    ptat = (temp + 273.15) / 300.15
    assert model.step_drift(temp, params(tcdv=1e-3)) == pytest.approx(1 + 1e-3 * dt, rel=1e-12)
    assert model.step_drift(temp, held(tcdv=1e-3)) == pytest.approx(
        ptat * (1 + 1e-3 * dt), rel=1e-12)
    p = binary(8e-3, **HELD, tcdv=0.0)
    step = model.gate_voltage(1, temp, p) - model.gate_voltage(0, temp, p)
    assert step == pytest.approx(8e-3 * ptat, rel=1e-9)


# ----------------------------------------------------------------------------
# effective_capacitance and lowcut_hz
# ----------------------------------------------------------------------------

def test_effective_capacitance():
    p = params(cf=200e-15, cin=20e-12, cpar=1e-12, a=2000.0, cint=5e-15)
    assert model.effective_capacitance(p) == pytest.approx(205e-15 + 21e-12 / 2001, rel=1e-12)


def test_lowcut_hz_is_one_over_two_pi_r_ceff():
    for code, temp in ((0, 27.0), (32, 0.0), (63, 70.0)):
        vg = model.gate_voltage(code, temp, BASE)
        expected = ladder_by_hand(vg, temp, BASE) / (2 * math.pi * model.effective_capacitance(BASE))
        assert model.lowcut_hz(code, temp, BASE) == pytest.approx(expected, rel=1e-9)


def test_lowcut_falls_with_code_and_rises_with_temperature():
    codes = [model.lowcut_hz(code, 27.0, BASE) for code in range(64)]
    assert all(b < a for a, b in zip(codes, codes[1:]))
    assert model.lowcut_hz(32, 70.0, BASE) > model.lowcut_hz(32, 27.0, BASE) \
        > model.lowcut_hz(32, 0.0, BASE)


# ----------------------------------------------------------------------------
# model_card, save, load
# ----------------------------------------------------------------------------

def parse_card(text):
    lines = text.strip().splitlines()
    head = lines[0].split()
    values = {}
    for line in lines[1:]:
        assert line.startswith("+ ")
        key, value = line[2:].split("=")
        values[key] = float(value)
    return head, values


def test_model_card_holds_every_parameter():
    head, values = parse_card(model.model_card(BASE, "lowcut_7"))
    assert head == [".model", "lowcut_7", "lowcut"]
    assert list(values) == list(model.PARAMETERS)
    for key in model.PARAMETERS:
        assert values[key] == pytest.approx(BASE[key], rel=1e-9, abs=1e-300)


def test_model_card_with_a_missing_parameter_fails():
    p = dict(BASE)
    del p["gj0"]
    with pytest.raises(KeyError):
        model.model_card(p)


def test_save_and_load_round_trip(tmp_path):
    blocks = {"preamp": {"unit": 0.2e-12, "a": 2930.0}, "dac": {"27.0": [1, 2]}}
    stack = {27.0: [(0.4, 1e-12, 1e-15), (0.5, 1e-13, 2e-15)], 70.0: [(0.4, 3e-12, 1e-15)]}
    model.save(tmp_path, BASE, blocks, stack)

    loaded, loaded_blocks = model.load(tmp_path / "model_params.json")
    assert loaded == BASE
    assert loaded_blocks == blocks
    head, values = parse_card((tmp_path / "model.spice").read_text().split("\n", 2)[2])
    assert head == [".model", "lowcut_fit", "lowcut"]
    assert values == pytest.approx(BASE, rel=1e-9)
    rows = [line.split() for line in (tmp_path / "model_stack.txt").read_text().splitlines()
            if not line.startswith("#")]
    expected = [[27, 0.4, 1e-12, 1e-15], [27, 0.5, 1e-13, 2e-15], [70, 0.4, 3e-12, 1e-15]]
    assert len(rows) == len(expected)
    for row, values in zip(rows, expected):
        assert [float(word) for word in row] == pytest.approx(values, rel=1e-6)


def test_save_without_stack_writes_no_stack_file(tmp_path):
    model.save(tmp_path, BASE, {})
    assert not (tmp_path / "model_stack.txt").exists()
    assert model.load(tmp_path / "model_params.json")[0] == BASE


@pytest.mark.parametrize("missing", ["cpar", "tnom", "dv5"])
def test_load_with_a_missing_parameter_fails(tmp_path, missing):
    model.save(tmp_path, BASE, {})
    path = tmp_path / "model_params.json"
    data = json.loads(path.read_text())
    del data["parameters"][missing]
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match=f"parameters missing: {missing}"):
        model.load(path)


def test_load_of_a_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"parameters": {"vcoarse": 0.15,')
    with pytest.raises(ValueError):
        model.load(path)
    with pytest.raises(OSError):
        model.load(tmp_path / "absent.json")


# ----------------------------------------------------------------------------
# fit_dac, fit_stack, cint_at
# ----------------------------------------------------------------------------

def dac_runs(temps, tcdv, tnom=27.0):
    steps = [8.01e-3, 16.03e-3, 32.2e-3, 63.9e-3, 128.4e-3, 255.7e-3]
    return {temp: {"voff": 0.4e-3 + 1e-5 * (temp - tnom),
                   "dv": [step * (1 + tcdv * (temp - tnom)) for step in steps]}
            for temp in temps}, steps


@pytest.mark.parametrize("temps", [(0.0, 27.0, 35.0, 70.0), (70.0, 35.0, 27.0, 0.0)])
@pytest.mark.parametrize("tcdv", [1.9e-3, -0.7e-3])
def test_fit_dac_known_steps_and_drift(temps, tcdv):
    dac, steps = dac_runs(temps, tcdv)
    fitted = model.fit_dac(dac, 27.0)
    assert fitted["tcdv"] == pytest.approx(tcdv, rel=1e-9)
    assert fitted["voff"] == pytest.approx(0.4e-3, rel=1e-12)
    assert [fitted[f"dv{bit}"] for bit in range(6)] == pytest.approx(steps, rel=1e-12)


@pytest.mark.parametrize("tcdv", [0.0, 0.4e-3, -0.3e-3])
def test_fit_dac_held_mode_takes_ptat_out(tcdv):
    """Held-mode runs whose span is PTAT times 1 + tcdv dT: the fit gives
    tcdv, the drift left after T/TNOM, and the steps at TNOM; the
    specification's fit of the same runs gives the whole drift, near
    1/300 per K more."""
    temps = (0.0, 27.0, 35.0, 70.0)
    dac, steps = dac_runs(temps, 0.0)
    for temp in temps:
        factor = (temp + 273.15) / 300.15 * (1 + tcdv * (temp - 27.0))
        dac[temp]["dv"] = [step * factor for step in steps]
    fitted = model.fit_dac(dac, 27.0, held=True)
    assert fitted["tcdv"] == pytest.approx(tcdv, abs=1e-9)
    assert [fitted[f"dv{bit}"] for bit in range(6)] == pytest.approx(steps, rel=1e-12)
    whole = model.fit_dac(dac, 27.0)["tcdv"]
    assert whole == pytest.approx(tcdv + 1 / 300.15, abs=0.1e-3)
    # the fitted held law gives back every run's span
    p = params(**HELD, **fitted)
    for temp in temps:
        assert sum(dac[temp]["dv"]) == pytest.approx(
            model.step_drift(temp, p) * sum(steps), rel=1e-9)


def test_fit_dac_at_one_temperature_has_no_drift():
    dac, _ = dac_runs((27.0,), 1.9e-3)
    assert model.fit_dac(dac, 27.0)["tcdv"] == 0.0


def stack_runs(p, temps):
    return {temp: [(float(vg), float(model.transadmittance(vg, temp, p)), 1e-15)
                   for vg in model.VG_GRID] for temp in temps}


@pytest.mark.parametrize("temps", [(0.0, 27.0, 35.0, 70.0), (70.0, 0.0, 35.0, 27.0)])
def test_fit_stack_recovers_the_law(temps):
    stack = stack_runs(BASE, temps)
    fitted, worst = model.fit_stack(stack, BASE["vcm"], 27.0, BASE["cf"])
    for key in ("g0", "vt0", "n", "gj0", "xg", "kvt", "ea"):
        assert fitted[key] == pytest.approx(BASE[key], rel=1e-6), key
    for key in ("vcm", "tnom", "aj_inner", "aj_well4", "aj_far4"):
        assert fitted[key] == BASE[key]
    assert set(worst) == set(temps)
    assert max(worst.values()) < 1e-6


def test_fit_stack_fails_without_points_in_the_span():
    """1/R far below the span of 0.01 Hz to 500 Hz at Cf everywhere."""
    stack = stack_runs(params(g0=1e-20, gj0=1e-30), (27.0,))
    with pytest.raises(FitError, match="points of 1/R"):
        model.fit_stack(stack, BASE["vcm"], 27.0, BASE["cf"])


def test_cint_at_nearest_grid_point():
    stack = {27.0: [(0.40, 1e-12, 1e-15), (0.45, 1e-13, 2e-15), (0.50, 1e-14, 3e-15)],
             70.0: [(0.45, 1e-12, 9e-15)]}
    assert model.cint_at(stack, 27.0, 0.46) == 2e-15
    assert model.cint_at(stack, 27.0, 0.48) == 3e-15
    assert model.cint_at(stack, 27.0, 0.10) == 1e-15
    assert model.cint_at(stack, 70.0, 0.40) == 9e-15


# ----------------------------------------------------------------------------
# solve_preamp
# ----------------------------------------------------------------------------

def preamp_runs(cin, cout, cf, g, cpar, gpar, gain, inp):
    """Node voltages of the two preamp block runs at A_HZ and CAP_HZ, from
    known admittances: KCL at inn with the loop broken by vprobe
    (pre_fb = pre_out + probe) and pre_out = gain (inp - inn)."""
    runs = {}
    for hz in (model.A_HZ, model.CAP_HZ):
        jw = 2j * math.pi * hz
        y_f, y_in, y_out, y_par = g + jw * cf, jw * cin, jw * cout, gpar + jw * cpar
        for name, probe, source in (("fb", 1.0, 0.0), ("in", 0.0, 0.7 - 0.2j)):
            # inn (y_f + y_in + y_out + y_par) = y_f fb + y_in in + y_out out,
            # out = gain (inp - inn), fb = out + probe
            v_inp = inp * source + 1e-4 * probe
            top = y_f * (gain * v_inp + probe) + y_in * source + y_out * gain * v_inp
            inn = top / (y_f + y_in + y_out + y_par + (y_f + y_out) * gain)
            out = gain * (v_inp - inn)
            runs[name, hz] = {"xpre.inn": inn, "xpre.inp": v_inp, "pre_out": out,
                              "pre_fb": out + probe, "in": source}
    return runs


@pytest.mark.parametrize("cpar, gain", [
    (0.7e-12, 2930.0),
    (2.5e-12, 800.0 * np.exp(-1j * math.radians(4.0))),
])
def test_solve_preamp_recovers_known_admittances(cpar, gain):
    cin, cout, cf, g, gpar = 21.1e-12, 3e-15, 222e-15, 3.1e-13, 2e-14
    runs = preamp_runs(cin, cout, cf, g, cpar, gpar, gain, inp=0.01)
    found = model.solve_preamp(runs, {"cin": cin, "cf_out": cout})

    assert found["cpar"] == pytest.approx(cpar, rel=1e-9)
    assert found["gpar"] == pytest.approx(gpar, rel=1e-6)
    assert found["cf_circuit"] == pytest.approx(cf, rel=1e-9)
    assert found["gf"] == pytest.approx(g, rel=1e-6)
    assert found["a"] == pytest.approx(abs(gain), rel=1e-9)
    assert found["a_phase_deg"] == pytest.approx(math.degrees(np.angle(gain)), abs=1e-9)


def test_solve_preamp_needs_both_capacitances():
    runs = preamp_runs(21.1e-12, 3e-15, 222e-15, 3.1e-13, 0.7e-12, 0.0, 2930.0, inp=0.01)
    with pytest.raises(KeyError):
        model.solve_preamp(runs, {"cin": 21.1e-12})


# ----------------------------------------------------------------------------
# The trim_dac block run and the parameters of each mode
# ----------------------------------------------------------------------------

GDRIVE_FILE = {False: "gdrive_spec.spice", True: "gdrive_held.spice"}


def corner_of(tmp_path, held, temp=27.0):
    from conftest import ROOT
    header = tmp_path / "header.spice"
    header.write_text(f'* header\n.include "{ROOT / "benches" / GDRIVE_FILE[held]}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* netlist\n")
    return spice.Corner(name="tt", vdd=1.8, temp=temp, header=header, netlist=netlist,
                        folder=tmp_path, held=held)


STEP = 8.0e-3


def node_at(temp):
    """The VCOARSE node of the stand-in DAC: 0.2 V at 27 C, falling 1 mV/K."""
    return 0.2 - 1e-3 * (temp - 27.0)


class DacStandIn:
    """A Simulator of the trim_dac block: vg is 1.003 times the VCOARSE
    node plus 0.5 mV plus code x STEP x T/300.15 K, as a held DAC on gate_ref
    would give; v(VCOARSE) is node_at(T)."""

    def __init__(self, corner, deck, name, env=None):
        self.temp, self.code, self.ran = None, None, []
        assert name == "model_dac" and "trim_dac" in deck

    def set_temp(self, temp):
        self.temp = temp

    def set_code(self, code):
        self.code = code

    def run(self, commands):
        self.ran.append((self.temp, self.code, commands))

    def value(self, expression):
        assert self.ran[-1][:2] == (self.temp, self.code), "value read before its op"
        ptat = (self.temp + 273.15) / 300.15
        if expression == "v(VCOARSE)":
            return node_at(self.temp)
        assert expression == "v(vg)"
        return 1.003 * node_at(self.temp) + 0.5e-3 + self.code * STEP * ptat

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


@pytest.mark.parametrize("held", [False, True])
def test_run_dac_records_the_node_and_the_offset_of_each_mode(monkeypatch, tmp_path, held):
    """At every temperature the node is recorded. VOFF is vg at code 0 less
    the node in the held mode, less the VCOARSE source's 0.150 V in the
    specification's mode."""
    monkeypatch.setattr(model, "Simulator", DacStandIn)
    temps = (0.0, 27.0, 70.0)
    dac = model.run_dac(corner_of(tmp_path, held), temps)
    assert sorted(dac) == list(temps)
    for temp in temps:
        node = node_at(temp)
        coarse = node if held else 0.150
        assert dac[temp]["vcoarse"] == pytest.approx(node, abs=1e-15)
        assert dac[temp]["voff"] == pytest.approx(1.003 * node + 0.5e-3 - coarse, abs=1e-12)
        ptat = (temp + 273.15) / 300.15
        assert dac[temp]["dv"] == pytest.approx([STEP * ptat * 2 ** bit for bit in range(6)],
                                                rel=1e-9)


def preamp_stand_in(corner):
    caps = {"cin": BASE["cin"], "cf_fb": BASE["cf"] - 1e-15, "cf_out": 1e-15,
            "cpar": BASE["cpar"], "a": BASE["a"]}
    return caps, BASE["vcm"], 0.45, {"pre_out": 0.0}


@pytest.mark.parametrize("held", [False, True])
def test_block_parameters_of_each_mode(monkeypatch, tmp_path, held):
    """Block runs on stand-ins: the law of BASE for the stack, the DAC of
    DacStandIn. The specification's mode: HELD 0, the VCOARSE source's
    value, no replica, and the whole drift in TCDV. The held mode: HELD 1,
    the node at TNOM, the replica current at which the law puts VC on that
    node, and TCDV near 0, since the steps are PTAT; the block figures set
    the node beside the model's VC at every temperature."""
    monkeypatch.setattr(model, "Simulator", DacStandIn)
    monkeypatch.setattr(model, "run_preamp", preamp_stand_in)
    monkeypatch.setattr(model, "run_stack",
                        lambda corner, vcm, temps: stack_runs(BASE, temps))
    p, blocks, _ = model.block_parameters(corner_of(tmp_path, held))
    assert set(p) == set(model.PARAMETERS)
    assert p["dv0"] == pytest.approx(STEP, rel=1e-9)
    assert p["held"] == int(held) and blocks["held"] == int(held)
    if not held:
        assert p["vcoarse"] == 0.150 and p["irep"] == 0.0 and p["kvc"] == 0.0
        assert p["tcdv"] == pytest.approx(1 / 300.15, rel=1e-9)
        return
    assert p["vcoarse"] == pytest.approx(node_at(27.0), abs=1e-15)
    assert model.coarse_voltage(27.0, p) == pytest.approx(node_at(27.0), abs=1e-9)
    assert p["irep"] == pytest.approx(model.replica_current(node_at(27.0), 27.0, p), rel=1e-12)
    assert 0 < p["irep"] < 1e-9
    assert p["tcdv"] == pytest.approx(0.0, abs=1e-12)
    assert p["voff"] == pytest.approx(0.003 * node_at(27.0) + 0.5e-3, abs=1e-12)
    # KVC: the least-squares slope through TNOM of the node less the bare law
    bare = {**p, "kvc": 0.0}
    x = np.array([temp - 27.0 for temp in model.FIT_TEMPS])
    y = np.array([node_at(temp) - model.coarse_voltage(temp, bare) for temp in model.FIT_TEMPS])
    assert p["kvc"] == pytest.approx(float(x @ y / (x @ x)), rel=1e-9)
    assert p["kvc"] != 0.0
    for temp in model.FIT_TEMPS:
        check = blocks["coarse_check"][str(temp)]
        assert check["node"] == pytest.approx(node_at(temp), abs=1e-15)
        assert check["model"] == pytest.approx(model.coarse_voltage(temp, p), abs=1e-15)
        # the residual slope brings the model nearer the node than the bare law
        assert abs(check["model"] - node_at(temp)) <= abs(
            model.coarse_voltage(temp, bare) - node_at(temp)) + 1e-12
    # the model's VG at TNOM is the stand-in DAC's at every code
    for code in (0, 1, 32, 63):
        assert model.gate_voltage(code, 27.0, p) == pytest.approx(
            1.003 * node_at(27.0) + 0.5e-3 + code * STEP, abs=1e-9)


@pytest.mark.parametrize("above_mv", [0.0, 50.0])
def test_held_block_parameters_with_the_node_on_vcm_fail(monkeypatch, tmp_path, above_mv):
    """A VCOARSE node at VCM or above, which no replica current reaches
    (gate_ref not driving it), is an error, not a parameter."""
    monkeypatch.setattr(model, "Simulator", DacStandIn)
    monkeypatch.setattr(model, "run_preamp", preamp_stand_in)
    monkeypatch.setattr(model, "run_stack",
                        lambda corner, vcm, temps: stack_runs(BASE, temps))
    monkeypatch.setitem(globals(), "node_at", lambda temp: BASE["vcm"] + 1e-3 * above_mv)
    with pytest.raises(FitError, match="not below VCM"):
        model.block_parameters(corner_of(tmp_path, True))


# ----------------------------------------------------------------------------
# spice_number (lenbandtrim/spice.py), which reads the netlist's capacitors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [
    ("1.5f", 1.5e-15), ("2p", 2e-12), ("0.1P", 1e-13), ("3n", 3e-9), ("4u", 4e-6),
    ("5m", 5e-3), ("2.6377e-13", 2.6377e-13), ("7", 7.0),
])
def test_number(word, value):
    assert spice.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["abc", "1.5x", "f", "1.5fF"])
def test_garbled_number_fails(word):
    with pytest.raises(ValueError):
        spice.spice_number(word)
