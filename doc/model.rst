..
   ----------------------------------------------------------------------------
   model.rst    Verilog-A model of the low cut-off, its fit and its agreement
   ----------------------------------------------------------------------------

==========================================
Low cut-off model
==========================================

1 What it models
================

models/lowcut.va is a behavioural model of the channel's low cut-off
against trim code and temperature, after the plan of the architecture,
section 7. OpenVAF compiles it (``make model``, build/models/lowcut.osdi,
never committed), and the sign-off configuration loads it into every ngspice
run ([spice] osdi). It is continuous-time: ddt is its one operator, and a
trim pin's bit weight is a logistic of the pin voltage about VDD/2, so no
cross, timer, transition, idtmod or absdelay is used.

The model has the channel's two modes (the architecture, section 9.1). Its
parameter HELD chooses one: 0 for the specification's mode (GDRIVE = 0,
the coarse gate voltage from the VCOARSE pin), 1 for the held mode
(GDRIVE = 1, gate_ref drives the VCOARSE node). Only the coarse voltage VC
and the steps' drift D differ:

::

    f    = 1 / (2 pi R(VG, T) Ceff)
    VG   = VC(T) + VOFF + D(T) sum_k b_k dV_k

                specification's mode (HELD = 0)   held mode (HELD = 1)
    VC   =      VCOARSE                           VCM - VSG_rep(IREP T/TNOM)
                                                  + KVC (T - TNOM)
    D    =      1 + TCDV (T - TNOM)               T/TNOM (1 + TCDV (T - TNOM))

    VSG_rep(I) = VT + 2 n UT ln(exp(sqrt(I / (UT g0 (T/TNOM)^xg))) - 1),
           the VSG at which one stack device of the law below carries I
           in weak inversion (I = UT g)
    R    = 1 / Y21 of the stack: five devices of conductance
           g = g0 (T/TNOM)^xg ln^2(1 + exp((VCM - VG - VT)/(2 n UT))),
           VT = vt0 - kvt (T - TNOM), in series, with the junction
           conductance gj = gj0 exp(Ea/k (1/TNOM - 1/T)) per um2 of each
           inner diffusion as a shunt: mid1 to mid3 to the main well (the
           driven end), mid4 to the main well and to the far-end well (vcm)
    Ceff = Cf + (Cin + Cpar) / (1 + A) + Cint

In the held mode the coarse voltage is the gate of gate_ref's replica, a
diode-connected copy of the stack device with its source and well on VCM,
carrying a PTAT current; gate_ref's PTAT offset below the replica, n UT ln
k, is a factor k on that current, so IREP, a stack device's share at TNOM,
holds it too. VC then follows the stack's own law in VCM, VT and
temperature; KVC takes up the node's drift that the law leaves (the law is
fitted over the stacks' span of currents, below the replica's, and its
temperature coefficients are fitted, not physical). The DAC's unit current is gate_ref's PTAT I_P, so its steps
are I_P x Rload/12 and drift as T/TNOM; TCDV is the drift left beyond
that. In the specification's mode the unit current is (VDD - VSG)/Rref and
TCDV is the whole drift.

