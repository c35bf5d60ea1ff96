# lenbandtrim

lenbandtrim is one recording channel of a wearable multi-electrode neural
recorder in SKY130 at 1.8 V. It amplifies local field potentials and spikes
by about 45.5 dB. Its low cut-off is set by MOS pseudo-resistors across the
feedback capacitors of a capacitive-feedback preamplifier and is held near
1.6 Hz in every channel by a 6-bit trim of the pseudo-resistor gate voltage.
A second amplifier sets the high cut-off, about 14 kHz in the spike setting
and about 280 Hz in the field-potential setting. A production trim
procedure, written in Python, finds the code of each channel at its corner.

Every block is a hand-written SPICE subcircuit on the kit's devices
(cells/), simulated in ngspice as transistors. No block is drawn yet.

## 1 Block diagram

```
                 VCOARSE ──┐      TRIM[5:0]
                           ▼         │
                      ┌─────────────────┐
                      │ trim_dac        │ vg = VCOARSE + 9.7 mV × code
                      └────────┬────────┘
                               │ vg
        ┌──────────────────────▼─────────────┐         ┌────────────────────────────┐
 IN  ──►│ preamp                             │ pre_out │ amp2                       │
 REF ──►│ Cin 20 pF, Cf 200 fF, PR stacks,   ├────────►│ R1 10 MΩ, R2 20 MΩ,        ├──► OUT
        │ cascoded current-mirror OTA  −100  │         │ Cs, Clfp (BAND)    −2      │
        └───────▲────────────────────────▲───┘         └──────▲───────────────▲─────┘
                │ 1 µA                   │ vcm                │ 1 µA          │ vcm
 IBIAS ──► bias ┴────────────────────────┼────────────────────┘               │
 VDD   ──► vcm ──────────────────────────┴────────────────────────────────────┘
```

## 2 Pins

The channel's pins are listed below (cells/channel.spice).

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V, 0 V |
| IN | analog input | recording electrode |
| REF | analog input | reference electrode |
| OUT | analog output | channel output around VDD/2, drives the digitiser (2.5 pF) |
| IBIAS | current input | 1 µA into the chip at every corner |
| VCOARSE | analog input | coarse gate voltage, 0.220 V at every corner; each channel returns 5.2 µA into it at every code |
| TRIM5 to TRIM0 | digital input | trim code, 0 to 63, MSB first |
| BAND | digital input | 0 selects the spike setting, 1 the field-potential setting |

VCOARSE is set at the pin with every channel biased. The current out of the
pin does not depend on the code, because the trim DAC steers its unused
current into a dump resistor that also returns to VCOARSE.

## 3 Results at typical

The figures below are from `signoff run signoff/lenbandtrim.toml`, typical
corner (tt, 1.8 V, 27 C), on the schematic. Each row names the bench that
made it. Results at the slow and fast corners, and every row that is not met,
are listed in section 5.

| Figure | Value at tt | Limit | Bench |
|---|---|---|---|
| Mid-band gain at 1 kHz | 45.50 dB | 43 dB to 48 dB | channel_ac |
| Gain of a 1 kHz, 100 µV tone, transient | 45.48 dB | 43 dB to 48 dB | channel_tran |
| Input-referred noise, 1 Hz to 10 kHz, spike setting | 3.72 µV rms | 8 µV (stretch 5 µV) | noise |
| Low cut-off after trim (code 25) | 1.79 Hz | 1.3 Hz to 2.0 Hz | trim |
| Low cut-off after trim, 20 mismatch samples | 1.41 Hz to 1.84 Hz | 1.3 Hz to 2.0 Hz | trim |
| Low cut-off before trim (code 32) | 0.249 Hz | printed | trim |
| Spread before trim, sigma/mean, 20 samples | 0.146 | printed | trim |
| Lowest low cut-off over the codes | 0.012 Hz | 1 Hz or lower | trim |
| Highest low cut-off over the codes | 176 Hz | 60 Hz or higher | trim |
| High cut-off, spike setting | 14.27 kHz | 10 kHz to 20 kHz | channel_ac |
| High cut-off, field-potential setting | 284 Hz | 200 Hz to 400 Hz | channel_ac |
| Supply current, code 63 | 45.7 µA | 100 µA | supply |
| Preamplifier phase margin | 90.6 ° | 55 ° | preamp_loop |
| Second-amplifier phase margin, worse setting | 82.2 ° | 55 ° | amp2_loop |
| Output offset from VCM, 3 sigma of 20 samples, before and after trim | 44.3 mV, 44.3 mV | printed | trim |
| Low cut-off from 0 C to 70 C, trimmed at 37 C | 0.18 Hz to 10.3 Hz | 0.8 Hz to 3.2 Hz (stretch) | temperature |

