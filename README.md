# lenbandtrim

lenbandtrim is one recording channel of a wearable multi-electrode neural
recorder in SKY130 at 1.8 V. It amplifies local field potentials and spikes
by about 45 dB. Its low cut-off is set by MOS pseudo-resistors across the
feedback capacitors of a capacitive-feedback preamplifier and is held near
1.6 Hz in every channel by a 6-bit trim of the pseudo-resistor gate voltage.
A second amplifier sets the high cut-off, about 14 kHz in the spike setting
and about 280 Hz in the field-potential setting. A production trim
procedure, written in Python, finds the code of each channel at its corner.

The channel has two modes, chosen by the pin GDRIVE. In the specification's
mode (GDRIVE = 0) the trim DAC steps the gate voltage up from VCOARSE, a
ground-referenced voltage from outside; the trimmed low cut-off then holds
only at the supply and temperature of the trim. In the held mode
(GDRIVE = 1) a gate-drive reference, gate_ref, sets the coarse voltage from
a replica of the stack device on vcm and steps it by a PTAT current, so the
trimmed low cut-off holds within 1.3 % over 1.7 V to 1.9 V (run H3) and
within 0.8 Hz to 3.2 Hz from 0 C to 70 C. Both modes meet every row of the
specification and are signed off in a run each.

Every block is a hand-written SPICE subcircuit on the kit's devices
(cells/). Every leaf is drawn, one short Magic script a block (layout/:
preamp, amp2, trim_dac, gate_ref, bias and vcm, 268 752 um2 of leaves in
all), passes DRC and LVS in a sign-off configuration of its own with its
own row at three corners, and every channel bench simulates the
extractions (capacitance only). A Verilog-A model of the low cut-off
against trim code and temperature (models/lowcut.va), fitted at each corner
from block runs, agrees with the transistors within 3 %, and a 64-channel
spread on it is recorded in runs/.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the
electrical characteristics over the corners with the run behind each
figure, the trim and settling procedures, the spread before and after trim
and the curves.

## 1 Block diagram

```
                   VCOARSE (GDRIVE = 0: input, 0.150 V; GDRIVE = 1: monitor, open)
                      │             TRIM[5:0]    GDRIVE
                      │ VCOARSE node    │          │
 ┌────────────────────┴───┐  dac_ref ┌──┴──────────┴──┐
 │ gate_ref (GDRIVE = 1)  │◄─────────┤ trim_dac       │ vg = VCOARSE + code × step
 │ PTAT core, replica of  │  I_P     │ Rref off at    │ step: (VDD − VSG)/Rref × Rload/12  (GDRIVE = 0)
 │ 48 stack devices on    ├─────────►│ GDRIVE = 1     │       I_P × Rload/12, PTAT         (GDRIVE = 1)
 │ vcm, buffer, V_off     │ VCOARSE  └───────┬────────┘
 └──────────▲─────────────┘                  │ vg
            │ vcm       ┌────────────────────▼───────────────┐         ┌────────────────────────────┐
            │    IN  ──►│ preamp                             │ pre_out │ amp2                       │
            │    REF ──►│ Cin 20 pF, Cf 200 fF, PR stacks,   ├────────►│ R1 10 MΩ, R2 20 MΩ,        ├──► OUT
            │           │ cascoded current-mirror OTA  −100  │         │ Cs, Clfp (BAND)    −2      │
            │           └───────▲────────────────────────▲───┘         └──────▲───────────────▲─────┘
            │                   │ 1 µA                   │ vcm                │ 1 µA          │ vcm
            │    IBIAS ──► bias ┴────────────────────────┼────────────────────┘               │
            │    VDD   ──► vcm ──────────────────────────┴────────────────────────────────────┘
            └──────────────────┘
```

In the specification's mode gate_ref is off and its outputs are
high-impedance. The trim DAC sets its own unit current, (VDD − VSG)/Rref
with Rref of res_high_po like its load, so its step is 6.5 mV at slow,
8.0 mV at tt and 9.8 mV at fast (doc/trim_dac.rst). In the held mode the
DAC switches Rref off and gate_ref sinks a PTAT current I_P from the DAC's
reference diode, so the step is I_P × Rload/12 (6.9 mV, 7.7 mV and 9.0 mV);
gate_ref's buffer holds the VCOARSE node at vcm − VSG_rep − V_off, the
replica's voltage less a PTAT offset of about 19 steps, and sinks the DAC's
return current (doc/gate_ref.rst). A stack device then conducts
(I_rep/48) exp(−(code × step − V_off)/(n UT)), in which the thermal
voltage, the threshold and VDD cancel (the architecture, section 9.1).

