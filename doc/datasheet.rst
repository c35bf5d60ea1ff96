..
   ----------------------------------------------------------------------------
   datasheet.rst    lenbandtrim recording channel
   ----------------------------------------------------------------------------

==============================================================
lenbandtrim: trimmed low-cut recording channel, SKY130, 1.8 V
==============================================================

1 Description
=============

lenbandtrim is one recording channel of a wearable multi-electrode neural
recorder. It amplifies the difference between a recording electrode (IN)
and a reference electrode (REF) by 45 dB, with a low cut-off of 1.6 Hz held
in every channel by a 6-bit trim, and a high cut-off of 14 kHz for spikes or
280 Hz for local field potentials (BAND). It runs from 1.7 V to 1.9 V over
0 C to 70 C and draws 43.5 uA.

- Capacitive-feedback preamplifier, gain -100 (Cin 20 pF, Cf 200 fF), with
  MOS pseudo-resistor stacks across Cf; its core (capacitors, stacks, OTA)
  is drawn, passes DRC and LVS, and is simulated from its extraction.
- 6-bit current-steering trim DAC on the stacks' gate line: the low cut-off
  reaches 1 Hz or lower and 60 Hz or higher at every corner, and a code
  moves it by 1.2 to 1.27 times. Code 0 lies above the trim's 0.01 Hz to
  200 Hz window at every corner, and code 63 below it at every corner but
  fast in the specification's mode. In the specification's mode at fast,
  code 0 leaves no passband.
- Second amplifier, gain -2, sets the high cut-off; BAND switches the band.
- Production trim procedure in Python (lenbandtrim/trim.py), the same code
  for the transistor benches, the model and a tester's list of codes.
- A behavioural Verilog-A model of the low cut-off against code and
  temperature (models/lowcut.va), within 3 % of the transistors.
- Two modes (GDRIVE). The specification's mode takes a coarse gate voltage
  at VCOARSE from outside. The held mode sets it inside from a replica of
  the stack device on vcm, stepped by a PTAT current (gate_ref), so the
  trimmed low cut-off holds within 1.3 % from 1.7 V to 1.9 V (run H3) and
  within the stretch window of 0.8 Hz to 3.2 Hz from 0 C to 70 C. Both modes
  meet the specification's rows; each has its own sign-off run.

No on-chip logic: the trim code and BAND are static pins.

2 Pins
======

=================  ==============  ==============================================
Pin                Type            Function
=================  ==============  ==============================================
VDD, VSS           supply          1.7 V to 1.9 V, 0 V
IN                 analog input    recording electrode
REF                analog input    reference electrode
OUT                analog output   channel output about VDD/2; drives 2.5 pF
IBIAS              current input   1 uA into the chip at every corner
VCOARSE            analog input    GDRIVE = 0: coarse gate voltage, 0.150 V at every
                   (GDRIVE = 0),   corner; 2.7 uA (slow) to 5.0 uA (fast) out of the
                   output          pin, the same at every code (0.036 nA change).
                   (GDRIVE = 1)    GDRIVE = 1: the channel's own coarse node, driven
                                   by gate_ref; a monitor, left open
TRIM5 to TRIM0     digital input   trim code 0 to 63, MSB first, VDD or VSS
BAND               digital input   0: spike setting, 1: field-potential setting
GDRIVE             digital input   0: specification's mode, 1: held mode
=================  ==============  ==============================================

3 Block diagram
===============

::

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
                │    IN  ──►│ preamp (drawn)                     │ pre_out │ amp2                       │
                │    REF ──►│ Cin 20 pF, Cf 200 fF, PR stacks,   ├────────►│ R1 10 MΩ, R2 20 MΩ,        ├──► OUT
                │           │ cascoded current-mirror OTA  −100  │         │ Cs, Clfp (BAND)    −2      │
                │           └───────▲────────────────────────▲───┘         └──────▲───────────────▲─────┘
                │                   │ 1 µA                   │ vcm                │ 1 µA          │ vcm
                │    IBIAS ──► bias ┴────────────────────────┼────────────────────┘               │
                │    VDD   ──► vcm ──────────────────────────┴────────────────────────────────────┘
                └──────────────────┘

GDRIVE = 0, the specification's mode: gate_ref is off and its outputs are
high-impedance; the DAC's unit current is (VDD - VSG)/Rref / 12, so its step
is 6.5 mV (slow), 8.0 mV (tt) and 9.8 mV (fast), and vg = VCOARSE + code x
step. GDRIVE = 1, the held mode: the DAC switches Rref off, gate_ref sinks
its PTAT current I_P from the DAC's reference diode (step I_P x Rload / 12:
6.9 mV, 7.7 mV and 9.0 mV), and its buffer holds the VCOARSE node at vcm -
VSG_rep - V_off, a replica of 48 stack devices at I_rep less a PTAT offset
of about 19 steps, so a stack device conducts (I_rep / 48) exp(-(code x
step - V_off)/(n UT)): UT, the threshold and VDD cancel (the architecture,
section 9.1; doc/gate_ref.rst).

**VCOARSE on a chip of 64 channels.** In the specification's mode all 64
VCOARSE pins join one bench voltage of 0.150 V, whose source and wiring
must stay at 10 Ohm or less so that the 175 uA to 317 uA of 64 channels
moves it by less than half a code (section 5.1). In the held mode each
channel's VCOARSE is its own node, driven by its own gate_ref: the pins
stay apart and open, and no coarse source is needed.

Block notes: doc/preamp.rst, doc/trim_dac.rst, doc/gate_ref.rst, doc/amp2.rst, doc/layout.rst,
doc/model.rst.

4 Conditions and runs
=====================

