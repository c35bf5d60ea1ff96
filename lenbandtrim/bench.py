# ----------------------------------------------------------------------------
# bench.py    command benches of the channel
# ----------------------------------------------------------------------------

import json
import math
import sys

import numpy as np

from lenbandtrim import measure, model, settle, tone
from lenbandtrim.curve import CODES, TrimError
from lenbandtrim.fit import FitError
from lenbandtrim.measure import Bound, MeasureError
from lenbandtrim.noise import (REFERENCE_HZ, add_stack_noise, device_totals, preamp_gates,
                               split)
from lenbandtrim.spice import (Corner, Simulator, SpiceError, bench_deck, mode_name,
                               mode_ramp, read_conditions)
from lenbandtrim.trim import (NOMINAL_CODE, check_inputs, lowcut_at,
                              reference_db, response, trim, trim_source)

WIDE_WINDOW = (1e-4, 1000.0)
WIDE_SWEEP = "ac dec 10 5e-5 2k"
TEMPERATURES = range(0, 71, 10)
TRIM_TEMP = 37.0


# Every bench trims first and measures at the trimmed code of its own corner
# and sample. Only figures that the specification's rows read are printed as
# 'name = value'; all else is a '#' line.

def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def open_simulator(corner, name, **deck):
    return Simulator(corner, bench_deck(corner, f"lenbandtrim {name}", **deck), name)


def sampled(corner):
    return bool(corner.seed)


def offset_mv(sim):
    """Output offset from VCM, from the operating point just run."""
    return 1e3 * (sim.value("v(out)") - sim.value("v(xchan.vcm)"))


def trimmed(sim, corner, full=False):
    """The trim bench sweeps every code at the nominal corners; mismatch
    samples and the other benches bisect the monotonic curve."""
    choice, points, ref_db = trim(sim, full=full)
    values = dict(points)
    for code, settings in sim.resolved:
        note(f"code {code}: the operating point was solved again with option {settings}")
    note(f"trimmed code {choice.code}, low cut-off {values[choice.code]:.4g} Hz, "
         f"reference gain {ref_db:.3f} dB")
    if choice.outside:
        note("1.6 Hz lies outside the channel's curve: the nearer end code is taken")
    return choice.code, values, ref_db


def wide_lowcut(sim, code, ref_db):
    """Low cut-off over a wider window, for a code outside the trim window."""
    value = lowcut_at(sim, code, ref_db, WIDE_WINDOW, WIDE_SWEEP)
    if isinstance(value, Bound):
        raise MeasureError(f"code {code}: low cut-off {value.value} "
                           f"{WIDE_WINDOW[0]} Hz to {WIDE_WINDOW[1]} Hz")
    return value


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_trim(corner):
    with open_simulator(corner, "trim") as sim:
        code, values, ref_db = trimmed(sim, corner, full=not sampled(corner))
        measured = [v for v in values.values() if not isinstance(v, Bound)]

        nominal = values.get(NOMINAL_CODE)
        if nominal is None or isinstance(nominal, Bound):
            nominal = wide_lowcut(sim, NOMINAL_CODE, ref_db)

        # the offset figures at code 32 and the trimmed code, checked; the
        # stack's junctions give the OTA offset a DC gain of 1 + R*Gj, so at
        # the nominal corners the levels of both end codes are shown too, as
        # notes, where their operating points solve (the top code's may not
        # at slow: failure note "No operating point at code 63 in four
        # mismatch samples at slow")
        levels, unsolved = {}, {}
        ends = set() if sampled(corner) else {CODES[0], CODES[-1]}
        for level_code in sorted({NOMINAL_CODE, code} | ends):
            sim.set_code(level_code)
            try:
                levels[level_code] = (operating_point(sim), offset_mv(sim))
            except SpiceError as error:
                if level_code not in ends - {NOMINAL_CODE, code}:
                    raise
                unsolved[level_code] = error

    for level_code, (inputs, offset) in levels.items():
        note(f"code {level_code}: {inputs}, OUT {offset:+.2f} mV")
    for level_code, error in unsolved.items():
        note(f"code {level_code}: no operating point for the levels ({error})")
    note(step_ratios(values, code))
    figure("lowcut_trimmed_hz", values[code])
    figure("lowcut_nominal_hz", nominal)
    if sampled(corner):
        note("a bisected sample measures only the codes near 1.6 Hz, so it "
             "gives no tuning range")
    else:
        figure("lowcut_lowest_hz", min(measured))
        figure("lowcut_highest_hz", max(measured))
    figure("offset_nominal_mv", levels[NOMINAL_CODE][1])
    figure("offset_trimmed_mv", levels[code][1])


