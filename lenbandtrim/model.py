# ----------------------------------------------------------------------------
# model.py    parameters of the low cut-off model from block simulations
# ----------------------------------------------------------------------------
"""The Verilog-A model models/lowcut.va gives the low cut-off as

    f    = 1 / (2 pi R(VG, T) Ceff)
    VG   = VC(T) + VOFF + D(T) sum_k b_k dV_k
    VC   = VCOARSE                            specification's mode (HELD = 0)
    VC   = VCM - VSG_rep(IREP T/TNOM)         held mode (HELD = 1)
           + KVC (T - TNOM)
    D    = 1 + TCDV (T - TNOM)                specification's mode
    D    = T/TNOM (1 + TCDV (T - TNOM))       held mode
    R    = transresistance of five EKV devices in series, with the junction
           conductances of the inner diffusions as shunts
    Ceff = Cf + (Cin + Cpar) / (1 + A) + Cint

In the held mode the coarse voltage is the gate of a diode-connected
replica of the stack device on VCM, carrying a PTAT current: VSG_rep is the
stack's own law solved for a device current IREP T/TNOM in weak inversion
(I = UT g). gate_ref's PTAT offset below the replica is n UT ln k, a
factor k on that current, so IREP holds it too. KVC is the drift of the
VCOARSE node that the replica's law leaves, a least-squares slope through
TNOM over the trim_dac block's temperatures. The DAC's unit current is
then gate_ref's PTAT I_P, so the steps are PTAT, and TCDV is what is left
of their drift after T/TNOM (the resistor's part and gate_ref's own). In the
specification's mode the unit current is (VDD - VSG)/Rref, and TCDV is the
whole drift.

This module runs the three block simulations that give its parameters at a
corner (trim_dac, pseudo_resistor, preamp), fits the stack's law, and writes
the .model card. transadmittance() is the same law in Python, for the fit;
tests compare it with the compiled model."""

import json
import math

import numpy as np

from lenbandtrim.fit import FitError, least_squares
from lenbandtrim import measure
from lenbandtrim.spice import (BITS, CHANNEL, ELECTRODE, STACK, Simulator, SpiceError,
                               digital_pins, electrode, read_conditions, spice_number)

# k/q in V/K, from the constants that OpenVAF gives the compiled model
# (P_K / P_Q of its constants.vams), so that the Python law and the model agree
BOLTZMANN_EV = 1.3806503e-23 / 1.602176462e-19
KELVIN = 273.15

# Temperatures of the block runs besides the corner's own: the ends and the
# middle of the specification's 0 C to 70 C.
FIT_TEMPS = (0.0, 35.0, 70.0)

# The stack's diffusions (cells/pseudo_resistor.spice), um2: each of mid1 to
# mid3 is two shared half diffusions in the main well; mid4 is one contacted
# diffusion in the main well and one in the far-end well.
AJ_INNER = 2 * 0.0441
AJ_WELL4 = 0.1218
AJ_FAR4 = 0.1218

# The trim window's ends set the span of R that the fit must follow, with a
# margin: 0.01 Hz to 500 Hz at the corner's Cf.
FIT_HZ = (0.01, 500.0)
VG_GRID = np.arange(0.10, 1.0001, 0.01)

# Frequencies of the preamp block run: A at 1 Hz, the capacitances at 10 Hz,
# where Cf's admittance is six times the stack's at 1.6 Hz and the OTA still
# has its low-frequency gain.
A_HZ = 1.0
CAP_HZ = 10.0
BLOCK_CODE = 32

# The model's low cut-off is read as the trim reads the transistors': the
# -3 dB point against the gain at 1 kHz at the trim's reference code (47),
# inside the trim window.
REFERENCE_HZ = 1000.0
REFERENCE_CODE = 47      # trim.REFERENCE_CODE
LOWCUT_WINDOW = (0.01, 200.0)
LOWCUT_SWEEP = "ac dec 20 0.005 2k"
WIDE_WINDOW = (1e-4, 1000.0)
WIDE_SWEEP = "ac dec 20 5e-5 2k"