Corners: **slow** ss, 1.7 V, 0 C, resistors and capacitors high; **tt**
1.8 V, 27 C; **fast** ff, 1.9 V, 70 C, resistors and capacitors low. Every
bench drives IN and REF through an electrode of 10 kOhm in series with
1 nF || 100 MOhm, IBIAS through 100 MOhm, VCOARSE through 100 Ohm, the
digital pins through 1 kOhm, and loads OUT with 2.5 pF. The whole channel
is trimmed first at the corner and sample it runs at.

The figures come from these runs; each row below names its run and its
netlist: **extracted** (the preamp core from its Magic extraction,
capacitance only, the other blocks as schematics), **schematic** or
**model** (the compiled Verilog-A model).

====  =====================================================================  ===========
Run   Command                                                                Commit
====  =====================================================================  ===========
S1    ``signoff run signoff/lenbandtrim.toml`` (make signoff): SIGNOFF       37341f7
      PASS, 19 of 19 rows, 2 of 2 planted faults
S2    ``signoff run signoff/preamp.toml`` (make signoff): SIGNOFF PASS,      37341f7
      DRC, LVS, extraction, noise of the core alone, layout fault
M1    ``signoff sim signoff/lenbandtrim.toml model --corner                  6c5db7e
      tt,slow,fast --out build/datasheet_model``: the model bench
SP    ``make spread`` (runs/spread.txt): 64 channels on the model            194cfa7
S3    ``signoff run signoff/lenbandtrim.toml``, specification's mode:        41d2ed8
      SIGNOFF FAIL, 4 of 60 mismatch runs without a value (section 13)
H1    ``signoff run signoff/lenbandtrim_held.toml``, held mode (section      41d2ed8
      13 gives how far it got)
HB    ``signoff sim signoff/lenbandtrim_held.toml BENCH --corner C           e94b739
      --samples 0``, held mode bench by bench (gate_ref's devices as in
      41d2ed8; doc/gate_ref.rst, doc/model.rst)
S4    ``signoff run signoff/lenbandtrim.toml``, specification's mode:        8714ec2
      SIGNOFF PASS, every row, 2 of 2 planted faults
H2    ``signoff run signoff/lenbandtrim_held.toml``, held mode: every row    8714ec2
      met, 3 of 3 planted faults (section 13)
S5    ``signoff run signoff/lenbandtrim.toml``, every leaf extracted         abe28f6
H3    ``signoff run signoff/lenbandtrim_held.toml``, every leaf extracted    abe28f6
B1    ``signoff run signoff/preamp.toml``: SIGNOFF PASS                      f44f6d9
B2    ``signoff run signoff/amp2.toml``: SIGNOFF PASS                        f44f6d9
B3    ``signoff run signoff/trim_dac.toml``: SIGNOFF PASS                    f44f6d9
B4    ``signoff run signoff/gate_ref.toml``: SIGNOFF PASS                    f44f6d9
B5    ``signoff run signoff/vcm.toml``: SIGNOFF PASS                         f44f6d9
B6    ``signoff run signoff/bias.toml``: SIGNOFF PASS                        f44f6d9
V1    ``signoff sim signoff/lenbandtrim.toml trim_dac_block --corner C       206fb1d
      --out build/rep_dac_C`` for C = tt, slow, fast: the DAC block
P1    ``signoff sim signoff/lenbandtrim.toml psrr --corner tt --samples 0    34ab1d9
      --out build/rep_psrr_tt``: supply rejection
T1    ``signoff sim signoff/lenbandtrim.toml settle --corner tt --samples    c195c28
      0 --out build/rep_settle_tt``: settling
T2    the same at ``--corner slow --out build/rep_settle_slow``              c195c28
T3    the same at ``--corner fast --out build/rep_settle_fast``              d98fd23
P2    run P1 at ``--corner slow --out build/rep_psrr_slow``                  d98fd23
P3    run P1 at ``--corner fast --out build/rep_psrr_fast``                  3365a4a
====  =====================================================================  ===========

The channel's circuits did not change between 37341f7 and 194cfa7; the
later commits touch the model, its benches, the plots and the documents.
Runs V1, P1 to P3 and T1 to T3 come after amp2's Cs and Clfp were enlarged
(e1a82ba) and the held mode's channel side was added, and run the
specification's mode (GDRIVE = 0) with the gate_ref cell, which is not yet
in the project, replaced by an empty subcircuit: the cell is off in this
mode, but its loading of the VCOARSE and dac_ref nodes is not in these
figures. No held-mode figure is given for the same reason. The psrr and
settle benches did not change between the commits of runs P1 to P3 and
T1 to T3 (c195c28 onwards for settle, c8db462 onwards for psrr).
signoff labels every row of this configuration "on the schematic" (its
kind is models), while the run's notes and its netlists/preamp.spice show
that the preamp core is its extraction; the figures below say so.

5 Electrical characteristics
============================

Both modes side by side, each from two runs: S4 and H2 (commit 8714ec2,
the preamp extracted, the other blocks schematic with estimated wire
loads) and S5 and H3 (commit abe28f6, every leaf extracted, capacitance
only). S4, S5 and H3 ended SIGNOFF PASS; H2 met every row (its verdict read
FAIL only for four pending rows that no longer failed, taken out after it).
"–" is a figure that the run does not give (the supply row runs at tt
only, test_to_body at tt only, the start-up row in the held mode only).
Each cell gives slow / tt / fast. Runs S3 and H1 (commit 41d2ed8) came
before gate_ref's cascode bias was redrawn and the trim's search changed;
section 13 gives what they left open.