def step_ratios(values, code):
    """Low cut-off of each neighbour over that of the trimmed code: how far
    the nearest code can lie from 1.6 Hz."""
    parts = []
    for neighbour in (code - 1, code + 1):
        if neighbour not in CODES:
            continue
        value = values.get(neighbour)
        if value is None:
            parts.append(f"code {neighbour} not measured")
        elif isinstance(value, Bound):
            parts.append(f"code {neighbour} {value.value} the window")
        else:
            parts.append(f"code {neighbour} {value / values[code]:.3f}")
    return f"step ratio at code {code}: " + ", ".join(parts)


def operating_point(sim):
    """DC levels of the preamp OTA inputs and output against VCM, checked,
    as text."""
    return ", ".join(f"{name} {1e3 * level:+.2f} mV"
                     for name, level in check_inputs(sim, sim.code).items())


def noise_at(sim, node, label):
    """Input-referred noise from 1 Hz to 10 kHz at node, over the gain from
    the electrode to node at 1 kHz, with the stacks' added thermal noise;
    the split by device group goes out as notes."""
    admittance = add_stack_noise(sim)
    freq, gain = response(sim, "ac dec 10 300 3k", "gain.txt", node)
    gain_1k = 10 ** (measure.value_at(freq, gain, 1e3) / 20)

    # the last argument of noise keeps every device's contribution; print
    # all lists the integrated totals, and the densities are the plot made
    # just before them
    totals = device_totals(sim.run(f"noise v({node}) vin dec 20 1 10k 1\nprint all"))
    sim.run("setplot previous\nwrdata noise.txt onoise_spectrum")
    freq, density = measure.read_wrdata(sim.folder / "noise.txt", complex_values=False)
    output = measure.integrate_noise(freq, density, 1.0, 1e4)
    referred = 1e6 * output / gain_1k

    for stack, values in admittance.items():
        spread = ", ".join(f"{1e12 * value:.4g} pS at {hz:g} Hz" for hz, value in values.items())
        note(f"{label}: stack {stack}, Re(Y) {spread}; added noise resistor "
             f"{1e-9 / values[REFERENCE_HZ]:.4g} GOhm")
    shares = split(totals, preamp_gates(sim.corner.netlist.read_text()))
    note(f"{label}: output noise {1e6 * output:.3f} uV rms, gain {gain_1k:.2f} at 1 kHz")
    note(f"{label}: noise power by group: " +
         ", ".join(f"{group} {100 * share:.1f} %" for group, share in shares))
    added = sum(share for group, share in shares if group.endswith("added thermal noise"))
    note(f"{label}: without the stacks' added term {referred * math.sqrt(1 - added):.3f} uV rms, "
         f"the term alone {referred * math.sqrt(added):.3f} uV rms")
    return referred


def bench_noise(corner):
    with open_simulator(corner, "noise", noiseless_electrodes=True, stack_noise=True) as sim:
        code, _, _ = trimmed(sim, corner)
        sim.set_code(code)
        figure("noise_uvrms", noise_at(sim, "out", "channel"))


def bench_preamp_noise(corner):
    """The preamp alone at its output: the sign-off netlist holds only the
    preamp, so the other blocks come from their schematics as its real gate
    drive (trim DAC at the trimmed code), bias and load (amp2)."""
    with open_simulator(corner, "preamp_noise", noiseless_electrodes=True, stack_noise=True,
                        cells=("bias", "vcm", "trim_dac", "gate_ref", "amp2")) as sim:
        code, _, _ = trimmed(sim, corner)
        sim.set_code(code)
        figure("noise_uvrms", noise_at(sim, "xchan.pre_out", "preamp"))