PARAMETERS = ("held", "vcoarse", "irep", "kvc", "voff", "dv0", "dv1", "dv2", "dv3", "dv4", "dv5", "tcdv",
              "vcm", "g0", "xg", "vt0", "kvt", "n", "gj0", "ea",
              "aj_inner", "aj_well4", "aj_far4",
              "cf", "cin", "cpar", "a", "cint", "rel", "cel", "tnom")


# ----------------------------------------------------------------------------
# The law, as in models/lowcut.va
# ----------------------------------------------------------------------------

def step_drift(temp_c, p):
    """D(T), the steps against their value at TNOM: 1 + TCDV dT in the
    specification's mode; in the held mode, where the unit current is
    gate_ref's PTAT I_P, T/TNOM (1 + TCDV dT)."""
    drift = 1 + p["tcdv"] * (temp_c - p["tnom"])
    if p["held"]:
        drift *= (temp_c + KELVIN) / (p["tnom"] + KELVIN)
    return drift


def gate_voltage(code, temp_c, p):
    """VG of a code: VC + VOFF + D(T) sum_k b_k dV_k."""
    drift = step_drift(temp_c, p)
    steps = sum(p[f"dv{bit}"] for bit in range(BITS) if code >> bit & 1)
    return coarse_voltage(temp_c, p) + p["voff"] + drift * steps


def _device(temp_c, p):
    """UT, g0 and VT of one stack device at a temperature."""
    tk, tn = temp_c + KELVIN, p["tnom"] + KELVIN
    return (BOLTZMANN_EV * tk, p["g0"] * (tk / tn) ** p["xg"],
            p["vt0"] - p["kvt"] * (tk - tn))


def replica_vsg(current, temp_c, p):
    """VSG of one stack device carrying current in weak inversion, I = UT g,
    from the law g = g0 ln^2(1 + exp((VSG - VT)/(2 n UT)))."""
    ut, g0, vt = _device(temp_c, p)
    root = math.sqrt(current / (ut * g0))
    return vt + 2 * p["n"] * ut * math.log(math.expm1(root))


def coarse_voltage(temp_c, p):
    """VC: the VCOARSE pin's source in the specification's mode; in the held
    mode VCM less the replica's VSG at the PTAT current IREP T/TNOM, plus
    the residual drift KVC (T - TNOM)."""
    if not p["held"]:
        return p["vcoarse"]
    ratio = (temp_c + KELVIN) / (p["tnom"] + KELVIN)
    return (p["vcm"] - replica_vsg(p["irep"] * ratio, temp_c, p)
            + p["kvc"] * (temp_c - p["tnom"]))


def replica_current(vc, temp_c, p):
    """IREP: the replica current at TNOM for which the held mode's VC at
    temp_c is vc, the inverse of coarse_voltage."""
    ut, g0, vt = _device(temp_c, p)
    vc = vc - p.get("kvc", 0.0) * (temp_c - p["tnom"])
    x = (p["vcm"] - vc - vt) / (2 * p["n"] * ut)
    ratio = (temp_c + KELVIN) / (p["tnom"] + KELVIN)
    return ut * g0 * float(np.logaddexp(0.0, x)) ** 2 / ratio


def transadmittance(vg, temp_c, p):
    """1/R of the stack: the five-device ladder with its junction shunts."""
    tk, tn = temp_c + KELVIN, p["tnom"] + KELVIN
    ut, g0, vt = _device(temp_c, p)
    vg = np.asarray(vg, dtype=float)
    x = (p["vcm"] - vg - vt) / (2 * p["n"] * ut)
    g1 = g0 * np.logaddexp(0.0, x) ** 2
    gj = p["gj0"] * math.exp(p["ea"] / BOLTZMANN_EV * (1 / tn - 1 / tk))
    ga_in, ga4, gc4 = gj * p["aj_inner"], gj * p["aj_well4"], gj * p["aj_far4"]

    # walk up from b, node voltage al*Ib + be*Va, current toward b ga*Ib + de*Va
    al, be, ga, de = 0.0 * g1, 0.0 * g1, 1.0 + 0.0 * g1, 0.0 * g1
    shunts = ((ga4, gc4), (ga_in, 0.0), (ga_in, 0.0), (ga_in, 0.0))
    for to_a, to_ground in shunts:
        al, be = al + ga / g1, be + de / g1
        ga, de = ga + (to_a + to_ground) * al, de + (to_a + to_ground) * be - to_a
    al, be = al + ga / g1, be + de / g1
    return (1 - be) / al