Pins: TRIM5..TRIM0, VDD and VSS in; FC out, with V(FC) the low cut-off in
Hz (the channel's own pole); VG out, the stacks' gate voltage; IN to OUT a
first-order high-pass at f with a mid-band gain of 1, behind the pole and
zero of the benches' electrode (REL || CEL in series with Cin) where REL and
CEL are given. The model's low cut-off, as the benches and the spread read
it, is the -3 dB point of IN to OUT against its gain at 1 kHz, the way the
trim reads the transistors (doc/failures/model_electrode_doublet.rst).

========  ==============================================  ===================
Term      What                                            From
========  ==============================================  ===================
HELD      the mode: 0 specification's, 1 held             the configuration
VCOARSE   specification's mode: the pin's source,         benches/conditions
          0.150 V; held mode: the VCOARSE node at TNOM    .spice; trim_dac
                                                          block (held)
IREP      held mode: the replica current a stack device   VCOARSE node and
          at TNOM that puts VC on the node (0, unused,    the stack's law
          in the specification's mode)
KVC       held mode: the node's drift beyond the law      trim_dac block,
          (0, unused, in the specification's mode)        0/35/70 C
dV_k      each bit's own step, so that a DNL shows        trim_dac block
VOFF      vg - VC at code 0: vg less the 100 Ohm          trim_dac block
          source, or less the node in the held mode
TCDV      drift of the span with temperature (held        trim_dac block
          mode: beyond T/TNOM)
g0, VT,   the stack's law at the corner's temperature     pseudo_resistor
n, gj0                                                    block
xg, kvt,  its temperature coefficients                    pseudo_resistor
Ea                                                        block, 0/35/70 C
VCM       the stacks' DC level                            preamp block
Cin, Cf   MIM units on the OTA input, and wiring          preamp netlist
Cpar      rest of the OTA input node                      preamp block
A         OTA's loaded gain at 1 Hz                       preamp block
Cint      the stack's feedthrough, Im(Y21)/omega at 1 Hz  pseudo_resistor
          at the vg of code 32                            block
REL, CEL  the benches' electrode                          lenbandtrim/spice.py
========  ==============================================  ===================

2 Block runs and fit
====================

The model bench (``python3 -m lenbandtrim.bench model``, with ``--held``
in signoff/lenbandtrim_held.toml; cells bias, vcm, trim_dac, gate_ref,
preamp and amp2 from $SIGNOFF_NETLIST, so the preamp is its
extraction in the sign-off run) makes every parameter at the corner it runs
at, in lenbandtrim/model.py:

- **trim_dac**: bias, vcm, gate_ref and trim_dac loaded as in the channel,
  in the configuration's mode (GDRIVE = 0 with VCOARSE from 0.150 V
  through 100 Ohm; or GDRIVE = 1 with no source on VCOARSE); vg at code 0
  and at each bit alone, and the VCOARSE node, at the corner's temperature
  and at 0 C, 35 C and 70 C. TCDV is the least-squares slope of the span's
  relative change, in the held mode after the span is divided by T/TNOM.
  In the held mode VCOARSE is the node at the corner's temperature, and
  IREP is the replica current at which the stack's law (below) puts VC
  there, so the model's VC is the node at TNOM by construction. KVC is the
  least-squares slope through TNOM of the node less the law's VC (with KVC
  0) at 0 C, 35 C and 70 C, and the bench prints the node beside the
  model's VC at each. A node at or above VCM, which no replica current
  gives, is an error.
- **pseudo_resistor**: one stack as in the preamp (main well on the driven
  end, far-end well on vcm, both ends at the corner's vcm), Y21 = I(b)/V(a)
  at 1 Hz for vg from 0.10 V to 1.00 V in 10 mV steps, at the same
  temperatures. The preamp's extraction is flat, so the stack comes from
  its schematic, whose devices the layout matches (LVS). The law is fitted
  in log(1/R) over the span from 0.01 Hz to 500 Hz at the corner's Cf: g0,
  VT, n and gj0 at the corner's temperature, from nine starts of gj0
  (doc/failures/model_stack_fit_start.rst), then xg, kvt and Ea from the
  other temperatures with those held.
- **preamp**: Cin and Cf are read from the netlist, MIM units times the unit
  (a one-unit run at the corner) plus the plain capacitors from IN, from fb
  and from the OTA output to the inverting input
  (doc/failures/model_cin_from_electrode_current.rst). The preamp with its
  real neighbours (bias, vcm, gate_ref, trim_dac at code 32, amp2 as load, the
  electrodes) and the loop broken at out/fb by a 0 V source, driven once at
  the break and once at IN, gives A = v(out)/(v(inp) - v(inn)) at 1 Hz and,
  by KCL at the inverting input at 10 Hz, the feedback admittance in the
  circuit and Ypar. The bench prints the feedback capacitance in the circuit
  beside Cf + Cint as a check.

The bench then runs the compiled model (one instance, the card that the fit
wrote, model.spice in the run folder), trims the transistor channel (the
production trim, bisected), picks on the model's curve the nearest code on
either side of the trimmed one whose low cut-off lies a decade or more away,
steps on while the transistors are less than a decade apart, and measures
the transistors there over a wide window. error_pct is the worst of the
three ``|f_model / f_transistors - 1|``, for the row model_agreement (at most
10 % at every corner). As notes it prints the block figures, the law's
worst error, the model's curve over the 64 codes (model_curve.txt), and the
model trimmed at 37 C and taken from 0 C to 70 C (model_temperature.txt).

``python3 -m lenbandtrim.bench model_blocks`` runs the block runs and the
fit alone; ``make spread`` runs it on mismatch samples (section 5).

3 Agreement
===========

``signoff sim signoff/lenbandtrim.toml model --corner tt,slow,fast`` on
commit 6c5db7e (preamp extracted; bias, vcm, trim_dac and amp2 as
schematics). The transistor figure is the trim bench's -3 dB point; the
model's is the same reading of the compiled model, and its pole is given
beside it.

======  =====  ============  ==========  ============  =========
Corner  Code   Model (Hz)    Pole (Hz)   Transistors   Error
                                         (Hz)
======  =====  ============  ==========  ============  =========
slow    18     17.26         17.20       17.00         1.52 %
slow    30     1.556         1.588       1.550         0.34 %
slow    41     0.1529        0.1594      0.1513        1.06 %
tt      28     19.98         19.93       19.41         2.91 %
tt      39     1.649         1.676       1.617         2.00 %
tt      49     0.1569        0.1630      0.1537        2.07 %
fast    40     17.67         17.63       17.43         1.39 %
fast    51     1.697         1.720       1.654         2.63 %
fast    62     0.1525        0.1575      0.1504        1.41 %
======  =====  ============  ==========  ============  =========

error_pct is 1.52 % (slow), 2.91 % (tt) and 2.63 % (fast), against 10 %.
The trimmed codes (30, 39, 51) are the trim bench's. The parameters at each
corner, as the bench printed them:

==========================  ===========  ===========  ===========
Parameter                   slow         tt           fast
==========================  ===========  ===========  ===========
dV0 (bit 0), mV             6.466        8.024        9.760
dV5 / dV0                   31.977       31.982       31.984
TCDV, ppm/K                 2437         1915         1518
MIM unit, fF                227.26       200.00       174.63
Cin, pF                     23.871       21.145       18.609
Cf (unit and wiring), fF    253.38       226.12       200.76
A at 1 Hz                   3314         2931         2456
Cpar, pF                    0.697        0.715        0.749
Cint at code 32, fF         +0.46        -2.40        -4.59
Ceff, fF                    261.25       231.18       204.05
VCM, V                      0.850        0.900        0.950
VT, V                       0.656        0.608        0.534
n                           1.28         1.28         1.27
gj0, S/um2                  1.8e-15      9.8e-14      1.1e-11
law's worst 1/R error at    3.47 %       2.21 %       1.08 %
the corner's temperature
==========================  ===========  ===========  ===========

Cin and Cf hold the extraction's wiring and Magic's count of metal 4 over
metal 3 inside each unit (doc/layout.rst); the feedback that KCL finds in
the circuit at code 32 (249.94 fF, 221.66 fF, 200.85 fF) lies within 2.4 %
of Cf + Cint. The law's temperature coefficients miss 1/R by up to 8.5 % to
11.2 % at the far end of 0 C to 70 C from the corner's own temperature;
the model's low cut-off from 0 C to 70 C with the code trimmed at 37 C
(codes 37, 41 and 44 at slow, tt and fast, as the transistors'; 0.36 Hz to
4.90 Hz slow, 0.30 Hz to 5.99 Hz tt, 0.24 Hz to 7.21 Hz fast) lies within
0.2 % to 5.7 % of the temperature bench's transistors at its ends (0.35 Hz
to 4.80 Hz, 0.28 Hz to 5.86 Hz, 0.23 Hz to 7.11 Hz, ``signoff run`` on
37341f7), the most at 0 C at tt.

3.1 The held mode
-----------------

``signoff sim signoff/lenbandtrim_held.toml model --corner C --samples 0``
for C in tt, slow and fast, on commit 1768b36 with gate_ref's first cut
(preamp extracted; bias, vcm, gate_ref, trim_dac and amp2 as schematics).
The transistor figure is the held trim's -3 dB point; the model's is the
same reading of the compiled model.

======  =====  ============  ==========  ============  =========
Corner  Code   Model (Hz)    Pole (Hz)   Transistors   Error
                                         (Hz)
======  =====  ============  ==========  ============  =========
slow    25     16.03         15.99       15.70         2.05 %
slow    36     1.520         1.551       1.513         0.45 %
slow    47     0.1273        0.1329      0.1253        1.61 %
tt      24     21.17         21.08       20.58         2.85 %
tt      35     1.815         1.842       1.791         1.34 %
tt      45     0.1773        0.1842      0.1745        1.57 %
fast    25     19.18         19.11       19.19         0.06 %
fast    37     1.620         1.644       1.605         0.96 %
fast    48     0.1588        0.1642      0.1588        0.02 %
======  =====  ============  ==========  ============  =========

error_pct is 2.05 % (slow), 2.85 % (tt) and 0.96 % (fast), against 10 %.
The held parameters, as the bench printed them:

==========================  ===========  ===========  ===========
Parameter                   slow         tt           fast
==========================  ===========  ===========  ===========
VCOARSE node at TNOM, V     0.0968       0.1826       0.3011
IREP, pA a stack device     154.9        198.9        313.1
KVC, mV/K                   -0.590       -0.684       -1.039
dV0 (bit 0), mV             6.897        7.922        9.420
TCDV beyond T/TNOM, ppm/K   377          261          155
==========================  ===========  ===========  ===========

Without KVC (the first held fit: the same bench at tt on commit 10904b4,
with gate_ref's first cut) the law's VC missed the node by -21 mV at
0 C and +28 mV at 70 C: the replica carries some 200 pA a device, above
the span of currents over which the stack's law is fitted, and the law's
temperature coefficients are fitted, not physical. The model then put the
held channel's low cut-off at 4.41 Hz at 0 C and 1.17 Hz at 70 C, where
the transistors give 2.14 Hz and 2.08 Hz. With KVC the node and the
model's VC agree within 2.8 mV (tt), 1.3 mV (slow) and 4.7 mV (fast) at
0 C, 35 C and 70 C, and the model, trimmed at 37 C to code 35, gives
2.47 Hz at 0 C, 1.72 Hz at 40 C and 2.14 Hz at 70 C at tt, against the
temperature bench's 2.14 Hz, 1.70 Hz and 2.08 Hz (``signoff sim
signoff/lenbandtrim_held.toml temperature --corner tt --samples 0``).

gate_ref's second cut (bb020f5, cascoded core and sink; this branch's
merge b3de4ef) moves the held figures a little. The same model bench at tt
gives codes 24, 35 and 46: model 19.03 Hz, 1.739 Hz and 0.1460 Hz against
the transistors' 18.93 Hz, 1.736 Hz and 0.1439 Hz, error_pct 1.43 %; the
node is 0.1922 V at 27 C, IREP 173.2 pA, KVC -0.647 mV/K, dV0 7.690 mV and
TCDV 645 ppm/K beyond T/TNOM, and the node and the model's VC agree within
2.2 mV at 0 C, 35 C and 70 C; the model, trimmed at 37 C to code 35,
gives 2.47 Hz at 0 C, 1.58 Hz at 50 C and 1.89 Hz at 70 C against the
temperature bench's 2.23 Hz, 1.56 Hz and 1.87 Hz (11 %, 1 % and 1 %). At slow (``--corner slow``) it gives codes
24, 35 and 46: model 16.44 Hz, 1.575 Hz and 0.1338 Hz against 16.14 Hz,
1.565 Hz and 0.1319 Hz, error_pct 1.86 %; node 0.1038 V at 0 C, IREP
138.6 pA, KVC -0.579 mV/K, node and VC within 1.2 mV. At fast it gives
codes 25, 37 and 49: model 17.91 Hz, 1.674 Hz and 0.1465 Hz against
18.08 Hz, 1.671 Hz and 0.1479 Hz, error_pct 0.94 %; node 0.3132 V at
70 C, IREP 267.3 pA, KVC -0.954 mV/K, node and VC within 4.0 mV.