def bench_temperature(corner):
    with open_simulator(corner, "temperature") as sim:
        sim.set_temp(TRIM_TEMP)
        code, _, _ = trimmed(sim, corner)
        lowcuts = []
        for temp in TEMPERATURES:
            sim.set_temp(temp)
            ref_db = reference_db(sim)
            lowcuts.append(wide_lowcut(sim, code, ref_db))
            note(f"{temp} C: low cut-off {lowcuts[-1]:.4g} Hz")
    write_points(corner.folder / "temperature_curve.txt",
                 f"temperature (C)  low cut-off at code {code}, trimmed at {TRIM_TEMP:g} C, "
                 f"{corner.vdd:g} V, {mode_name(corner.held)} (Hz)",
                 zip(TEMPERATURES, lowcuts))
    figure("lowcut_min_hz", min(lowcuts))
    figure("lowcut_max_hz", max(lowcuts))


def write_points(path, heading, points):
    """A curve for the datasheet's plot: a '#' heading, then 'x value' rows."""
    path.write_text(f"# {heading}\n" + "".join(f"{x:g} {value:.6e}\n" for x, value in points))


# fL against the supply at the code trimmed at the corner's own supply
SUPPLIES = (1.70, 1.75, 1.80, 1.85, 1.90)
SUPPLY_FIGURES = {1.70: "lowcut_1v7_hz", 1.90: "lowcut_1v9_hz"}


def bench_supply_hold(corner):
    """Trimmed at the corner's supply, then the low cut-off at that code
    from 1.70 V to 1.90 V, each against the reference gain taken again at
    its own supply (as the temperature bench takes it at each temperature)."""
    with open_simulator(corner, "supply_hold") as sim:
        code, _, _ = trimmed(sim, corner)
        lowcuts = {}
        for vdd in SUPPLIES:
            sim.set_supply(vdd)
            ref_db = reference_db(sim)
            lowcuts[vdd] = wide_lowcut(sim, code, ref_db)
            note(f"{vdd:.2f} V: low cut-off {lowcuts[vdd]:.4g} Hz, reference gain {ref_db:.3f} dB")
    write_points(corner.folder / "supply_curve.txt",
                 f"VDD (V)  low cut-off at code {code}, trimmed at {corner.vdd:g} V, "
                 f"{corner.temp:g} C, {mode_name(corner.held)} (Hz)",
                 lowcuts.items())
    for vdd, name in SUPPLY_FIGURES.items():
        figure(name, lowcuts[vdd])


TEST_TEMP = 27.0
BODY_TEMP = 37.0


def bench_test_to_body(corner):
    """Trimmed at a 27 C test, then the low cut-off at 37 C on the body,
    against the reference gain taken again at 37 C."""
    with open_simulator(corner, "test_to_body") as sim:
        sim.set_temp(TEST_TEMP)
        code, values, _ = trimmed(sim, corner)
        sim.set_temp(BODY_TEMP)
        ref_db = reference_db(sim)
        body = wide_lowcut(sim, code, ref_db)
    note(f"code {code}: {values[code]:.4g} Hz at {TEST_TEMP:g} C, {body:.4g} Hz at {BODY_TEMP:g} C")
    figure("lowcut_37c_hz", body)


def bench_channel_ac(corner):
    with open_simulator(corner, "channel_ac") as sim:
        code, _, _ = trimmed(sim, corner)
        sim.set_code(code)
        freq, spike = response(sim, "ac dec 20 0.1 100k", "ac_spike.txt")
        sim.set_band(1)
        freq_lfp, lfp = response(sim, "ac dec 20 0.1 100k", "ac_lfp.txt")
    note(f"spike-setting peaking {measure.peaking_db(freq, spike, 1e3):.3f} dB "
         "above the 1 kHz gain")
    figure("gain_1k_db", measure.value_at(freq, spike, 1e3))
    figure("highcut_spike_hz", measure.highcut_hz(freq, spike, 1e3))
    figure("highcut_lfp_hz", measure.highcut_hz(freq_lfp, lfp, 20.0))


def bench_channel_tran(corner):
    with open_simulator(corner, "channel_tran", tone=True) as sim:
        code, _, _ = trimmed(sim, corner)
        sim.set_code(code)
        sim.run("save out el_in\ntran 1u 6m 2m 1u\n"
                "wrdata tran.txt v(out) v(el_in)")
        time, (out, source) = measure.read_wrdata(
            sim.folder / "tran.txt", vectors=2, complex_values=False)
    amplitude_out = tone.amplitude(time, out, 1e3)
    amplitude_in = tone.amplitude(time, source, 1e3)
    note(f"tone {1e6 * amplitude_in:.2f} uV in, {1e3 * amplitude_out:.3f} mV out")
    figure("gain_1k_db", 20 * math.log10(amplitude_out / amplitude_in))