def effective_capacitance(p):
    """Ceff = Cf + (Cin + Cpar)/(1 + A) + Cint."""
    return p["cf"] + (p["cin"] + p["cpar"]) / (1 + p["a"]) + p["cint"]


def lowcut_hz(code, temp_c, p):
    """f = 1/(2 pi R Ceff) at a code and temperature."""
    y = transadmittance(gate_voltage(code, temp_c, p), temp_c, p)
    return float(y / (2 * math.pi * effective_capacitance(p)))


def model_card(p, name="lowcut_fit"):
    """The .model card of the compiled model."""
    fields = "\n".join(f"+ {key}={p[key]:.9g}" for key in PARAMETERS)
    return f".model {name} lowcut\n{fields}\n"


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def _supplies(corner, conditions):
    """Supply, bias and pins; the VCOARSE source in the specification's
    mode only, since in the held mode gate_ref drives that node."""
    coarse = ("" if corner.held else
              f"vco vco_src 0 {conditions['vcoarse']:.6g}\nrco vco_src VCOARSE 100\n")
    return f"""vdd VDD 0 {corner.vdd}
iib 0 IBIAS {conditions['ibias']:.6g}
rib IBIAS 0 100meg
{coarse}{digital_pins(corner)}"""


# the held gate drive beside the DAC, as in cells/channel.spice; off, with
# its outputs high-impedance, in the specification's mode
GATE_REF = "xgref GDRIVE vcm VCOARSE dac_ref VDD 0 gate_ref"
DAC = "xdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg dac_ref VDD 0 trim_dac"


def dac_deck(corner):
    """bias, vcm, gate_ref and trim_dac from the sign-off netlist, loaded as
    in the channel (trim_dac_block.sp)."""
    conditions = read_conditions()
    return f"""* lenbandtrim model: trim_dac block, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
{_supplies(corner, conditions)}
vpre  VDD ib_pre  0
vamp2 VDD ib_amp2 0
xbias IBIAS ib_pre ib_amp2 VDD 0 bias
xvcm  vcm VDD 0 vcm
{GATE_REF}
{DAC}
.end
"""


def stack_deck(corner, vcm):
    """One pseudo-resistor stack as in the preamp: main well on the driven
    end a, far-end well on vcm, both ends at vcm. The preamp's extraction is
    flat, so the stack comes from its schematic, whose devices the layout
    matches (LVS)."""
    return f"""* lenbandtrim model: pseudo_resistor block, corner {corner.name}
.include {corner.header}
.include {STACK}
va   a   0 dc {vcm:.9g} ac 1
vb   b   0 dc {vcm:.9g}
vfar far 0 dc {vcm:.9g}
vgate vg 0 dc 0.5
xpr a b vg a far pseudo_resistor
.end
"""


# the n-well diodes of the drawn preamp's four pseudo-resistor wells; the
# channel may hold others (gate_ref's replica wells on vcm), copied alike
PREAMP_WELLS = ("dwell_in", "dwell_ref", "dwell_far1", "dwell_far2")


def _well_diodes(driven):
    """The channel's n-well diodes, with the signal stack's well on the
    driven node of the block."""
    lines, names = [], set()
    for line in CHANNEL.read_text().splitlines():
        if line.lower().startswith("dwell"):
            words = line.split()
            names.add(words[0].lower())
            words[1] = "0"
            words[2] = driven if words[2] == "pre_out" else words[2]
            lines.append(" ".join(words))
    missing = [name for name in PREAMP_WELLS if name not in names]
    if missing:
        raise SpiceError(f"{CHANNEL}: no well diode {', '.join(missing)} of the preamp's stacks")
    return "\n".join(lines)