.. list-table:: Both modes, schematic (S4, H2) and every leaf extracted (S5, H3)
   :header-rows: 1
   :widths: 24 10 14 14 14 14 10

   * - Characteristic
     - Bench
     - Spec. mode, S4
     - Spec. mode, S5
     - Held mode, H2
     - Held mode, H3
     - Limit
   * - Mid-band gain at 1 kHz (dB)
     - channel_ac
     - 44.99 / 44.91 / 44.80
     - 44.98 / 44.91 / 44.80
     - 45.01 / 44.94 / 44.80
     - 45.01 / 44.94 / 44.80
     - 43 to 48
   * - Gain of a 1 kHz, 100 µV tone, transient (dB)
     - channel_tran
     - 45.00 / 44.93 / 44.83
     - 45.00 / 44.93 / 44.83
     - 45.00 / 44.93 / 44.83
     - 45.00 / 44.93 / 44.83
     - 43 to 48
   * - Input-referred noise, 1 Hz to 10 kHz (µV rms)
     - noise
     - 3.90 / 4.12 / 4.43
     - 3.90 / 4.12 / 4.43
     - 3.92 / 4.13 / 4.43
     - 3.92 / 4.13 / 4.43
     - 8 (stretch 5 at tt)
   * - Trimmed code
     - trim
     - 30 / 39 / 51
     - 30 / 39 / 51
     - 35 / 35 / 37
     - 35 / 35 / 37
     - -
   * - Low cut-off after trim (Hz)
     - trim
     - 1.560 / 1.617 / 1.645
     - 1.563 / 1.633 / 1.645
     - 1.675 / 1.749 / 1.636
     - 1.669 / 1.750 / 1.637
     - 1.3 to 2.0
   * - Low cut-off before trim, code 32 (Hz)
     - trim
     - 1.02 / 8.28 / 100
     - 1.03 / 8.28 / 100
     - 3.21 / 3.42 / 4.22
     - 3.2 / 3.43 / 4.22
     - printed
   * - Lowest low cut-off inside the trim's window (Hz)
     - trim
     - 0.0101 / 0.0108 / 0.117
     - 0.012 / 0.0104 / 0.117
     - 0.0106 / 0.0116 / 0.0113
     - 0.0103 / 0.0113 / 0.0113
     - 1 or lower
   * - Highest low cut-off inside the trim's window (Hz)
     - trim
     - 179 / 197 / 185
     - 179 / 197 / 185
     - 188 / 199 / 195
     - 192 / 175 / 195
     - 60 or higher
   * - High cut-off, spike setting (kHz)
     - channel_ac
     - 11.71 / 13.97 / 16.97
     - 11.78 / 13.91 / 16.72
     - 11.73 / 13.97 / 16.97
     - 11.77 / 13.90 / 16.72
     - 10 to 20
   * - High cut-off, field-potential setting (Hz)
     - channel_ac
     - 228 / 280 / 351
     - 231 / 281 / 348
     - 228 / 277 / 351
     - 229 / 277 / 348
     - 200 to 400
   * - Supply current, code 63 (µA)
     - supply
     - – / 43.5 / –
     - – / 43.5 / –
     - – / 44.6 / –
     - – / 44.5 / –
     - 100 at tt
   * - Preamplifier phase margin (°)
     - preamp_loop
     - 93.6 / 90.8 / 87.6
     - 93.9 / 91.1 / 87.9
     - 93.6 / 90.8 / 87.6
     - 93.9 / 91.2 / 88.0
     - 55
   * - Second-amplifier phase margin (°)
     - amp2_loop
     - 84.3 / 82.1 / 78.6
     - 86.2 / 83.8 / 80.3
     - 84.3 / 82.1 / 78.6
     - 86.2 / 83.8 / 80.3
     - 55
   * - fL at 1.7 V, trimmed at the corner's supply (Hz)
     - supply_hold
     - 1.560 / 1.343 / 2.134
     - 1.563 / 1.343 / 2.134
     - 1.675 / 1.759 / 1.646
     - 1.670 / 1.760 / 1.647
     - held: 1.3 to 2.0
   * - fL at 1.9 V, trimmed at the corner's supply (Hz)
     - supply_hold
     - 4.389 / 1.962 / 1.645
     - 4.425 / 1.951 / 1.645
     - 1.648 / 1.739 / 1.636
     - 1.649 / 1.741 / 1.637
     - held: 1.3 to 2.0
   * - fL at 37 C, trimmed at 27 C (Hz)
     - test_to_body
     - – / 2.481 / –
     - – / 2.481 / –
     - – / 1.636 / –
     - – / 1.636 / –
     - held: 1.3 to 2.0 at tt
   * - Lowest fL, 0 C to 70 C, trimmed at 37 C (Hz)
     - temperature
     - 0.355 / 0.280 / 0.232
     - 0.355 / 0.279 / 0.233
     - 1.552 / 1.559 / 1.632
     - 1.551 / 1.559 / 1.634
     - 0.8 (stretch)
   * - Highest fL, 0 C to 70 C, trimmed at 37 C (Hz)
     - temperature
     - 4.780 / 5.862 / 7.073
     - 4.874 / 5.882 / 7.072
     - 2.085 / 2.253 / 2.558
     - 2.078 / 2.255 / 2.560
     - 3.2 (stretch)
   * - VDD to OUT, 10 Hz / 1 kHz (dB)
     - psrr
     - -6.0, -6.0 / -6.1, -5.8 / -5.8, -5.7
     - -6.0, -5.9 / -6.0, -6.0 / -5.8, -5.7
     - -6.0, -6.0 / -6.0, -6.0 / -6.0, -6.0
     - -6.0, -6.0 / -6.0, -6.0 / -5.8, -5.8
     - printed
   * - VDD to OUT − vcm, 10 Hz / 1 kHz (dB)
     - psrr
     - -62.9, -27.0 / -47.1, -27.8 / -37.7, -31.0
     - -62.8, -26.4 / -62.5, -28.7 / -38.6, -30.3
     - -62.9, -27.0 / -62.8, -29.5 / -58.8, -32.2
     - -62.8, -26.4 / -62.5, -28.7 / -38.6, -32.0
     - printed
   * - Trim DAC step (mV)
     - trim_dac_block
     - 6.46 / 8.02 / 9.76
     - 6.46 / 8.02 / 9.76
     - 6.77 / 7.65 / 9.07
     - 6.77 / 7.65 / 9.07
     - -
   * - Trim DAC worst DNL (LSB)
     - trim_dac_block
     - 0.010 / 0.008 / 0.007
     - 0.010 / 0.008 / 0.007
     - 0.011 / 0.008 / 0.007
     - 0.011 / 0.008 / 0.007
     - 0.5 (own)
   * - Change of the VCOARSE current over the codes (nA)
     - trim_dac_block
     - 0.013 / 0.021 / 0.036
     - 0.013 / 0.021 / 0.036
     - 0.015 / 0.020 / 0.046
     - 0.015 / 0.020 / 0.046
     - 10 (own)
   * - Settling after power-up (s)
     - settle
     - 2.000 / 2.000 / 2.000
     - 2.000 / 2.000 / 2.000
     - 2.000 / 2.000 / 2.000
     - 2.000 / 2.000 / 2.000
     - 10 (own)
   * - Settling after −100 mV / +100 mV on IN (s)
     - settle
     - 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001
     - 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001
     - 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001
     - 2.001, 2.001 / 2.001, 2.001 / 2.001, 2.001
     - 10 (own)
   * - Model against the transistors, worst of 3 codes (%)
     - model
     - 1.79 / 2.20 / 3.05
     - 1.13 / 2.61 / 3.09
     - 2.16 / 2.80 / 1.77
     - 1.90 / 2.17 / 0.96
     - 10
   * - gate_ref start-up, PTAT current 1 ms after the ramp (µA)
     - gate_ref_startup
     - – / – / –
     - – / – / –
     - 0.545 / 0.670 / 0.878
     - 0.545 / 0.671 / 0.878
     - held: 0.40 to 1.20