SETTLE_BAND = 0.005
SETTLE_AFTER_S = 2.0
RAMP_S = 1e-3
STEP_AT_S = 0.01
DETECT_S = 1e-3
STEP_V = {"negative": -0.1, "positive": 0.1}
# the nodes that a settling run records, in this order, as real vectors
SETTLE_NODES = ("xchan.pre_out", "out", "xchan.vcm", "xchan.xpre.inn", "xchan.xpre.inp")
# pre_out and OUT, and both OTA inputs: while the inputs still climb after
# power-up, the matched stacks carry equal currents and hold pre_out at vcm,
# so the outputs alone can read as settled (doc/failures/settle_outputs_alone.rst)
SETTLED = ("xchan.pre_out", "out", "xchan.xpre.inn", "xchan.xpre.inp")
SETTLED_LABELS = ("pre_out", "OUT", "inn", "inp")
WAVES_FILE = "settle_powerup_waves.txt"


def final_levels(sim, code, vin):
    """The final values that a settling run must reach: the operating point
    of the plain bench at the trimmed code, with the electrode source at the
    level where the run leaves it, checked as the trim checks each code.
    The sources of the plain bench stand at the levels that the run's waves
    end at (VDD, IBIAS, VCOARSE or GDRIVE), so the operating point is the
    state that the run tends to."""
    sim.set_code(code)
    sim.run(f"alter vin dc = {vin:g}")
    check_inputs(sim, code)
    levels = {node: sim.value(f"v({node})") for node in SETTLED}
    sim.run("alter vin dc = 0")
    return levels


def settle_run(corner, name, waves, transient, event, switch, finals):
    """One transient of the settling procedure. Returns the time from event
    until pre_out, OUT and both OTA inputs stay within SETTLE_BAND of their
    final values, no sooner than the switch to the trimmed code, with the
    record (time and the SETTLE_NODES, in V)."""
    # From discharged nodes the channel passes through a region where every
    # node sits at a few mV, and the default vntol of 1 uV forces
    # nanosecond steps there; 10 uV is still 500 times finer than the band.
    # Gear integration: with steps of 10 ms the trapezoidal rule left OUT
    # ringing by +-4.8 mV from step to step (doc/failures/settle_trap_ringing.rst).
    with open_simulator(corner, name, waves=waves) as sim:
        sim.run(f"option vntol=1e-5 method=gear\nsave {' '.join(SETTLE_NODES)}\n{transient}\n"
                f"wrdata {name}.txt {' '.join(f'v({node})' for node in SETTLE_NODES)}")
        time, values = measure.read_wrdata(sim.folder / f"{name}.txt", vectors=len(SETTLE_NODES),
                                           complex_values=False)
    record = dict(zip(SETTLE_NODES, values))
    deviations = [record[node] - finals[node] for node in SETTLED]
    settled = measure.settle_time(time, deviations, SETTLE_BAND, event, earliest=switch)

    # the parts of the criterion alone, the former one (both OTA inputs
    # within the band of vcm), and the record after the switch and at its
    # end against the final values, as notes
    outputs_s = measure.settle_time(time, deviations[:2], SETTLE_BAND, event)
    inputs_s = measure.settle_time(time, deviations[2:], SETTLE_BAND, event)
    former = [record[node] - record["xchan.vcm"] for node in ("xchan.xpre.inn", "xchan.xpre.inp")]
    former_s = measure.settle_time(time, former, SETTLE_BAND, event)
    after = time >= switch
    kicks = ", ".join(f"{label} {1e3 * np.abs(deviation[after]).max():.3f} mV"
                      for label, deviation in zip(SETTLED_LABELS, deviations))
    ends = ", ".join(f"{label} {1e3 * deviation[-1]:+.3f} mV"
                     for label, deviation in zip(SETTLED_LABELS, deviations))
    note(f"{name}: pre_out, OUT, inn and inp within {1e3 * SETTLE_BAND:g} mV of their final "
         f"values {settled:.4g} s after the event, the switch to the trimmed code standing "
         f"{switch - event:.4g} s after it; without the switch as the earliest time, pre_out "
         f"and OUT alone {outputs_s:.4g} s, the inputs alone {inputs_s:.4g} s, the inputs "
         f"within {1e3 * SETTLE_BAND:g} mV of vcm (the former criterion) {former_s:.4g} s")
    note(f"{name}: largest deviation from the final values after the switch: {kicks}; at "
         f"the end of the record ({time[-1]:g} s): {ends}")
    return settled, time, record