The main curves below come from the same run (schematic), drawn by
`make plots` (tools/plots.py).

![Gain against frequency at the trimmed code, both settings, three corners](doc/plots/gain.png)

![Low cut-off against trim code at three corners](doc/plots/lowcut_vs_code.png)

![Input-referred noise density at three corners](doc/plots/noise.png)

![Low cut-off of each mismatch sample before and after trim](doc/plots/lowcut_spread.png)

## 4 Use

The project needs the sign-off command `signoff` of this machine, ngspice 45
and the sky130A kit under `$PDK_ROOT`. Set up, then run the whole channel at
typical:

```
bash tools/setup.sh
make channel
```

`make channel` runs every bench at the typical corner through `signoff sim`
and prints each row. `make test` runs the Python tests and then
`signoff run` on every configuration in signoff/, which is what CI runs
(.ci/run). Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in signoff/pending, the run ends SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make channel` | every bench at `CORNER` (default tt), schematic |
| `make bench-NAME` | one bench, e.g. `make bench-trim CORNER=fast` |
| `make test` | pytest, then `signoff run` on each configuration |
| `make segments` | amp2 with R1 and R2 in 20 segments against the cell |
| `make plots` | the datasheet curves in doc/plots/ from the last `signoff run` |

## 5 Status

The run ends SIGNOFF OPEN on the schematic. Every binding row is met at
tt, slow and fast, and in every mismatch sample, except the ones below.
signoff/pending lists them, with every part of the specification that is
not built yet, and CI prints it.

| Item | Status |
|---|---|
| lowcut_tuning_low at fast | unmet: the lowest low cut-off is 1.55 Hz against 1 Hz or lower, because junction leakage at the far end of each pseudo-resistor stack caps its resistance at 70 C |
| model_agreement | the Verilog-A model and its bench are not built yet |
| stretch rows | the temperature rows miss (0.11 Hz to 10.3 Hz over the corners); the noise stretch row is met |
| not built | drawn and extracted preamp core, its analog configuration and layout fault, the Verilog-A model, the model circuit fault, the 64-channel spread on the model, the datasheet |

The figures at the three corners are below (`signoff run`, schematic).

| Row | slow | tt | fast |
|---|---|---|---|
| gain (dB) | 45.51 | 45.50 | 45.45 |
| function, transient (dB) | 45.49 | 45.48 | 45.46 |
| noise (µV rms) | 3.57 | 3.72 | 3.97 |
| low cut-off after trim (Hz) | 1.60 | 1.79 | 1.62 |
| after trim, 20 samples (Hz) | 1.34 to 1.80 | 1.41 to 1.84 | 1.58 to 1.62 |
| lowest low cut-off (Hz) | 0.011 | 0.012 | 1.55 (unmet) |
| highest low cut-off (Hz) | 66.7 | 176 | 173 |
| high cut-off, spike (kHz) | 11.98 | 14.27 | 17.62 |
| high cut-off, field potential (Hz) | 234 | 284 | 360 |
| amp2 phase margin (°) | 84.4 | 82.2 | 78.6 |
| preamp phase margin (°) | 93.5 | 90.6 | 87.3 |

The noise figure comes from .noise on the schematic. The kit's transistor
model gives the pseudo-resistors, which work with no drain voltage, about a
hundredth of their expected thermal noise, so the figure leaves out about
1.6 µV (estimate) that both stacks add. The kit's models have gate
tunnelling switched off, so gate leakage through the pseudo-resistors is not
simulated either.

## 6 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's review, with the test or run that shows each |
| doc/preamp.rst | preamplifier, OTA and pseudo-resistor stacks |
| doc/amp2.rst | second amplifier and VCM |
| doc/trim_dac.rst | trim DAC, VCOARSE placement and trim window |
| doc/ci_time.rst | time of one code evaluation and of the CI run |
| doc/failures/ | one note per design failure met, with cause and fix |