Low cut-off after trim over the 20 mismatch samples a corner, slow / tt /
fast: specification's mode 1.445-1.770 / 1.468-1.792 / 1.454-1.763 Hz (S4)
and 1.443-1.758 / 1.432-1.760 / 1.468-1.750 Hz (S5); held mode
1.428-1.726 / 1.445-1.763 / 1.466-1.749 Hz (H2) and 1.437-1.757 /
1.424-1.767 / 1.458-1.735 Hz (H3). Every sample lies within 1.3 Hz to
2.0 Hz. Spread before trim (code 32), sigma over mean of the 20 tt samples:
7.5 % (S4) and 6.5 % (S5), 20.5 % (H2) and 24.7 % (H3); in the held mode
the mismatch of the replica, of R_off and of the PTAT mirrors moves the
whole channel's gate drive as well, and the trim takes both out.

The rows of the held mode's own limits (1.3 Hz to 2.0 Hz at 1.7 V and
1.9 V, trimmed at the corner's supply; 1.3 Hz to 2.0 Hz at 37 C, trimmed at
27 C; the start-up window 0.40 uA to 1.20 uA) are printed in the
specification's mode with no limit. gate_ref's PTAT current sunk from
dac_ref and its own supply current in the held mode come from its block
deck, bench by bench (run HB, before the cascode bias was redrawn):
0.553 / 0.673 / 0.875 uA and 0.97 / 1.16 / 1.49 uA at slow / tt / fast;
doc/gate_ref.rst.

The table below is the specification's mode's earlier sign-off run S1
(commit 37341f7, before gate_ref and before amp2's Cs and Clfp were
centred), kept for comparison; the new draws of the mismatch samples and
the repair of amp2 explain the differences from run S4.

Minimum and maximum are over the three corners; typical is tt.

=============================================  =======  =======  =======  ======  ===========  ======  ===========
Characteristic                                 Min      Typ      Max      Unit    Limit        Run     Netlist
=============================================  =======  =======  =======  ======  ===========  ======  ===========
Mid-band gain at 1 kHz                         44.80    44.95    45.01    dB      43 to 48     S1      extracted
                                               (fast)            (slow)
Gain of a 100 uV, 1 kHz tone, transient        44.83    44.93    45.00    dB      43 to 48     S1      extracted
Input-referred noise, 1 Hz to 10 kHz           3.92     4.13     4.44     uV rms  8            S1      extracted
                                               (slow)            (fast)
Noise of the preamp core alone                 3.98     4.17     4.46     uV rms  8            S2      extracted
Low cut-off after trim                         1.550    1.617    1.654    Hz      1.3 to 2.0   S1      extracted
Low cut-off after trim, 20 samples a corner    1.453             1.800    Hz      1.3 to 2.0   S1      extracted
Low cut-off before trim, code 32               1.02     8.14     100.5    Hz      printed      S1      extracted
                                               (slow)            (fast)
Lowest low cut-off inside the trim's window    0.0101   0.0108   0.117    Hz      1 or lower   S1      extracted
Highest low cut-off inside the trim's window   174      192      192      Hz      60 or more   S1      extracted
                                               (slow)            (tt)
High cut-off, spike setting                    11.97    14.25    17.30    kHz     10 to 20     S1      extracted
High cut-off, field-potential setting          234      284      360      Hz      200 to 400   S1      extracted
Supply current, code 63                                 43.5              uA      100 at tt    S1      extracted
Preamplifier phase margin                      87.6     90.8     93.6     deg     55           S1      extracted
Second-amplifier phase margin, worse setting   78.6     82.2     84.4     deg     55           S1      schematic
Output offset from VCM, 20 samples at tt,               -1.0 ±            mV      printed      S1      extracted
mean and 3 sigma, before and after trim                 50.3
Trim DAC step (bit 0)                          6.47     8.02     9.76     mV                   M1      schematic
Trim DAC worst DNL                             0.007    0.008    0.010    LSB     0.5 (own)    S1      schematic
Change of the VCOARSE current over the codes   0.013    0.021    0.036    nA      10 (own)     S1      schematic
Settling after power-up, settling procedure    2.000    2.000    2.000    s       10 (own)     T1-T3   extracted
Settling after a -100 mV step on IN            2.001    2.001    2.001    s       10 (own)     T1-T3   extracted
Settling after a +100 mV step on IN            2.001    2.001    2.001    s       10 (own)     T1-T3   extracted
Model against transistors, worst of 3 codes    1.52     2.91     2.91     %       10           M1      model
                                               (slow)            (tt)                                  vs extracted