def preamp_deck(corner):
    """The preamp from the sign-off netlist with its real neighbours (bias,
    vcm, gate_ref, trim_dac at code 32, amp2 as its load), the loop broken between
    the OTA output and the feedback network by vprobe, as in preamp_loop.sp."""
    conditions = read_conditions()
    return f"""* lenbandtrim model: preamp block, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
{_supplies(corner, conditions)}
vin  el_in  0 dc 0 ac 0
{electrode("in", "IN")}
vref el_ref 0 dc 0
{electrode("ref", "REF")}
cout OUT 0 2.5p
xbias IBIAS ib_pre ib_amp2 VDD 0 bias
xvcm  vcm VDD 0 vcm
{GATE_REF}
{DAC}
xpre  IN REF vg vcm pre_out pre_fb ib_pre VDD 0 preamp
{_well_diodes("pre_fb")}
xamp2 pre_out OUT OUT BAND vcm ib_amp2 VDD 0 amp2
vprobe pre_fb pre_out dc 0 ac 0
.end
"""


def _complex(sim, expression):
    return complex(sim.value(f"real({expression})"), sim.value(f"imag({expression})"))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def run_dac(corner, temps):
    """vg at code 0 and at each bit alone, and the VCOARSE node at code 0,
    per temperature. VOFF is vg at code 0 less the coarse voltage: the
    VCOARSE source in the specification's mode, the node that gate_ref
    drives in the held mode, where no source is."""
    conditions = read_conditions()
    codes = [0] + [1 << bit for bit in range(BITS)]
    found = {}
    with Simulator(corner, dac_deck(corner), "model_dac") as sim:
        for temp in temps:
            sim.set_temp(temp)
            levels = {}
            for code in codes:
                sim.set_code(code)
                sim.run("op")
                levels[code] = sim.value("v(vg)")
                if code == 0:
                    node = sim.value("v(VCOARSE)")
            coarse = node if corner.held else conditions["vcoarse"]
            found[temp] = {"vcoarse": node, "voff": levels[0] - coarse,
                           "dv": [levels[1 << bit] - levels[0] for bit in range(BITS)]}
    return found


def run_stack(corner, vcm, temps, grid=VG_GRID):
    """Y21 of the stack (real: 1/R; imaginary over omega: Cint) against vg,
    per temperature, at 1 Hz."""
    found = {}
    with Simulator(corner, stack_deck(corner, vcm), "model_stack") as sim:
        for temp in temps:
            sim.set_temp(temp)
            points = []
            for vg in grid:
                sim.run(f"alter vgate dc = {vg:.6f}\nac lin 1 1 1")
                y = _complex(sim, "i(vb)")
                points.append((float(vg), y.real, y.imag / (2 * math.pi)))
            found[temp] = points
    return found


MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_UNIT = {"w": 9.85, "l": 9.85}


def _subcircuits(text):
    """{name: (ports, element lines)} of a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def netlist_capacitors(text, cell="preamp"):
    """The capacitors of a cell, its subcircuits flattened: the MIM units on
    the OTA's inverting input (inn) and every plain capacitor, each by the
    pair of cell-level nets that it joins (inner nets keep their
    hierarchical names). m= counts as that many units. A MIM on inn of
    another size than the unit, or without its size, is an error."""
    cells = _subcircuits(text)
    if cell not in cells:
        raise SpiceError(f"no subcircuit {cell} in the netlist")
    units, plain = {}, {}

    def walk(name, nets, prefix):
        ports, elements = cells[name]
        local = dict(zip(ports, nets))

        def net(word):
            word = word.lower()
            return local.get(word, prefix + word)

        for words in elements:
            kind = words[0][0].lower()
            if kind == "c":
                pair = frozenset((net(words[1]), net(words[2])))
                plain[pair] = plain.get(pair, 0.0) + spice_number(words[3])
            elif kind == "x":
                names = [w for w in words[1:] if "=" not in w]
                target = names[-1].lower() if names else None
                if target == MIM:
                    pair = frozenset((net(words[1]), net(words[2])))
                    if not pair & {"inn"}:
                        continue
                    sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
                    if any(key not in sizes or abs(spice_number(sizes[key]) - value) > 1e-6
                           for key, value in MIM_UNIT.items()):
                        raise SpiceError(f"{' '.join(words)}: a MIM capacitor on the OTA "
                                         "input that is not the unit")
                    count = spice_number(sizes.get("m", "1"))
                    if count != int(count) or count < 1:
                        raise SpiceError(f"{' '.join(words)}: m is not a whole number of units")
                    units[pair] = units.get(pair, 0) + int(count)
                elif target in cells:
                    walk(target, [net(w) for w in names[:-1]], f"{prefix}{words[0].lower()}.")

    walk(cell, cells[cell][0], "")
    return units, plain


def mim_unit_capacitance(corner):
    """One MIM unit of the preamp at the corner, from the kit's model."""
    deck = f"""* lenbandtrim model: one MIM unit, corner {corner.name}
.include {corner.header}
vunit top 0 dc 0 ac 1
xunit top 0 {MIM} w={MIM_UNIT['w']} l={MIM_UNIT['l']}
.end
"""
    with Simulator(corner, deck, "model_mim") as sim:
        sim.run(f"ac lin 1 {CAP_HZ} {CAP_HZ}\nlet cunit = imag(-i(vunit)) / (2 * pi * {CAP_HZ})")
        return sim.value("cunit")