def write_waves(path, corner, code, switch, finals, time, record):
    """The power-up record for the datasheet's plot: '# key = value' lines,
    then 'time pre_out OUT vcm inp' rows in s and V. Time keeps 16 digits:
    the steps of the pins' 10 ns edges at 2 s differ in the ninth."""
    heading = [f"# power-up from a VDD ramp with discharged nodes, settling procedure, "
               f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
               f"{mode_name(corner.held)}",
               f"# corner = {corner.name}",
               f"# code = {code}",
               f"# switch_s = {switch:.9g}",
               f"# final_pre_out_v = {finals['xchan.pre_out']:.9g}",
               f"# final_out_v = {finals['out']:.9g}",
               f"# final_inp_v = {finals['xchan.xpre.inp']:.9g}",
               f"# band_v = {SETTLE_BAND:g}",
               "# time (s)  pre_out (V)  OUT (V)  vcm (V)  inp (V)"]
    rows = zip(time, *(record[node] for node in
                       ("xchan.pre_out", "out", "xchan.vcm", "xchan.xpre.inp")))
    path.write_text("\n".join(heading) + "\n" +
                    "".join(f"{row[0]:.15e} " + " ".join(f"{value:.9e}" for value in row[1:]) +
                            "\n" for row in rows))


def bench_settle(corner):
    """Power-up from a VDD ramp with every node discharged, and a step of
    -100 mV and of +100 mV on IN, each followed by the settling procedure.
    Each run settles when pre_out, OUT and both OTA inputs stay within 5 mV
    of their final values, the operating point at the trimmed code, after
    the switch to that code; the time counts from the ramp or the step."""
    with open_simulator(corner, "settle_trim") as sim:
        code, _, _ = trimmed(sim, corner)
        finals = {name: final_levels(sim, code, vin)
                  for name, vin in (("powerup", 0.0), *STEP_V.items())}
    for name, levels in finals.items():
        note(f"final values, {name} (operating point at code {code}): " +
             ", ".join(f"{label} {levels[node]:.5f} V"
                       for label, node in zip(SETTLED_LABELS, SETTLED)))

    end = settle.HOLD_S + SETTLE_AFTER_S
    ramp = f"pwl(0 0 {RAMP_S:g} {{value}})"
    conditions = read_conditions()
    powerup = {"vdd": ramp.format(value=corner.vdd),
               "iib": ramp.format(value=f"{conditions['ibias']:.6g}"),
               **mode_ramp(corner, ramp),
               **settle.pin_waves(code, corner.vdd)}
    switch = settle.switch_s(0.0)
    powerup_s, time, record = settle_run(corner, "settle_powerup", powerup,
                                         f"tran 1m {end:g} 0 10m uic", 0.0, switch,
                                         finals["powerup"])
    write_waves(corner.folder / WAVES_FILE, corner, code, switch, finals["powerup"], time, record)

    # A negative step drives the OTA output high, which turns the signal
    # stack hard on, so it recovers in microseconds; a positive one drives
    # the output low and is the slow direction.
    start = STEP_AT_S + DETECT_S
    overload_s = {}
    for name, step in STEP_V.items():
        waves = {"vin": f"pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + 10e-6:g} {step:g})",
                 **settle.pin_waves(code, corner.vdd, start=start, initial=code)}
        overload_s[name], _, _ = settle_run(corner, f"settle_{name}", waves,
                                            f"tran 1m {start + end:g} 0 10m", STEP_AT_S,
                                            settle.switch_s(start), finals[name])

    note(f"procedure: code {settle.HOLD_CODE} for {settle.HOLD_S:g} s, then code {code}; "
         f"steps on IN at {STEP_AT_S:g} s, procedure {1e3 * DETECT_S:g} ms later")
    figure("settle_powerup_s", powerup_s)
    figure("settle_overload_s", overload_s["negative"])
    figure("settle_overload_positive_s", overload_s["positive"])