=============================================  =======  =======  =======  ======  ===========  ======  ===========

The settling rows are the time from the VDD ramp or the step on IN until
pre_out, OUT and both OTA inputs stay within 5 mV of their final values,
no sooner than the switch to the trimmed code (section 7), at the three
corners (runs T1 to T3).

The second amplifier's phase margin comes from amp2_loop, whose deck holds
the blocks as schematics (benches/amp2_loop.sp); the preamp's from
preamp_loop, with the preamp extracted. The DAC rows come from block decks
without the preamp. The offset is the OTAs' (the trim moves the low cut-off,
not the offset), so it is the same before and after trim.

5.1 Supply rejection and the VCOARSE pin
----------------------------------------

**Supply rejection.** Runs P1 to P3, ``signoff sim
signoff/lenbandtrim.toml psrr --corner C --samples 0`` for C = tt, slow and
fast (preamp extracted, the other blocks as schematics), in the
specification's mode only: the held mode's run waits for its gate_ref cell,
so no held-mode figure is given yet. The bench trims, then moves the 1 V ac
source from the electrode to VDD at the trimmed code, spike setting, with
VCOARSE on its ground-referenced bench source (0.150 V through 100 Ohm);
IBIAS and the digital pins carry no ripple. Transfer from VDD in dB (negative is rejection), and the input-referred
level of 10 mV of ripple over the electrode-to-OUT gain of the same run:

.. list-table:: Supply rejection, runs P1 to P3, extracted
   :header-rows: 1
   :widths: 22 26 13 13 26

   * - Corner, code
     - From VDD to
     - 10 Hz
     - 1 kHz
     - At the input, 10 mV on VDD, 10 Hz / 1 kHz
   * - tt, 39
     - OUT
     - -6.03 dB
     - -5.99 dB
     - 28.3 / 28.4 uV
   * -
     - OUT - vcm
     - -62.73 dB
     - -29.51 dB
     - 0.041 / 1.90 uV
   * -
     - OUT - VDD/2
     - -63.00 dB
     - -47.92 dB
     - 0.040 / 0.23 uV
   * - slow, 30
     - OUT
     - -6.03 dB
     - -5.95 dB
     - 28.1 / 28.3 uV
   * -
     - OUT - vcm
     - -62.88 dB
     - -27.04 dB
     - 0.040 / 2.50 uV
   * -
     - OUT - VDD/2
     - -64.70 dB
     - -47.72 dB
     - 0.033 / 0.23 uV
   * - fast, 51
     - OUT
     - -5.81 dB
     - -5.74 dB
     - 29.8 / 29.7 uV
   * -
     - OUT - vcm
     - -38.12 dB
     - -30.93 dB
     - 0.72 / 1.64 uV
   * -
     - OUT - VDD/2
     - -38.16 dB
     - -34.91 dB
     - 0.72 / 1.03 uV

OUT and OUT - vcm are the figures psrr_out_*_db and psrr_diff_*_db of the
rows supply_transfer_*, which print with no limit (the specification gives
none); OUT - VDD/2 is a note of the same runs. OUT sits at vcm, which the
vcm block holds at half the supply, so a digitiser referenced to ground
reads half of any ripple on VDD as signal: 28 uV to 30 uV at the input for
each 10 mV, about seven times the channel's input noise (4.13 uV rms at
tt). **Reference the digitiser to the channel's own mid-supply**, half of
the VDD and VSS that the channel itself sees (vcm has no pin, so in
practice a divider or the digitiser's own mid-rail from the same supply
pins). The ripple then falls to 0.03 uV to 0.72 uV at 10 Hz and 0.23 uV to
2.5 uV at 1 kHz at the input for 10 mV, lower against an exact half of VDD
than against vcm at tt and slow, where vcm follows VDD/2 less closely at
1 kHz than OUT does. At fast the rejection at 10 Hz is 25 dB poorer than
at tt and slow whichever reference is taken; the bench gives the figure,
not its cause, which has not been traced.

**VCOARSE, the specification's mode.** Each channel returns a current out of
its VCOARSE pin into the common coarse source, the same at every code (row
vcoarse_current_change), but set by the DAC's unit current, (VDD -
VSG)/Rref. Runs V1, ``signoff sim signoff/lenbandtrim.toml trim_dac_block
--corner C`` for C = tt, slow and fast (schematic), on commit 206fb1d:

======  ===============  ================  =========  ================  ===============  ================
Corner  One channel      64 channels       DAC step   Half a code       Largest source   Through 100 Ohm
======  ===============  ================  =========  ================  ===============  ================
slow    2.728 uA         174.6 uA          6.462 mV   3.231 mV          18.5 Ohm         17.5 mV, 2.7 codes
tt      3.681 uA         235.6 uA          8.020 mV   4.010 mV          17.0 Ohm         23.6 mV, 2.9 codes
fast    4.957 uA         317.3 uA          9.756 mV   4.878 mV          15.4 Ohm         31.7 mV, 3.3 codes
======  ===============  ================  =========  ================  ===============  ================