4 Attempts
==========

The row was met from the first version, but with little margin at fast;
each step is a failure note:

1. Cin from the electrode current, Cf and Cpar by KCL: 3.29 % / 3.28 % /
   8.38 % at tt / slow / fast (the first version's sim runs). Ceff came out
   8 % high at fast (doc/failures/model_cin_from_electrode_current.rst).
2. Cin and Cf from the netlist: 6.01 % / 5.78 % / 4.72 %. The model's bare
   pole against the transistors' -3 dB point behind the electrode
   (doc/failures/model_electrode_doublet.rst).
3. The electrode's pole and zero in the model, and its low cut-off read as
   the trim reads the transistors': the figures of section 3.

5 The 64-channel spread
=======================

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
``signoff run signoff/lenbandtrim.toml`` (commit 37341f7) agree: sigma/mean before trim 5.5 % (tt), 6.4 % (slow), 5.3 % (fast),
the same two codes a corner, and 1.45 Hz to 1.80 Hz after trim.

6 The planted DAC fault
=======================

The channel's configurations simulate the drawn DAC's extraction, so their
planted DAC fault is one of the drawing: tests/faults/trim_dac_msb_units_on_bit4.patch
types one place of the unit array's map as bit 4 instead of bit 5, and with
its turned copy two units of the most significant group drain into bit 4
(30 and 18 units). The [[fault]] of both channel configurations rebuilds
build/layout/trim_dac.gds in the copy and runs the own row trim_dac_dnl
(worst DNL at most 0.5 LSB) in the short trim_dac_block bench on the
extraction; signoff/trim_dac.toml catches the same patch by LVS
(doc/layout_trim_dac.rst). The model reads the faulty DAC's bit steps from
its block run, as it read those of the earlier generator fault (the most
significant group one unit short, when the DAC was a schematic: DNL at the
31 to 32 carry -1.008 LSB, and the model still agreed with the transistors
within 3.00 %), so the model row cannot catch such a fault; the DNL row
does.

7 What the model leaves out
===========================

- A, Cpar, Cin, Cf and Cint are taken at the corner and held over
  temperature; VCM and the DAC's offset too. Over 0 C to 70 C only the
  stack's law and the DAC's span move.
- Cint is taken at the vg of code 32; it is a few fF against Cf's 200 fF
  and changes with the inversion level.
- Only the signal-side stack is modelled; the reference side's pole acts on
  REF, not on IN to OUT.
- The supply is the corner's: the steps and VCM are those of its VDD.
- The model has no noise, no offset, no high cut-off and no gain; its
  mid-band gain is 1.
- The law's temperature coefficients are fitted, not physical: xg near 7
  takes up what the fixed slope factor n does not.