PSRR_SWEEP = "ac dec 20 1 10k"
PSRR_HZ = {"10hz": 10.0, "1khz": 1e3}


def bench_psrr(corner):
    """Supply rejection at the trimmed code, spike setting: the transfer
    from VDD to OUT, and to OUT - vcm, which a digitiser referenced to the
    channel's own mid-supply sees, in dB (negative is rejection). The same
    ngspice process trims with 1 V ac on the electrode, then moves the ac
    source to VDD. In the specification's mode VCOARSE stays on its
    ground-referenced bench source, as on the other benches; in the held
    mode it is left open. IBIAS and the digital pins carry no ripple."""
    with open_simulator(corner, "psrr") as sim:
        code, _, _ = trimmed(sim, corner)
        sim.set_code(code)
        freq, signal = response(sim, PSRR_SWEEP, "psrr_signal.txt")
        sim.run("alter vin acmag = 0\nalter vdd acmag = 1")
        sim.run(f"{PSRR_SWEEP}\n"
                "wrdata psrr.txt v(out) v(out)-v(xchan.vcm) v(out)-0.5*v(vdd)")
        supply_freq, values = measure.read_wrdata(sim.folder / "psrr.txt", vectors=3)
    if not np.array_equal(freq, supply_freq):
        raise MeasureError("psrr: the supply sweep's frequencies differ from the signal sweep's")
    to_out, to_diff, to_half = (measure.gain_db(value) for value in values)
    for label, hz in PSRR_HZ.items():
        gain = measure.value_at(freq, signal, hz)
        out = measure.value_at(freq, to_out, hz)
        diff = measure.value_at(freq, to_diff, hz)
        half = measure.value_at(freq, to_half, hz)
        note(f"{hz:g} Hz: electrode to OUT {gain:.2f} dB; VDD to OUT {out:.2f} dB, to OUT - vcm "
             f"{diff:.2f} dB ({diff - gain:.1f} dB referred to the input, "
             f"{1e6 * 10 ** ((diff - gain) / 20) * 0.01:.3g} uV at the input for 10 mV on VDD), "
             f"to OUT - VDD/2 {half:.2f} dB")
        figure(f"psrr_out_{label}_db", out)
        figure(f"psrr_diff_{label}_db", diff)


DECADE = 10.0


def netlist_kind(corner):
    """What the sign-off netlist holds for the preamp: its extraction or
    its schematic."""
    text = corner.netlist.read_text()
    return "preamp extracted" if "extracted by Magic" in text else "every block a schematic"


def decade_code(curve, code, step):
    """The code nearest to code, going by step, whose low cut-off lies a
    decade or more from code's; the end code where none does."""
    other = code
    while other + step in curve:
        other += step
        if abs(math.log10(curve[other] / curve[code])) >= math.log10(DECADE):
            break
    return other