## 2 Pins

The channel's pins are listed below (cells/channel.spice).

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V, 0 V |
| IN | analog input | recording electrode |
| REF | analog input | reference electrode |
| OUT | analog output | channel output around VDD/2, drives the digitiser (2.5 pF) |
| IBIAS | current input | 1 µA into the chip at every corner |
| VCOARSE | analog input (GDRIVE = 0) or output (GDRIVE = 1) | specification's mode: coarse gate voltage, 0.150 V at every corner; each channel returns 2.7 µA (slow) to 5.0 µA (fast) into it, the same at every code. Held mode: the channel's own coarse node, driven by gate_ref, a monitor left open |
| TRIM5 to TRIM0 | digital input | trim code, 0 to 63, MSB first |
| BAND | digital input | 0 selects the spike setting, 1 the field-potential setting |
| GDRIVE | digital input | 0 selects the specification's mode, 1 the held mode |

In the specification's mode VCOARSE is set at the pin with every channel
biased. The current out of the pin does not depend on the code, because the
trim DAC steers its unused current into a dump resistor that also returns to
VCOARSE. A chip of 64 channels joins their VCOARSE pins to one bench voltage,
whose source and wiring must stay at 10 Ω or less so that the 0.17 mA to
0.32 mA of 64 channels moves it by less than half a code (the datasheet,
section 5.1). In the held mode each channel's VCOARSE is its own node: the
pins stay apart and open, and no coarse source is needed.

## 3 Results

The figures below come from two sign-off runs of each mode, on this
machine (8 cores), not in a clean clone:

- runs S4 (specification's mode, GDRIVE = 0) and H2 (held mode, GDRIVE = 1)
  on commit 8714ec2: the preamp extracted (capacitance only), bias, vcm,
  trim_dac, gate_ref and amp2 as schematics with estimated wire loads.
  S4 ended SIGNOFF PASS in 6 min 41 s; H2 met every row in 9 min 51 s (its
  verdict read FAIL only because signoff/pending still listed four rows
  that no longer failed; they were taken out after the run).
- runs S5 and H3 on commit abe28f6: every leaf drawn and extracted
  (capacitance only), `signoff run signoff/lenbandtrim.toml` and `signoff
  run signoff/lenbandtrim_held.toml`. Both ended **SIGNOFF PASS**: every row
  of the specification at slow, tt and fast, 20 mismatch samples a corner,
  the held mode's own rows (lowcut_supply_hold_1v7 and _1v9,
  lowcut_test_to_body, gate_ref_startup), and every planted fault (2 and 3).
  They ran side by side with other jobs, 35 min and 38 min. In S5, 19
  operating points were solved again after a failed check (9 of them with
  the 1e-16 S shunt; the failure note "The channel's operating point lost
  at slow with the leaves extracted"); in H3, none.

Each block's own configuration (signoff/NAME.toml: DRC, LVS, extraction,
its row at three corners, its planted fault) ended SIGNOFF PASS on commit
f44f6d9: preamp, amp2, trim_dac, gate_ref, vcm and bias (the datasheet,
runs B1 to B6; doc/layout.rst).

Each row names the bench that made it; "–" is a figure that the run did not
give. The corners are slow (ss, 1.7 V, 0 C, resistors and capacitors high),
tt (1.8 V, 27 C) and fast (ff, 1.9 V, 70 C, resistors and capacitors low).
The rows marked "held:" are the held mode's own rows; the specification's
mode prints the same figures with no limit.

Each cell gives slow / tt / fast.