The largest source resistance is half a code over the current of 64
channels, for example at slow 3.231 mV / 174.6 uA = 18.5 Ohm. Taken with the
smallest step (slow, 6.462 mV, half of it 3.231 mV) and the largest current
(fast, 317.3 uA), the bound is 3.231 mV / 317.3 uA = **10.2 Ohm**, which
holds at every corner: the coarse source, with its wiring to all 64 pins,
must stay at 10 Ohm or less for the drop it causes to remain within half a
code. The current follows VDD: at ff, 70 C, a channel returns 3.83 uA at
1.7 V and 4.96 uA at 1.9 V (runs/crossings.txt, fast_hot_low_supply, and
run V1 at fast), so 64 channels change by 72 uA, 0.73 mV through 10.2 Ohm.
The benches hold one channel at 100 Ohm, where its own current drops 0.27 mV
to 0.50 mV.

**VCOARSE, the held mode.** gate_ref drives each channel's coarse node from
a replica of the stack device on vcm (the architecture, section 9.1); the
VCOARSE pin is then that channel's own node, a monitor, and is left open.
No current flows out of it and no common source is needed, so no source
resistance applies.

6 Trim procedure
================

The trim (lenbandtrim/trim.py and curve.py) runs at the corner of use, in
the spike setting:

1. Reference gain: the gain from the electrode to OUT at 1 kHz at code 47,
   whose low cut-off lies at least a decade below 1.6 Hz at the trimmed
   codes of every corner and mode, so that at 1 kHz it reads the mid-band
   gain within 0.001 dB.
2. The low cut-off of a code is the -3 dB point against that reference,
   inside 0.01 Hz to 200 Hz; outside, the code is recorded as a bound. The
   OTA inputs are checked on the operating point of that code's own .ac
   sweep (within 50 mV of vcm, within 5 mV of each other).
3. The monotonic curve is halved to the two neighbouring codes that bracket
   1.6 Hz (about ten codes), starting from codes 16 and 47, which give the
   curve's direction; the end codes 0 and 63 are measured only where the
   halving reaches them. Where the bracket's ends do not hold 1.6 Hz, or
   the halving ends against a bound, every code is measured.
4. The curve is checked: complete between its ends, no repeated value (a
   stale measure), bounds only at its ends, monotonic within 0.5 %.
5. The code nearest 1.6 Hz on a log scale is taken. On a complete curve
   that does not bracket 1.6 Hz, its nearer end is taken and the result
   says that the target lies outside the curve. A missing, garbled, stale or
   non-monotonic curve is an error.

The procedure asks a source of a curve for one thing, the low cut-off of a
code: ChannelSource (the transistor channel in ngspice), model.ModelSource
(the compiled model), or ListSource (a tester's list of measured codes, in
the text form "code value"). The benches, the 64-channel spread and a tester
run the same code.

Trimmed codes and low cut-offs (run S1, extracted; 20 mismatch samples a
corner from the lowcut_trimmed_mismatch row):

======  ============  ========  ===========  ==============  ===================
Corner  Code 32 (Hz)  Trimmed   After (Hz)   Samples: codes  Samples: after (Hz)
======  ============  ========  ===========  ==============  ===================
slow    1.02          30        1.550        29, 30          1.453 to 1.769
tt      8.14          39        1.617        39, 40          1.463 to 1.800
fast    100.5         51        1.654        51, 52          1.490 to 1.726
======  ============  ========  ===========  ==============  ===================

Before trim the samples spread by 5.5 % (tt), 6.4 % (slow) and 5.3 %
(fast), sigma over mean, and the corners by a factor of 100; after trim
every sample lies within 1.45 Hz to 1.80 Hz. The step ratio at the trimmed
code is 1.24 (slow), 1.27 (tt) and 1.22 (fast), so the nearest code lies
within a factor 1.13 of 1.6 Hz. The output offset from VCM at the trimmed
code is -0.02 mV (tt), +0.05 mV (slow) and -0.26 mV (fast) on the nominal
circuits, and -1.0 mV with a 3 sigma of 50 mV over the 20 samples at tt,
before and after trim alike.

7 Settling procedure
====================

A stack passes only about UT/R once its ends are apart (51 fA at 500 GOhm),
so after power-up or an overload the OTA inputs would return to VCM at a few
mV/s. Settle the channel from its pins: hold TRIM at code 0 for 2 s, then
apply the trimmed code. Code 0 puts each stack near 5 GOhm to 12 GOhm.

The channel counts as settled when pre_out, OUT and both OTA inputs stay
within 5 mV of their final values, no sooner than the switch to the trimmed
code; the time counts from the start of the VDD ramp or from the step on
IN. The final values are the operating point of the channel at the trimmed
code with the bench's sources at their final levels, solved in the same
run. The outputs alone are not enough: after power-up the two matched
stacks hold pre_out at vcm while both inputs still climb from near ground
(doc/failures/settle_outputs_alone.rst); the inputs alone, the former
criterion, say nothing of pre_out's level or of a residual that drifts OUT
(the design review of the drawn core, finding D4).

.. list-table:: Settling, runs T1 (tt, code 39), T2 (slow, code 30) and T3 (fast, code 51), extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Settled after power-up (row settle_powerup)
     - 2.000 s
     - 2.000 s
     - 2.000 s
   * - Settled after -100 mV / +100 mV on IN (rows settle_overload and
       settle_overload_positive; the procedure starts 1 ms after the step)
     - 2.001 s / 2.001 s
     - 2.001 s / 2.001 s
     - 2.001 s / 2.001 s
   * - After power-up, outputs alone within 5 mV of their final values
     - 26 ms
     - 5.6 ms
     - 8.2 ms
   * - After power-up, inputs alone within 5 mV of their final values
     - 0.166 s
     - 1.32 s
     - 0.020 s
   * - Largest deviation after the switch, pre_out / OUT / inputs
     - 1.33 / 0.18 / 0.15 mV
     - 0.66 / 0.11 / 0.15 mV
     - 2.95 / 0.39 / 0.46 mV
   * - At the end of the record (4 s) from the final values, pre_out / OUT /
       inputs
     - +0.000 / -0.001 / -0.004 mV
     - -0.000 / +0.000 / -0.077 mV
     - +0.001 / -0.002 / +0.268 mV