def preamp_capacitors(corner):
    """Cin (IN to the inverting input), Cf (the feedback net and the OTA
    output to it) and the other capacitors on it, from the netlist."""
    units, plain = netlist_capacitors(corner.netlist.read_text())
    unit = mim_unit_capacitance(corner)

    def between(a, b):
        pair = frozenset((a, b))
        return units.get(pair, 0) * unit + plain.get(pair, 0.0)

    cin, cf, cout = between("in", "inn"), between("fb", "inn"), between("out", "inn")
    if units.get(frozenset(("in", "inn")), 0) == 0 or units.get(frozenset(("fb", "inn")), 0) == 0:
        raise SpiceError("no MIM unit between IN and inn, or between fb and inn, in the netlist")
    others = sum(value for pair, value in plain.items()
                 if "inn" in pair and not pair & {"in", "fb", "out"})
    return {"unit": unit, "cin": cin, "cf_fb": cf, "cf_out": cout, "c_wiring_other": others,
            "cin_units": units[frozenset(("in", "inn"))],
            "cf_units": units[frozenset(("fb", "inn"))]}


def run_preamp(corner):
    """A and Cpar of the preamp, Cin and Cf from its netlist, and the vcm
    and vg levels at code 32."""
    caps = preamp_capacitors(corner)
    with Simulator(corner, preamp_deck(corner), "model_preamp") as sim:
        sim.set_code(BLOCK_CODE)
        sim.run("op")
        vcm = sim.value("v(vcm)")
        vg = sim.value("v(vg)")
        offsets = {node: sim.value(f"v({node})") - vcm
                   for node in ("xpre.inn", "xpre.inp", "pre_out")}
        if max(abs(value) for value in offsets.values()) > 0.05:
            raise SpiceError(f"preamp block: operating point off vcm: {offsets}")

        runs = {}
        for name, probe, source in (("fb", 1, 0), ("in", 0, 1)):
            sim.run(f"alter vprobe acmag = {probe}\nalter vin acmag = {source}")
            for hz in (A_HZ, CAP_HZ):
                sim.run(f"ac lin 1 {hz} {hz}")
                runs[name, hz] = {node: _complex(sim, f"v({node})")
                                  for node in ("xpre.inn", "xpre.inp", "pre_out", "pre_fb", "in")}
    return {**caps, **solve_preamp(runs, caps)}, vcm, vg, offsets