| Figure | Bench | Spec. mode, schematic S4 | Spec. mode, extracted S5 | Held mode, schematic H2 | Held mode, extracted H3 | Limit |
|---|---|---|---|---|---|---|
| Mid-band gain at 1 kHz (dB) | channel_ac | 44.99 / 44.91 / 44.80 | 44.98 / 44.91 / 44.80 | 45.01 / 44.94 / 44.80 | 45.01 / 44.94 / 44.80 | 43 to 48 |
| Gain of a 1 kHz, 100 µV tone, transient (dB) | channel_tran | 45.00 / 44.93 / 44.83 | 45.00 / 44.93 / 44.83 | 45.00 / 44.93 / 44.83 | 45.00 / 44.93 / 44.83 | 43 to 48 |
| Input-referred noise, 1 Hz to 10 kHz (µV rms) | noise | 3.90 / 4.12 / 4.43 | 3.90 / 4.12 / 4.43 | 3.92 / 4.13 / 4.43 | 3.92 / 4.13 / 4.43 | 8 (stretch 5 at tt) |
| Trimmed code | trim | 30 / 39 / 51 | 30 / 39 / 51 | 35 / 35 / 37 | 35 / 35 / 37 |  |
| Low cut-off after trim (Hz) | trim | 1.560 / 1.617 / 1.645 | 1.563 / 1.633 / 1.645 | 1.675 / 1.749 / 1.636 | 1.669 / 1.750 / 1.637 | 1.3 to 2.0 |
| Low cut-off before trim, code 32 (Hz) | trim | 1.02 / 8.28 / 100 | 1.03 / 8.28 / 100 | 3.21 / 3.42 / 4.22 | 3.2 / 3.43 / 4.22 | printed |
| Lowest low cut-off inside the trim's window (Hz) | trim | 0.0101 / 0.0108 / 0.117 | 0.012 / 0.0104 / 0.117 | 0.0106 / 0.0116 / 0.0113 | 0.0103 / 0.0113 / 0.0113 | 1 or lower |
| Highest low cut-off inside the trim's window (Hz) | trim | 179 / 197 / 185 | 179 / 197 / 185 | 188 / 199 / 195 | 192 / 175 / 195 | 60 or higher |
| High cut-off, spike setting (kHz) | channel_ac | 11.71 / 13.97 / 16.97 | 11.78 / 13.91 / 16.72 | 11.73 / 13.97 / 16.97 | 11.77 / 13.90 / 16.72 | 10 to 20 |
| High cut-off, field-potential setting (Hz) | channel_ac | 228 / 280 / 351 | 231 / 281 / 348 | 228 / 277 / 351 | 229 / 277 / 348 | 200 to 400 |
| Supply current, code 63 (µA) | supply | – / 43.5 / – | – / 43.5 / – | – / 44.6 / – | – / 44.5 / – | 100 at tt |
| Preamplifier phase margin (°) | preamp_loop | 93.6 / 90.8 / 87.6 | 93.9 / 91.1 / 87.9 | 93.6 / 90.8 / 87.6 | 93.9 / 91.2 / 88.0 | 55 |
| Second-amplifier phase margin (°) | amp2_loop | 84.3 / 82.1 / 78.6 | 86.2 / 83.8 / 80.3 | 84.3 / 82.1 / 78.6 | 86.2 / 83.8 / 80.3 | 55 |
| fL at 1.7 V, trimmed at the corner's supply (Hz) | supply_hold | 1.560 / 1.343 / 2.134 | 1.563 / 1.343 / 2.134 | 1.675 / 1.759 / 1.646 | 1.670 / 1.760 / 1.647 | held: 1.3 to 2.0 |
| fL at 1.9 V, trimmed at the corner's supply (Hz) | supply_hold | 4.389 / 1.962 / 1.645 | 4.425 / 1.951 / 1.645 | 1.648 / 1.739 / 1.636 | 1.649 / 1.741 / 1.637 | held: 1.3 to 2.0 |
| fL at 37 C, trimmed at 27 C (Hz) | test_to_body | – / 2.481 / – | – / 2.481 / – | – / 1.636 / – | – / 1.636 / – | held: 1.3 to 2.0 at tt |
| Lowest fL, 0 C to 70 C, trimmed at 37 C (Hz) | temperature | 0.355 / 0.280 / 0.232 | 0.355 / 0.279 / 0.233 | 1.552 / 1.559 / 1.632 | 1.551 / 1.559 / 1.634 | 0.8 (stretch) |
| Highest fL, 0 C to 70 C, trimmed at 37 C (Hz) | temperature | 4.780 / 5.862 / 7.073 | 4.874 / 5.882 / 7.072 | 2.085 / 2.253 / 2.558 | 2.078 / 2.255 / 2.560 | 3.2 (stretch) |
| VDD to OUT, 10 Hz / 1 kHz (dB) | psrr | -6.0, -6.0 / -6.1, -5.8 / -5.8, -5.7 | -6.0, -5.9 / -6.0, -6.0 / -5.8, -5.7 | -6.0, -6.0 / -6.0, -6.0 / -6.0, -6.0 | -6.0, -6.0 / -6.0, -6.0 / -5.8, -5.8 | printed |
| VDD to OUT − vcm, 10 Hz / 1 kHz (dB) | psrr | -62.9, -27.0 / -47.1, -27.8 / -37.7, -31.0 | -62.8, -26.4 / -62.5, -28.7 / -38.6, -30.3 | -62.9, -27.0 / -62.8, -29.5 / -58.8, -32.2 | -62.8, -26.4 / -62.5, -28.7 / -38.6, -32.0 | printed |
| Trim DAC step (mV) | trim_dac_block | 6.46 / 8.02 / 9.76 | 6.46 / 8.02 / 9.76 | 6.77 / 7.65 / 9.07 | 6.77 / 7.65 / 9.07 |  |
| Trim DAC worst DNL (LSB) | trim_dac_block | 0.010 / 0.008 / 0.007 | 0.010 / 0.008 / 0.007 | 0.011 / 0.008 / 0.007 | 0.011 / 0.008 / 0.007 | 0.5 (own) |
| Change of the VCOARSE current over the codes (nA) | trim_dac_block | 0.013 / 0.021 / 0.036 | 0.013 / 0.021 / 0.036 | 0.015 / 0.020 / 0.046 | 0.015 / 0.020 / 0.046 | 10 (own) |
| Settling after power-up (s) | settle | 2.000 / 2.000 / 2.000 | 2.000 / 2.000 / 2.000 | 2.000 / 2.000 / 2.000 | 2.000 / 2.000 / 2.000 | 10 (own) |
| Settling after −100 mV / +100 mV on IN (s) | settle | 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001 | 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001 | 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001 | 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001 | 10 (own) |
| Model against the transistors, worst of 3 codes (%) | model | 1.79 / 2.20 / 3.05 | 1.13 / 2.61 / 3.09 | 2.16 / 2.80 / 1.77 | 1.90 / 2.17 / 0.96 | 10 |
| gate_ref start-up, PTAT current 1 ms after the ramp (µA) | gate_ref_startup | – / – / – | – / – / – | 0.545 / 0.670 / 0.878 | 0.545 / 0.671 / 0.878 | held: 0.40 to 1.20 |