def fit_model(corner):
    """The model's parameters at the corner from its block runs, saved in
    the run folder, with the block figures behind them as notes."""
    params, blocks, stack = model.block_parameters(corner)
    model.save(corner.folder, params, blocks, stack)
    preamp = blocks["preamp"]
    steps = ", ".join(f"{1e3 * params[f'dv{bit}']:.3f}" for bit in range(6))
    unit = params["dv0"]
    lsb = ", ".join(f"{params[f'dv{bit}'] / unit:.3f}" for bit in range(6))
    drift = "beyond T/TNOM" if params["held"] else ""
    note(f"model, trim_dac block: bit steps {steps} mV (bits 0 to 5), {lsb} of bit 0; "
         f"offset at code 0 {1e3 * params['voff']:.3f} mV; span drift {1e6 * params['tcdv']:.1f} "
         f"ppm/K {drift}".rstrip())
    if params["held"]:
        note(f"model, held mode: VCOARSE node {params['vcoarse']:.4f} V at {corner.temp:g} C "
             f"(gate_ref), replica current {1e12 * params['irep']:.4g} pA a stack device, "
             f"drift beyond the law KVC {1e3 * params['kvc']:+.4f} mV/K")
        note("model, held mode: VCOARSE node against the model's VC, " +
             ", ".join(f"{temp} C {value['node']:.4f} V / {value['model']:.4f} V"
                       for temp, value in blocks["coarse_check"].items()))
    carry = (params["dv5"] - sum(params[f"dv{bit}"] for bit in range(5))) / unit - 1
    note(f"model, trim_dac block: DNL at the 31 to 32 carry {carry:+.3f} LSB")
    note(f"model, preamp netlist: MIM unit {1e15 * preamp['unit']:.2f} fF; Cin "
         f"{preamp['cin_units']} units and wiring, {1e12 * preamp['cin']:.4f} pF; Cf "
         f"{preamp['cf_units']} unit and wiring to fb {1e15 * preamp['cf_fb']:.2f} fF, "
         f"OTA output to the input {1e15 * preamp['cf_out']:.2f} fF")
    note(f"model, preamp block at code {model.BLOCK_CODE}: A {preamp['a']:.1f} "
         f"({20 * math.log10(preamp['a']):.2f} dB) at {model.A_HZ:g} Hz, "
         f"Cpar {1e12 * preamp['cpar']:.3f} pF; feedback in the circuit "
         f"{1e15 * preamp['cf_circuit']:.2f} fF against Cf + Cint "
         f"{1e15 * (params['cf'] + params['cint']):.2f} fF; vcm {params['vcm']:.4f} V")
    note(f"model, pseudo_resistor block: Cint {1e15 * params['cint']:.3f} fF at "
         f"vg {blocks['vg_code32']:.4f} V; law g0 {params['g0']:.4g} S, VT {params['vt0']:.4f} V, "
         f"n {params['n']:.4f}, gj {params['gj0']:.4g} S/um2; TC xg {params['xg']:.3f}, "
         f"kvt {1e3 * params['kvt']:.4f} mV/K, Ea {params['ea']:.3f} eV")
    note("model, pseudo_resistor block: worst error of the law's 1/R, "
         f"{model.FIT_HZ[0]:g} Hz to {model.FIT_HZ[1]:g} Hz of span: " +
         ", ".join(f"{temp} C {100 * value:.2f} %"
                   for temp, value in blocks["stack_fit_worst"].items()))
    note(f"model: Ceff {1e15 * model.effective_capacitance(params):.2f} fF, of which "
         f"(Cin + Cpar)/(1 + A) {1e15 * (params['cin'] + params['cpar']) / (1 + params['a']):.2f} fF")
    return params


def bench_model_blocks(corner):
    """The model's block runs and fit alone, for the mismatch spread that
    the 64-channel run draws from (make spread). Its figures, the model's
    pole at code 32 (from the Python law) and the fit's worst error at the
    corner's temperature, no row reads."""
    params = fit_model(corner)
    worst = json.loads((corner.folder / "model_params.json").read_text())["blocks"]
    figure("pole_nominal_hz", model.lowcut_hz(NOMINAL_CODE, corner.temp, params))
    figure("law_error_pct", 100 * worst["stack_fit_worst"][str(corner.temp)])