def solve_preamp(runs, caps):
    """KCL at the inverting input in both runs at CAP_HZ, with Cin and the
    output's own coupling known from the netlist:
        Y_f (v_fb - v_inn) - Y_par v_inn = jwCin (v_inn - v_in) - jwCout (v_out - v_inn)
    gives Y_f (Cf and the stack in the circuit) and Y_par. A is
    v_out / (v_inp - v_inn) at A_HZ with the loop driven at fb."""
    omega = 2 * math.pi * CAP_HZ
    y_in, y_out = 1j * omega * caps["cin"], 1j * omega * caps["cf_out"]
    rows, right = [], []
    for name in ("fb", "in"):
        run = runs[name, CAP_HZ]
        inn = run["xpre.inn"]
        rows.append([run["pre_fb"] - inn, -inn])
        right.append(y_in * (inn - run["in"]) - y_out * (run["pre_out"] - inn))
    y_f, y_par = np.linalg.solve(np.array(rows), np.array(right))
    low = runs["fb", A_HZ]
    gain = low["pre_out"] / (low["xpre.inp"] - low["xpre.inn"])
    return {"a": abs(gain), "a_phase_deg": math.degrees(np.angle(gain)),
            "cf_circuit": y_f.imag / omega, "gf": y_f.real,
            "cpar": y_par.imag / omega, "gpar": y_par.real}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def _law_params(values, vcm, tnom):
    log_g0, vt0, n, log_gj0 = values[:4]
    xg, kvt, ea = values[4:] if len(values) > 4 else (0.0, 0.0, 0.0)
    return {"g0": math.exp(log_g0), "vt0": vt0, "n": n, "gj0": math.exp(log_gj0),
            "xg": xg, "kvt": kvt, "ea": ea, "vcm": vcm, "tnom": tnom,
            "aj_inner": AJ_INNER, "aj_well4": AJ_WELL4, "aj_far4": AJ_FAR4}


def fit_stack(stack, vcm, tnom, cf):
    """The stack law at tnom from the corner's own temperature, then its
    temperature coefficients from the other temperatures. Returns the
    parameters and, per temperature, the worst error of 1/R in the fitted
    span."""
    low, high = (2 * math.pi * hz * cf for hz in FIT_HZ)

    def points(temp):
        data = np.array([(vg, g) for vg, g, _ in stack[temp] if low <= g <= high])
        if len(data) < 8:
            raise FitError(f"{temp} C: only {len(data)} points of 1/R between "
                           f"{low:.3g} S and {high:.3g} S")
        return data[:, 0], np.log(data[:, 1])

    vg_c, log_c = points(tnom)

    def residual_corner(values):
        return np.log(transadmittance(vg_c, tnom, _law_params(values, vcm, tnom))) - log_c

    # the junction term can lie anywhere over ten decades: start from each
    best = None
    for log_gj0 in range(-24, -42, -2):
        try:
            values, cost = least_squares(residual_corner, [math.log(1e-9), 0.6, 1.3, log_gj0])
        except FitError:
            continue
        if best is None or cost < best[1]:
            best = (values, cost)
    if best is None:
        raise FitError(f"no start of the stack fit at {tnom} C gave finite residuals")

    # the corner's own fit stands; the other temperatures give only the
    # three temperature coefficients
    data = {temp: points(temp) for temp in stack}
    corner = list(best[0])

    def residual_temps(coefficients):
        params = _law_params(corner + list(coefficients), vcm, tnom)
        return np.concatenate([np.log(transadmittance(vg, temp, params)) - y
                               for temp, (vg, y) in data.items() if temp != tnom])

    if len(data) > 1:
        coefficients, _ = least_squares(residual_temps, [1.5, 0.5e-3, 0.9])
    else:
        coefficients = [0.0, 0.0, 0.0]
    values = corner + list(coefficients)
    params = _law_params(values, vcm, tnom)
    worst = {temp: float(np.max(np.abs(np.expm1(
        np.log(transadmittance(vg, temp, params)) - y)))) for temp, (vg, y) in data.items()}
    return params, worst


def fit_dac(dac, tnom, held=False):
    """Bit steps and offset at tnom; the relative drift of the full-scale
    span with temperature, as a least-squares slope through tnom. In the
    held mode the span is first divided by T/TNOM, the PTAT law of its unit
    current, so TCDV is the drift that is left."""
    span_c = sum(dac[tnom]["dv"])
    others = [temp for temp in dac if temp != tnom]

    def law(temp):
        return (temp + KELVIN) / (tnom + KELVIN) if held else 1.0

    x = np.array([temp - tnom for temp in others])
    y = np.array([sum(dac[temp]["dv"]) / span_c / law(temp) - 1 for temp in others])
    tcdv = float(x @ y / (x @ x)) if len(others) else 0.0
    params = {"voff": dac[tnom]["voff"], "tcdv": tcdv}
    params.update({f"dv{bit}": step for bit, step in enumerate(dac[tnom]["dv"])})
    return params