Mismatch, 20 samples a corner (row lowcut_trimmed_mismatch), low cut-off
after trim, slow / tt / fast: specification's mode 1.445–1.770 /
1.468–1.792 / 1.454–1.763 Hz (S4, schematic) and 1.443–1.758 / 1.432–1.760
/ 1.468–1.750 Hz (S5, extracted); held mode 1.428–1.726 / 1.445–1.763 /
1.466–1.749 Hz (H2) and 1.437–1.757 / 1.424–1.767 / 1.458–1.735 Hz (H3).
Every sample lies within 1.3 Hz to 2.0 Hz. Spread before trim (code 32),
sigma over mean of the 20 tt samples: 7.5 % (S4) and 6.5 % (S5) in the
specification's mode, 20.5 % (H2) and 24.7 % (H3) in the held mode, where
the mismatch of the replica, of R_off and of the PTAT mirrors moves the
whole channel's gate drive as well; the trim takes both out.

The noise includes the thermal noise of both pseudo-resistor stacks, which
the bench adds (section 5); at tt it is 1.74 µV of the 4.13 µV. The
extracted core's gain is about 0.55 dB below the schematic's, because the
drawing puts 13.4 fF of wiring beside each 200 fF Cf unit (doc/layout.rst).
The preamp's own configuration, `signoff run signoff/preamp.toml`, ends
SIGNOFF PASS: DRC with zero errors in the KLayout deck and in Magic's full
rules, an LVS match, the noise row at three corners and the planted layout
fault caught.

The main curves below come from runs S5 and H3 above (every leaf
extracted) and runs/spread.csv (the model), drawn by `make plots`
(`python3 tools/plots.py`, which reads build/signoff/lenbandtrim/spec and
build/signoff/lenbandtrim_held/spec); the layout plots by `make
layout-plot` (layout/plot.py). Each caption names its bench, its run
folder and which curves are the model's. The gain, trim curve, noise and
spread plots are of the specification's mode; the low cut-off against VDD
and against temperature show both modes.