Every settling time equals the switch: at every corner the inputs reach
their final values during the 2 s at code 0, and the switch to the trimmed
code moves no node by more than 2.95 mV (pre_out at fast, where the code
and so the step of the gate line are largest, for about a microsecond at
the edge of the switch; the inputs then move by 0.46 mV at most). The end of each record agrees with
the operating point to 0.27 mV, the inputs still approaching it with
R (Cin + Cf) at the trimmed code. Mismatch samples were not run. The runs are in the specification's mode;
the held mode runs the same bench (``settle --held``), not run yet. The
curve of the power-up at slow is in section 11 (settle_powerup.png).

8 The 64-channel spread on the model
====================================

``make spread`` on commit 194cfa7 (runs/spread.txt, runs/spread.csv;
every figure from the model). The model bench's block runs alone
(model_blocks) ran at each corner nominal and on 20 mismatch samples; the
relative sigma over the samples of each bit's step, of the stack's 1/R at
the gate voltage of the trimmed code and of the MIM unit set the spread from
which 64 channels a corner are drawn (seed 64 + corner index). Each channel
is an instance of the compiled model and is trimmed by the production trim
procedure (bisected) at its corner; its low cut-off is read as the trim
reads the transistors', behind the electrode.

======  ===========================  ========================  =========  =================  ============
Corner  Block spread (sigma)         Before trim, code 32      Codes      After trim         Outside 1.3
                                     (Hz), sigma/mean          used       (Hz), sigma/mean   to 2.0 Hz
======  ===========================  ========================  =========  =================  ============
slow    stack 1/R 5.1 %, bit steps   0.846 to 1.155, 6.4 %     29, 30     1.444 to 1.778,    none
        0.34 % to 0.97 %                                                  5.3 %
tt      stack 1/R 4.7 %, bit steps   7.43 to 9.46, 5.8 %       39, 40     1.426 to 1.808,    none
        0.32 % to 0.85 %                                                  6.1 %
fast    stack 1/R 4.5 %, bit steps   92.8 to 113.3, 4.4 %      51, 52     1.448 to 1.766,    none
        0.29 % to 0.74 %                                                  5.6 %
======  ===========================  ========================  =========  =================  ============

The trim served every channel, and none lies outside 1.3 Hz to 2.0 Hz after
trim. The kit's MIM unit spreads by only 0.038 % over the samples, so Cf
and Cin add almost nothing. The spread of the channels is smaller than one
code's step (1.22 to 1.27 times), so the trim does not narrow it: it moves
the whole population from 1 Hz (slow) or 100 Hz (fast) to 1.6 Hz, and each
channel to the code nearest 1.6 Hz. The 20 transistor samples a corner of
run S1 agree: sigma/mean before trim 5.5 % (tt), 6.4 % (slow), 5.3 % (fast),
the same two codes a corner, and 1.45 Hz to 1.80 Hz after trim.

9 Stretch rows
==============

=========================================  ========================  ==============  ===============
Row                                        Measured (run S1)         Stretch limit   Status
=========================================  ========================  ==============  ===============
Input-referred noise at tt                 4.13 uV                   5 uV            met
Low cut-off from 0 C to 70 C, one code     0.35 to 4.80 Hz (slow),   0.8 to 3.2 Hz   missed
trimmed at 37 C                            0.28 to 5.86 Hz (tt),
                                           0.23 to 7.11 Hz (fast)
=========================================  ========================  ==============  ===============

The low cut-off follows the stacks' subthreshold current, which doubles
about every 16 K; one code held from 0 C to 70 C cannot stay within a factor
of 2 of 1.6 Hz. The model gives the same curve from its own law (run M1,
model: 0.36 to 4.90 Hz at slow, 0.30 to 5.99 Hz at tt, 0.24 to 7.21 Hz at
fast), within 0.2 % to 5.7 % of the transistors' at the ends of the range. A recorder that spans the
temperature range re-trims, or takes the code from a temperature table.

10 The low cut-off model
========================

models/lowcut.va gives the low cut-off against code and temperature as
f = 1/(2 pi R(VG, T) Ceff), with each bit's own DAC step, the stack's
subthreshold law with its junction shunts, and Ceff = Cf + (Cin + Cpar)/(1 +
A) + Cint, every parameter from block runs at the corner (doc/model.rst).
Against the transistor channel (run M1, preamp extracted):

======  =======================================  ===================================  ==========
Corner  Codes (trimmed in the middle)            Model / transistors (Hz)             Worst
======  =======================================  ===================================  ==========
slow    18, 30, 41                               17.26/17.00, 1.556/1.550,            1.52 %
                                                 0.1529/0.1513
tt      28, 39, 49                               19.98/19.41, 1.649/1.617,            2.91 %
                                                 0.1569/0.1537
fast    40, 51, 62                               17.67/17.43, 1.697/1.654,            2.63 %
                                                 0.1525/0.1504
======  =======================================  ===================================  ==========

11 Curves
=========

Drawn by ``make plots`` (``python3 tools/plots.py``, which reads the run
folders build/signoff/lenbandtrim/spec and build/signoff/lenbandtrim_held/spec)
from runs S5 and H3 (every leaf extracted) and SP (runs/spread.csv); the
gain, trim curve, noise, spread and power-up plots are of the
specification's mode (run S5, its model bench for the model's curves), the
two plots against VDD and temperature of both modes (S5 and H3); the
layouts by ``make layout-plot`` (layout/plot.py). Each caption names its
bench, run folder and netlists, and which curves are the model's.