def cint_at(stack, tnom, vg):
    """The stack's feedthrough capacitance, Im(Y21)/omega at 1 Hz, at the
    grid point nearest vg."""
    return min(stack[tnom], key=lambda point: abs(point[0] - vg))[2]


def block_parameters(corner):
    """Every parameter of the model at the corner, with the block figures
    behind them, from the three block runs."""
    conditions = read_conditions()
    tnom = corner.temp
    temps = sorted({tnom, *FIT_TEMPS})
    preamp, vcm, vg32, offsets = run_preamp(corner)
    dac = run_dac(corner, temps)
    stack = run_stack(corner, vcm, temps)

    cint = cint_at(stack, tnom, vg32)
    cf = preamp["cf_fb"] + preamp["cf_out"]
    law, worst = fit_stack(stack, vcm, tnom, cf)

    params = {**coarse_parameters(corner, conditions, dac, law, tnom),
              **fit_dac(dac, tnom, corner.held), **law,
              "cf": cf, "cin": preamp["cin"], "cpar": preamp["cpar"], "a": preamp["a"],
              "cint": cint, "rel": ELECTRODE["r"], "cel": ELECTRODE["c"]}
    missing = set(PARAMETERS) - set(params)
    if missing:
        raise FitError(f"parameters not set: {', '.join(sorted(missing))}")
    blocks = {"vdd": corner.vdd, "held": int(corner.held), "preamp": preamp,
              "preamp_offsets_v": offsets, "vg_code32": vg32,
              "dac": {str(temp): value for temp, value in dac.items()},
              "coarse_check": {str(temp): {"node": value["vcoarse"],
                                           "model": coarse_voltage(temp, params)}
                               for temp, value in dac.items()},
              "stack_fit_worst": {str(temp): value for temp, value in worst.items()}}
    return {key: params[key] for key in PARAMETERS}, blocks, stack


def coarse_parameters(corner, conditions, dac, law, tnom):
    """HELD, VCOARSE, IREP and KVC. The specification's mode: the VCOARSE
    source's value, and no replica (IREP and KVC 0, never read). The held
    mode: the VCOARSE node that gate_ref drove in the trim_dac block at
    tnom, the replica current at which the stack's law puts VC there, and
    KVC, the least-squares slope through tnom of what the node's drift
    over the block's other temperatures differs from the law's; the block
    figures set the node beside the model's VC at each temperature."""
    if not corner.held:
        return {"held": 0, "vcoarse": conditions["vcoarse"], "irep": 0.0, "kvc": 0.0}
    node = dac[tnom]["vcoarse"]
    # the replica's source is on VCM, so VC lies a VSG below it
    if not node < law["vcm"]:
        raise FitError(f"held mode: the VCOARSE node, {node:.4f} V at {tnom} C, is not below "
                       f"VCM ({law['vcm']:.4f} V): no replica current gives it")
    irep = replica_current(node, tnom, {**law, "held": 1})
    if not (math.isfinite(irep) and irep > 0):
        raise FitError(f"held mode: no replica current gives VCOARSE {node:.4f} V at {tnom} C")
    bare = {**law, "held": 1, "vcoarse": node, "irep": irep, "kvc": 0.0}
    others = [temp for temp in dac if temp != tnom]
    x = np.array([temp - tnom for temp in others])
    y = np.array([dac[temp]["vcoarse"] - coarse_voltage(temp, bare) for temp in others])
    kvc = float(x @ y / (x @ x)) if len(others) else 0.0
    return {"held": 1, "vcoarse": node, "irep": irep, "kvc": kvc}


def save(folder, params, blocks, stack=None):
    if stack is not None:
        lines = ["# pseudo_resistor block: temperature (C), vg (V), Re Y21 = 1/R (S), "
                 "Im Y21 / omega (F), at 1 Hz"]
        lines += [f"{temp:g} {vg:.4f} {g:.6e} {c:.6e}"
                  for temp, points in stack.items() for vg, g, c in points]
        (folder / "model_stack.txt").write_text("\n".join(lines) + "\n")
    (folder / "model_params.json").write_text(json.dumps(
        {"parameters": params, "blocks": blocks}, indent=1, default=str) + "\n")
    (folder / "model.spice").write_text(
        "* low cut-off model parameters, written by lenbandtrim/model.py from the\n"
        "* block runs of this corner\n" + model_card(params))