![Gain against frequency at the trimmed code, both settings, three corners](doc/plots/gain.png)

![Low cut-off against trim code at three corners](doc/plots/lowcut_vs_code.png)

![Input-referred noise density at three corners](doc/plots/noise.png)

![Low cut-off of each mismatch sample before and after trim](doc/plots/lowcut_spread.png)

![Low cut-off at the trimmed code against VDD, both modes, three corners](doc/plots/lowcut_supply.png)

![Low cut-off against temperature with one code trimmed at 37 C, both modes, three corners](doc/plots/lowcut_temperature.png)

![Layout of the preamplifier core](doc/plots/preamp_layout.png)

The leaves take 268 752 µm² in all (the channel's top-level wiring is not
drawn): preamp 97 201, amp2 78 444, gate_ref 33 675, vcm 31 778, trim_dac
26 139 and bias 1 515 µm², each from its own sign-off run; their plots are
doc/plots/layout_NAME.png, and doc/layout.rst gives each block's floor plan,
matching, checks and planted fault.

## 4 Use

The project needs the sign-off command `signoff` of this machine, ngspice 45,
OpenVAF, Magic and the sky130A kit under `$PDK_ROOT`. Only a `signoff run`
whose last line reads SIGNOFF PASS is signed off. Two commands run everything;
each sets up first (tools/setup.sh, once, through build/setup.stamp):

```
make channel
make test
```