.. image:: plots/gain.png
   :alt: Gain against frequency at the trimmed code, both settings, three corners (S5, every leaf extracted)

.. image:: plots/lowcut_vs_code.png
   :alt: Low cut-off against trim code at three corners, transistors (S5, every leaf extracted) and model (S5's model bench)

.. image:: plots/noise.png
   :alt: Input-referred noise density at three corners (S5, every leaf extracted)

.. image:: plots/lowcut_spread.png
   :alt: Low cut-off before and after trim: 20 mismatch samples on the transistors (S5) and 64 channels on the model (SP)

.. image:: plots/lowcut_supply.png
   :alt: Low cut-off at the trimmed code against VDD, trimmed at each corner's supply, both modes (S5 and H3, every leaf extracted)

.. image:: plots/lowcut_temperature.png
   :alt: Low cut-off against temperature with one code trimmed at 37 C, both modes (S5 and H3, every leaf extracted); the model's curve is no longer drawn here

.. image:: plots/settle_powerup.png
   :alt: Power-up from a VDD ramp with the settling procedure at slow: pre_out, OUT, vcm and an OTA input, and their distance from the final values (S5, every leaf extracted)

.. image:: plots/preamp_layout.png
   :alt: Layout of the preamplifier core

Every leaf is drawn (``make layout``; doc/layout.rst gives each block's
floor plan, matching, checks and planted fault) and signed off alone by its
own configuration, runs B1 to B6 (section 4). Areas are signoff's
NAME.area_um2 of those runs; the plots are ``make layout-plot``'s.

========  ===========  ============================  ================================
Block     Area, um2    Own row (signoff/NAME.toml)   Layout plot
========  ===========  ============================  ================================
preamp    97 201       noise of the core alone       plots/preamp_layout.png
amp2      78 444       phase margin                  plots/layout_amp2.png
trim_dac  26 139       worst DNL                     plots/layout_trim_dac.png
gate_ref  33 675       start-up                      plots/layout_gate_ref.png
vcm       31 778       level against VDD/2           plots/layout_vcm.png
bias      1 515        sink current                  plots/layout_bias.png
all       268 752      leaves only                   (the top level is not drawn)
========  ===========  ============================  ================================

.. image:: plots/layout_amp2.png
   :alt: Layout of amp2

.. image:: plots/layout_trim_dac.png
   :alt: Layout of the trim DAC

.. image:: plots/layout_gate_ref.png
   :alt: Layout of gate_ref

.. image:: plots/layout_vcm.png
   :alt: Layout of vcm

.. image:: plots/layout_bias.png
   :alt: Layout of the bias block

12 What is not simulated
========================

- Gate leakage is off in the kit's models, so no gate current of the
  pseudo-resistors or the OTA inputs is simulated.
- The kit's transistor model gives the pseudo-resistors almost none of their
  thermal noise (tnoimod = 1, and the channel noise floors Id/Vds at 1 nS);
  every noise bench adds each stack's 4kT Re(Y) from a replica stack at the
  trimmed operating point (lenbandtrim/noise.py). At tt it is 1.74 uV of the
  4.13 uV.
- Magic's extraction gives no n-well diode: the four pseudo-resistor wells'
  diodes sit in cells/channel.spice with the drawn areas. It counts the
  metal 4 over metal 3 inside each MIM unit, about 5.7 % of every unit.
- Every leaf is drawn and the channel's runs S5 and H3 simulate every
  extraction (capacitance only); runs S4 and H2 beside them simulate the
  preamp's extraction and the other blocks' schematics. The channel's top
  level, the wiring between the leaves, is not drawn: one estimate stands
  in cells/channel.spice (dac_ref, 10 fF). The well of gate_ref's buffer
  pair lies on an inner node with no port, so its n-well diode is not
  simulated; that of its replica wells is, in cells/channel.spice.
- Both channel configurations add a shunt of 1e-17 S from every node to
  ground (gshunt), and the trim solves a rejected operating point again
  with other settings (the failure note "The channel's operating point lost
  at slow with the leaves extracted").
- ngspice has no periodic noise analysis; the channel has no clock, so none
  is needed.
- The model holds A, Cpar, Cin, Cf, Cint, VCM and the DAC offset at their
  corner values over temperature (doc/model.rst, section 7).

13 Open items
=============

signoff/pending holds no row of the channel: runs S4 and H2 meet every row
of both modes. It lists the digitiser's locked rows, cells and planted
faults, none of them built yet.
Runs S3 and H1 (commit 41d2ed8) had left five rows open: in the
specification's mode 4 of the 60 mismatch runs without an operating point at
code 63 (slow samples), in the held mode the nominal trim at slow past
signoff's 30-minute limit and 10 of 60 mismatch runs without a value. Two
changes closed them: gate_ref's cascode bias redrawn, so that the held
mode's operating points no longer fall back to true gmin stepping (failure
note "gate_ref's operating point fell back to true gmin stepping"), and the
trim's search, which reads each code's operating point from its own .ac and
reaches code 63 only where 1.6 Hz lies near it, with the reference gain at
code 47 (failure note "No operating point at code 63 in four mismatch
samples at slow"). The CI run of this version is recorded in
doc/ci_time.rst.

With every leaf extracted (runs S5 and H3) every row is met, with these
points open:

- amp2's Cs and Clfp are sized on their extraction, which counts the metal
  4 over metal 3 inside each MIM unit; the schematic alone reads about 7 %
  (spike) and 5 % (field potential) higher and would cross 20 kHz and
  400 Hz at the ss_passives_low crossing (doc/crossings.rst). Which of the
  two the silicon follows is not settled here.
- The slow corner's operating points need the 1e-17 S shunt of the channel
  configurations and, for some points, the trim's retries (section 12).
- The channel's top level is not drawn.

The stretch rows are printed and gate nothing; the temperature rows miss in
the specification's mode.