def load(path):
    data = json.loads(path.read_text())
    params = data["parameters"]
    missing = set(PARAMETERS) - set(params)
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(sorted(missing))}")
    return params, data["blocks"]


# ----------------------------------------------------------------------------
# The compiled model in ngspice
# ----------------------------------------------------------------------------

def model_deck(vdd, channels):
    """One instance of the compiled model a channel, each with its own card
    and its own trim pins, IN shared."""
    lines = ["* lenbandtrim model: compiled low cut-off model, one instance a channel",
             f"vdd VDD 0 {vdd}", "vin IN 0 dc 0 ac 1"]
    for index, params in enumerate(channels):
        lines.append(model_card(params, f"lowcut_{index}").rstrip())
        pins = " ".join(f"t{bit}_{index}" for bit in reversed(range(BITS)))
        for bit in range(BITS):
            lines.append(f"vtrim{bit}_{index} t{bit}_{index} 0 0")
        lines.append(f"nch_{index} {pins} VDD 0 IN out_{index} fc_{index} vg_{index} "
                     f"lowcut_{index}")
    return "\n".join(lines) + "\n.end\n"


class CompiledModel:
    """The compiled Verilog-A model (models/lowcut.va) in one ngspice
    process, which must load it (the .spiceinit that signoff writes from
    [spice] osdi, or env). Every answer is an operating point of the
    compiled model, not of the Python law."""

    def __init__(self, corner, channels, name, env=None):
        self.vdd = corner.vdd
        self.codes = [None] * len(channels)
        self.temp = None
        self.references = {}
        self.sim = Simulator(corner, model_deck(corner.vdd, channels), name, env=env)

    def set_temp(self, temp):
        if temp != self.temp:
            self.sim.set_temp(temp)
            self.temp = temp

    def set_code(self, index, code):
        if self.codes[index] != code:
            self.sim.run("\n".join(
                f"alter vtrim{bit}_{index} dc = {self.vdd if code >> bit & 1 else 0.0}"
                for bit in range(BITS)))
            self.codes[index] = code

    def pole(self, index, code):
        """V(FC) of one channel at a code: its own pole, in Hz."""
        self.set_code(index, code)
        self.sim.run("op")
        return self.sim.value(f"v(fc_{index})")

    def gate_voltage(self, index, code):
        self.pole(index, code)
        return self.sim.value(f"v(vg_{index})")

    def reference_db(self, index):
        """The gain at 1 kHz at the reference code, whose low cut-off is
        the lowest, as trim.reference_db takes it on the transistors; once
        a channel and temperature."""
        key = (index, self.temp)
        if key not in self.references:
            self.set_code(index, REFERENCE_CODE)
            self.sim.run(f"ac lin 1 {REFERENCE_HZ} {REFERENCE_HZ}\n"
                         f"let model_ref_db = db(v(out_{index}))")
            self.references[key] = self.sim.value("model_ref_db")
        return self.references[key]

    def lowcut(self, index, code, window=LOWCUT_WINDOW, sweep=LOWCUT_SWEEP):
        """The low cut-off of one channel at a code as the benches measure
        the transistors: the -3 dB point from IN (behind the electrode) to
        OUT against the gain at 1 kHz at the reference code, or a Bound
        outside window."""
        ref_db = self.reference_db(index)
        self.set_code(index, code)
        name = f"model_ac_{index}.txt"
        self.sim.run(f"{sweep}\nwrdata {name} v(out_{index})")
        freq, values = measure.read_wrdata(self.sim.folder / name)
        return measure.lowcut_hz(freq, measure.gain_db(values), ref_db, window)

    def close(self):
        self.sim.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class ModelSource:
    """One channel of the compiled model as a source of a curve."""

    def __init__(self, compiled, index, window=LOWCUT_WINDOW, sweep=LOWCUT_SWEEP):
        self.compiled, self.index, self.window, self.sweep = compiled, index, window, sweep

    def lowcut(self, code):
        return self.compiled.lowcut(self.index, code, self.window, self.sweep)