`make channel` draws the preamp core, then runs every bench at the typical
corner through `signoff sim`, in both modes of the channel (the
specification's, signoff/lenbandtrim.toml, and the held mode,
signoff/lenbandtrim_held.toml), and prints each row. `make test` runs the
Python tests and then `signoff run` on every configuration in signoff/,
which is what CI runs (.ci/run). Only a run whose last line reads SIGNOFF
PASS is signed off. While items stand in signoff/pending, the run of
signoff/lenbandtrim.toml ends SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make channel` | every bench at `CORNER` (default tt), preamp extracted, in both modes, or in one with `MODE=spec` or `MODE=held` |
| `make bench-NAME` | one bench in both modes, e.g. `make bench-trim CORNER=fast MODE=held` |
| `make test` | pytest, then `signoff run` on each configuration |
| `make layout` | every drawn block, build/layout/NAME.gds (layout/NAME.tcl) |
| `make model` | the low cut-off model compiled by OpenVAF, build/models/lowcut.osdi |
| `make spread` | 64 channels on the model at three corners, trimmed; the record in runs/spread.txt and runs/spread.csv |
| `make crossings` | block benches and the trim at the crossings of the ranges (doc/crossings.rst) |
| `make segments` | amp2 with R1 and R2 in 20 segments against the cell |
| `make plots`, `make layout-plot` | the curves in doc/plots/ from the last `signoff run` of both modes and runs/spread.csv, and every block's layout |

### 4.1 Trim procedure

The production trim (lenbandtrim/trim.py, lenbandtrim/curve.py) measures
the low cut-off against code at the corner of use, spike setting, with the
reference gain taken at 1 kHz at code 47. Codes whose low cut-off lies
outside 0.01 Hz to 200 Hz are recorded as bounds. The curve is halved from
codes 16 and 47, so that the end codes are measured only where the target
lies near them, about ten codes in all; the nominal trim of the trim bench
measures all 64. It picks, from two
measured neighbours that bracket 1.6 Hz, the code nearest 1.6 Hz on a log
scale. On a complete, valid curve that does not bracket 1.6 Hz it takes the
measured code nearest 1.6 Hz and reports that the target lies outside the
curve. A missing, garbled, stale or non-monotonic curve is an error.

### 4.2 Settling procedure

A pseudo-resistor stack passes only about UT/R once its ends are apart
(51 fA at 500 GΩ), so after power-up, or after an overload that drives the
preamp's output low, an OTA input would return to VCM at a few mV/s. The
channel is therefore settled from its pins: hold TRIM at code 0 for 2 s,
then apply the trimmed code. Code 0 puts each stack near 5 GΩ to 12 GΩ. The
settle rows count the channel as settled when pre_out, OUT and both OTA
inputs stay within 5 mV of their final values (the operating point at the
trimmed code, solved in the same run), no sooner than the switch to the
trimmed code. In both modes every node then lies within a few mV of its
final value at the switch, so each settling time equals the 2 s hold
(settle bench, lenbandtrim/settle.py; the datasheet, section 7, with the
power-up waveforms at slow).

## 5 Status

Runs S5 and H3 of section 3 (every leaf extracted) meet every row of both
modes, and signoff/pending holds no row of the channel; it lists the
digitiser's locked rows, cells and planted faults, none of them built yet
(the architecture, section 10). .ci/run in a fresh clone of commit
c315a84 with an empty HOME ended green in 45 min 9 s and 280 CPU-minutes:
every configuration in signoff/ (both channel modes and the six blocks)
ended SIGNOFF PASS (doc/ci_time.rst, section 6). That is beyond the
20 minutes and 120 CPU-minutes on 8 cores that CI aims at (the
architecture, section 9.4).

| Item | Status |
|---|---|
| stretch rows, specification's mode | the temperature rows miss (0.23 Hz to 7.07 Hz over the corners, trimmed at 37 C, against 0.8 Hz to 3.2 Hz; run S4); the noise stretch row is met (4.12 µV against 5 µV at tt) |
| stretch rows, held mode | the temperature rows are met (1.55 Hz to 2.56 Hz over the corners, run H2); the noise stretch row is met (4.13 µV at tt) |
| leaves drawn | all six (preamp, amp2, trim_dac, gate_ref, bias, vcm), each SIGNOFF PASS in its own configuration; the channel's configurations simulate every extraction |

The channel has no on-chip logic, so there is no RTL bench, OpenROAD flow or
logic fault.

### 5.1 What is not simulated, and what the benches add

- The kit's transistor model gives the pseudo-resistors, which work with no
  drain voltage, almost none of their thermal noise (tnoimod = 1, and
  ngspice's BSIM4 floors Id/Vds at 1 nS in the channel noise). Every noise
  bench therefore adds each stack's thermal noise, 4kT times the real part
  of its admittance: a replica stack in the bench, biased at the channel's
  trimmed operating point (vg, both ends and both wells), gives Re(Y) at
  1 Hz, and a noisy resistor of 1/Re(Y) with a noiseless resistor of
  −1/Re(Y) in parallel goes across each stack, so the circuit's admittance
  is unchanged (lenbandtrim/noise.py). The benches print the split of the
  noise power by device group as notes.
- The kit's models have gate tunnelling switched off, so gate leakage
  through the pseudo-resistors is not simulated.
- Magic's sky130 extraction gives no n-well diode, so the four pseudo-resistor
  wells' diodes and that of gate_ref's replica wells on vcm sit in
  cells/channel.spice with the drawn areas. The well of gate_ref's buffer
  pair lies on an inner node (tail) with no port, so its diode is not
  simulated.
- Magic counts the metal 4 over metal 3 inside each MIM unit, about 5.7 %
  of every unit, Cin and Cf alike (doc/layout.rst). amp2's Cs and Clfp are
  sized so that their extraction, with that count, centres the high
  cut-offs; the schematic alone reads about 7 % (spike) and 5 % (field
  potential) higher (doc/crossings.rst, doc/layout_amp2.rst).
- Both channel configurations give ngspice a shunt of 1e-17 S from every
  node to ground (gshunt) beside gmin, and the trim solves again, with other
  settings, an operating point that fails its check; without them some
  operating points of the slow corner were lost once the leaves were
  extracted (the failure note "The channel's operating point lost at slow
  with the leaves extracted").

## 6 Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the channel's datasheet |
| doc/model.rst | the low cut-off model: equations, block runs, fit, agreement, spread |
| doc/design_review.rst | findings of the plan's review and of the first cut's review, with the test or run that shows each |
| doc/preamp.rst | preamplifier, OTA and pseudo-resistor stacks |
| doc/layout.rst | drawing of every leaf (the preamp core there, each other block in doc/layout_NAME.rst): floor plan, matching, checks, planted fault, area |
| doc/amp2.rst | second amplifier and VCM |
| doc/trim_dac.rst | trim DAC, VCOARSE placement and trim window |
| doc/gate_ref.rst | gate-drive reference of the held mode: law, circuit, block and channel figures |
| doc/crossings.rst | block benches at the crossings of the ranges |
| doc/ci_time.rst | time of one code evaluation and of the CI run |
| doc/failures/ | one note per design failure met, with cause and fix |
| runs/ | recorded runs outside CI, with the command that made them |