def bench_model(corner):
    """Fits the model at the corner from the block runs, runs the compiled
    model, and compares its low cut-off with the transistor channel's at
    the trimmed code and at a code a decade or more away on either side."""
    params = fit_model(corner)

    with model.CompiledModel(corner, [params], "model_lowcut") as compiled:
        compiled.set_temp(corner.temp)
        read = {code: compiled.lowcut(0, code, WIDE_WINDOW, model.WIDE_SWEEP) for code in CODES}
        poles = {code: compiled.pole(0, code) for code in CODES}
        (corner.folder / "model_curve.txt").write_text(
            "# code  low cut-off of the compiled model behind the electrode, or a bound of "
            f"the window {WIDE_WINDOW[0]:g} Hz to {WIDE_WINDOW[1]:g} Hz, and its pole (Hz)\n" +
            "".join(f"{code:2d} {value.value if isinstance(value, Bound) else f'{value:.6e}'} "
                    f"{poles[code]:.6e}\n" for code, value in read.items()))
        # the codes inside the window, for the search of a decade either side
        curve = {code: value for code, value in read.items() if not isinstance(value, Bound)}

        with open_simulator(corner, "model_channel") as sim:
            code, values, ref_db = trimmed(sim, corner)
            if code not in curve:
                raise MeasureError(f"the model's low cut-off at the trimmed code {code} lies "
                                   f"outside {WIDE_WINDOW[0]:g} Hz to {WIDE_WINDOW[1]:g} Hz")
            transistors = {code: values[code]}

            def measured(other):
                if other not in transistors:
                    transistors[other] = wide_lowcut(sim, other, ref_db)
                return transistors[other]

            chosen = [code]
            for step in (-1, 1):
                other = decade_code(curve, code, step)
                # the transistors decide: step on while they are less than
                # a decade apart and codes are left
                while (abs(math.log10(measured(other) / transistors[code])) < math.log10(DECADE)
                       and other + step in curve):
                    other += step
                chosen.append(other)

        # as the temperature bench: trimmed at 37 C, then 0 C to 70 C
        compiled.set_temp(TRIM_TEMP)
        temp_choice, _ = trim_source(model.ModelSource(compiled, 0))
        temp_curve = []
        for temp in TEMPERATURES:
            compiled.set_temp(float(temp))
            value = compiled.lowcut(0, temp_choice.code, WIDE_WINDOW, model.WIDE_SWEEP)
            if isinstance(value, Bound):
                raise MeasureError(f"the model at code {temp_choice.code} and {temp} C lies "
                                   f"{value.value} {WIDE_WINDOW[0]:g} Hz to {WIDE_WINDOW[1]:g} Hz")
            temp_curve.append((temp, value))

    kind = netlist_kind(corner)
    errors = []
    for other in sorted(chosen):
        error = 100 * abs(curve[other] / transistors[other] - 1)
        errors.append(error)
        note(f"code {other}: model {curve[other]:.4g} Hz (its pole {poles[other]:.4g} Hz), "
             f"transistors ({kind}) {transistors[other]:.4g} Hz, error {error:.2f} %")
    ends = sorted(chosen)
    for a, b in zip(ends, ends[1:]):
        ratio = transistors[a] / transistors[b]
        if abs(math.log10(ratio)) < math.log10(DECADE):
            note(f"codes {a} and {b} lie only {ratio:.3g} apart on the transistors: "
                 "the end of the code range")
    note(f"model: trimmed at {TRIM_TEMP:g} C to code {temp_choice.code}, then 0 C to 70 C: " +
         ", ".join(f"{temp} C {value:.4g} Hz" for temp, value in temp_curve))
    (corner.folder / "model_temperature.txt").write_text(
        f"# temperature (C)  low cut-off of the compiled model at code {temp_choice.code}, "
        f"trimmed at {TRIM_TEMP:g} C (Hz)\n" +
        "".join(f"{temp} {value:.6e}\n" for temp, value in temp_curve))
    outside = sorted(set(CODES) - set(curve))
    note(f"model: low cut-off over the codes {min(curve.values()):.4g} Hz to "
         f"{max(curve.values()):.4g} Hz" +
         (f"; codes {outside[0]} to {outside[-1]} outside {WIDE_WINDOW[0]:g} Hz to "
          f"{WIDE_WINDOW[1]:g} Hz" if outside else ""))
    figure("error_pct", max(errors))


BENCHES = {
    "trim": bench_trim,
    "noise": bench_noise,
    "preamp_noise": bench_preamp_noise,
    "temperature": bench_temperature,
    "channel_ac": bench_channel_ac,
    "channel_tran": bench_channel_tran,
    "settle": bench_settle,
    "psrr": bench_psrr,
    "model": bench_model,
    "model_blocks": bench_model_blocks,
    "supply_hold": bench_supply_hold,
    "test_to_body": bench_test_to_body,
}

HELD_FLAG = "--held"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = [word for word in argv if word != HELD_FLAG]
    if len(names) != 1 or names[0] not in BENCHES or argv.count(HELD_FLAG) > 1:
        print(f"usage: python3 -m lenbandtrim.bench {{{','.join(BENCHES)}}} [{HELD_FLAG}]",
              file=sys.stderr)
        return 2
    try:
        corner = Corner(held=HELD_FLAG in argv)
        note(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, "
             f"seed {corner.seed or 'none'}, {mode_name(corner.held)}")
        BENCHES[names[0]](corner)
    except (SpiceError, MeasureError, TrimError, FitError, KeyError, OSError) as error:
        print(f"{names[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
