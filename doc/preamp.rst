..
   ----------------------------------------------------------------------------
   preamp.rst    preamplifier, OTA and pseudo-resistor stacks
   ----------------------------------------------------------------------------

==========================================
Preamplifier and pseudo-resistor stacks
==========================================

1 Design
========

The preamplifier is a capacitive-feedback stage with a gain of -100
(cells/preamp.spice). IN drives the inverting OTA input through Cin = 20 pF
and REF drives the non-inverting input through a matched Cin. Each input has
Cf = 200 fF with a pseudo-resistor stack across it, to fb on the signal side
and to vcm on the reference side. Cin is 100 units of the Cf unit (9.85 x
9.85 um of cap_mim_m3_1), arranged as ten rows of ten, so the ratio does not
follow the MIM corner. Every MIM capacitor has its top plate on the OTA input
node and its bottom plate on the driven side, and 3 % of each value is added
from the bottom-plate net to the substrate as an estimate until extraction.

Each stack (cells/pseudo_resistor.spice) is five pfet_01v8 of W/L 0.42/10 in
series with all gates on vg, drawn as one diffusion strip in one n-well. The
well is tied to the driven end of the stack (fb or vcm) and carries the kit's
n-well diode there (85 um2, 109 um perimeter, estimate), so that the well
leakage is drawn from a low impedance and does not flow through the stack.

The OTA (cells/preamp_ota.spice) is a PMOS-input current-mirror OTA with
cascoded output branches. The pair is pfet_01v8_lvt, 5 uA a side, 400 um2 a
side in four units of 50/2 um, to be placed in common centroid. Each pair
drain feeds a bleed sink of 3.5 uA ahead of its mirror diode, so the diode
carries 1.5 uA while the whole signal current still reaches it. The 1:4
mirrors then give about 300 uS of transconductance with output branches of
6 uA. The bleed sinks and the mirror diodes are made of a long NMOS unit (two
W/L 2/20 in series), because their flicker noise, referred to the input
through gm/gm1, would otherwise exceed the pair's. 1.5 pF of MIM on out sets
the loop crossover near 250 kHz. All biases come from the 1 uA that the bias
block sinks from ib.

2 Pins
======

The subcircuit line is ``.subckt preamp IN REF vg vcm out fb ib VDD VSS``.

======  ============  ====================================================
Pin     Direction     Function
======  ============  ====================================================
IN      input         recording electrode, through Cin to the inverting input
REF     input         reference electrode, through Cin to the other input
vg      input         gate line of both stacks, from trim_dac
vcm     input         mid-supply reference, driven end of the reference stack
out     output        OTA output, loaded by R1 of amp2
fb      input         top of Cf and of the signal-side stack, joined to out
ib      bias          1 uA sink of the bias block
VDD     supply        1.7 V to 1.9 V
VSS     supply        ground and substrate
======  ============  ====================================================

3 Components
============

The sizes and currents below are those of the schematic at typical
(preamp_loop, tt).

==========================  ===================================  ==============
Element                     Realisation                          Value
==========================  ===================================  ==============
Cin, each                   100 x cap_mim_m3_1, 9.85 x 9.85 um   20 pF
Cf, each                    cap_mim_m3_1, 9.85 x 9.85 um         200 fF
Compensation                cap_mim_m3_1, 27.2 x 27.2 um         1.5 pF
Stack, each                 5 x pfet_01v8, 0.42/10 um            see section 5
Input pair                  8 x pfet_01v8_lvt, 50/2 um           5 uA a side
Tail                        pfet_01v8_lvt, 100/10 um             10 uA
Bleed sinks                 7 long units a side                  3.5 uA a side
NMOS mirror diodes          2 long units a side                  1.5 uA a side
NMOS mirror outputs         4 x nfet_01v8, 2/20 um a side        6.2 uA a side
PMOS mirror                 pfet_01v8_lvt, 24/4 um               6.2 uA
Cascodes                    nfet_01v8 8/2 and 32/2, lvt 16/2     L = 2 um
Bias branches               vbn, vbnc, vbpc and the ib diode     1 uA each
Bottom plates               estimate, 3 % of the MIM value       600 fF, 6 fF
==========================  ===================================  ==============

The preamp draws 26.7 uA at typical, 2.7 uA more than its budget of 24 uA.
The channel total stays near 48 uA against the specification's 100 uA.

4 Performance
=============

Every figure below comes from the schematic. benches/preamp_loop.sp
(preamp_loop) holds the preamp with the real bias, vcm and trim_dac blocks,
the DAC at code 32, and amp2 on out, so that R1 loads the OTA. It breaks the
loop between out and fb with a voltage and a current injection and combines
the two runs into the return ratio T, which it writes to loop_preamp.txt.
The post step ``python3 -m lenbandtrim.loop`` takes the phase margin and the
crossover from that file. The deck also prints, as comment lines, the
operating point, the OTA's loaded open-loop gain at 1 kHz and the
closed-loop gain from IN to out. The runs are ``signoff sim
signoff/lenbandtrim.toml preamp_loop --corner C``.

===============================  ========  ========  ========  ============
Figure                           slow      tt        fast      Limit
===============================  ========  ========  ========  ============
Phase margin (deg)               93.5      90.6      87.1      55 or more
Crossover (kHz)                  236       245       258
Loaded open-loop gain (dB)       70.4      69.3      67.8      66 at fast
Loop gain at 1 kHz (dB)          30.1      28.9      27.3      26 or more
Closed-loop gain, 1 kHz (dB)     39.72     39.68     39.57     about 40
Closed-loop -3 dB (kHz)          316       355       376       45 or more
Supply current (uA)              26.3      26.7      26.8      24 budget
OTA inputs from vcm (mV)         -0.03     0.01      0.08
===============================  ========  ========  ========  ============

The same bench at the crossings of the ranges gives 88.7 deg and a loaded
gain of 67.0 dB at fast with VDD at 1.7 V (``--corner fast --at vdd=1.7``),
and 93.6 deg and 70.6 dB at slow with VDD at 1.9 V (``--corner slow --at
vdd=1.9``). At slow and 1.7 V the tail keeps 0.27 V, the NMOS mirror 0.41 V
and the PMOS mirror 0.34 V of headroom (preamp_loop, slow).

5 Pseudo-resistor and gate voltage
==================================

benches/pseudo_resistor.sp is a block run of one stack wired as in the
preamp: its driven end a at VDD/2 with the main well tied there, the
far-end well on vcm, and the far end b held at VDD/2, as the OTA input is.
a is moved 1 mV above and below b, and the transresistance is 2 mV over the
difference of the two currents that leave b, with vg swept from 0.2 V to
1.0 V. Current that the inner junctions shunt to vcm or to the well does not
reach b, so it does not count, as in the preamp. The run does this for the
stack with the n-well diodes of both wells and for the same stack without
them, and prints the vg at which 1/(2 pi R Cf), with Cf = 200 fF, is 1 Hz,
1.6 Hz and 60 Hz. The table below is the input of the VCOARSE placement
(schematic, `signoff sim signoff/lenbandtrim.toml pseudo_resistor --corner
CORNER`).

=============  ===============  ===============  ===============
Corner         vg for 1 Hz (V)  vg for 1.6 Hz    vg for 60 Hz
=============  ===============  ===============  ===============
slow           0.367            0.353            0.231
tt             0.486            0.470            0.338
fast           0.676            0.653            0.488
=============  ===============  ===============  ===============

The stack with and without the n-well diodes gives the same vg to 0.1 mV at
every corner, so the well ties keep the well leakage out of the stack.

With the far-end device in its own well on vcm, the contacted diffusion at
b no longer lies across the stack, and the fast corner's cap near 613 GOhm
is gone: 1 Hz is reached at fast at 0.676 V, against no vg at all in the
first cut (doc/failures/preamp_junction_floor.rst). The junction at the
inner node mid4 now shunts to an AC ground and raises the transresistance,
as a T-network does. Its cost is a DC gain of 1 + R*Gj for the OTA offset,
which section 7 and the trim bench's notes show. At slow the run loses the
current difference in the solution's resolution above vg of about 0.62 V,
where the transresistance passes 1.5 POhm.

In the channel the low cut-off is not exactly 1/(2 pi R Cf) of the block
run's DC transresistance: Cin and the input node capacitance reach the
feedback node through the finite loop gain, and the stack's inner nodes
carry junction capacitance, which the DC figure leaves out. At the vg of the 1.6 Hz
column the trim curves of the channel read 1.30 Hz (slow), 1.48 Hz (tt) and
1.72 Hz (fast), interpolated between codes (trim bench, schematic, section
3 of "Trim DAC, VCOARSE and the trim window"). The channel reaches 1 Hz at
fast at 0.679 V and 60 Hz at slow at 0.224 V.

6 Noise
=======

The channel's noise bench (trimmed, spike setting, electrode resistors
noiseless, output noise from 1 Hz to 10 kHz divided by the 1 kHz gain) gives
3.57 uV, 3.72 uV and 3.97 uV rms at slow, tt and fast (`signoff run`,
schematic). An earlier scratch deck of the preamp alone, with vg from a
source, gave 3.66 uV, 3.78 uV and 3.99 uV; that deck was not kept. In that
run the input pair gave 53 % of the noise power at tt, the bleed sinks 25 %,
the NMOS mirrors 18 % and the PMOS mirror 4 %.

The pseudo-resistors give 0.2 %, because the kit's BSIM4 channel noise at
zero drain voltage is about a hundredth of 4kT times the channel
conductance: a single stack device at 100 GOhm shows 3.8 uV/sqrt(Hz)
open-circuit in .noise against 41 uV/sqrt(Hz) for a resistor of the same
value (scratch deck, not kept). The thermal noise of the two stacks, kT/Cf
above 1 Hz with the low cut-off at 1.5 Hz, is about 1.6 uV at the input
(estimate), which would raise the tt figure to about 4.1 uV. The .noise
figure understates the pseudo-resistor noise for this reason.

7 Offset and well leakage
=========================

The trim bench prints the DC levels of the OTA inputs (inn, inp) and of
pre_out against vcm, and the output offset of OUT, at codes 0, 32, 63 and
the trimmed code (schematic, `signoff sim signoff/lenbandtrim.toml trim
--corner CORNER --samples 0`, no mismatch). The table gives them in mV.

=======  ======  ============  ============  ========  ========
Corner   Code    inn           inp           pre_out   OUT
=======  ======  ============  ============  ========  ========
tt       0       +0.01         +0.00         +0.01     -0.02
tt       30      +0.21         +0.20         +0.01     -0.02
tt       32      +0.53         +0.52         +0.01     -0.02
tt       63      +0.01         +0.00         +0.17     -0.35
fast     0       +0.05         +0.00         +0.05     -0.14
fast     32      +0.05         +0.00         +0.05     -0.14
fast     58      +0.05         -0.00         +0.12     -0.28
fast     63      +0.05         +0.00         +0.19     -0.42
=======  ======  ============  ============  ========  ========

The output offset grows with the code, as 1 + R*Gj does, from -0.14 mV to
-0.42 mV at fast and from -0.02 mV to -0.35 mV at tt; at the trimmed code it
is -0.02 mV (tt) and -0.28 mV (fast). The OTA inputs stay within 0.6 mV of
vcm and within 0.05 mV of each other at every code of tt and fast, against
the trim's check of 50 mV and 5 mV.

With mismatch (20 fixed-seed samples, `signoff sim signoff/lenbandtrim.toml
trim --corner CORNER --samples 20`, schematic) the output offset has a sigma
of 15 mV at tt and at fast, before and after trim, and ranges from -22.8 mV
to 36.2 mV (tt) and from -22.4 mV to 40.8 mV (fast, trimmed); most of it is
amp2's own offset, which does not follow the code. The OTA's offset reaches
pre_out with the stack's DC gain: over the samples whose pre_out at code 0
is 0.2 mV or more from vcm, pre_out at code 63 is 10 to 33 times its value
at code 0 at tt (largest -33.7 mV against -1.03 mV) and 3.2 to 4.7 times at
fast, where the junctions are leakier.
The OTA inputs stay within 2.4 mV of vcm and within 1.9 mV of each other at
codes 0, 32, 63 and the trimmed code of every sample, and the trim's check
passed at every measured code. At slow the check passes
at codes 0 to 59 and stops the bench at code 60, where ngspice finds no
operating point (doc/failures/slow_top_code_operating_point.rst). There the
DC loop of the preamp is nearly open: in scratch decks at slow, pre_out sits
13 mV below and above vcm at codes 58 and 59 while the OTA inputs stay
within 0.1 mV of it.

The trim bench at fast was run once with the four n-well diodes of
cells/channel.spice and once with them removed from a scratch copy of the
project in build/ (`signoff sim signoff/lenbandtrim.toml trim --corner fast
--samples 0`, schematic). The main wells are tied to the driven ends and the
far-end wells to vcm, so no well leakage flows through the stacks, and the
curve moves by less than 0.1 %.

==========================  ===============  ===============
Figure                      with diodes      without diodes
==========================  ===============  ===============
Trimmed code                58               58
Trimmed low cut-off         1.550 Hz         1.551 Hz
Lowest low cut-off          0.698 Hz         0.699 Hz
Code 32                     126.2 Hz         126.3 Hz
OTA inputs from vcm         +0.05 mV         +0.05 mV
==========================  ===============  ===============

8 Open items
============

The items below are not closed in this cut.

- The fast-corner floor of the stack (section 5) leaves the 1 Hz reach at
  fast unmet, with 1.55 Hz as the best figure.
- The supply current is 2.7 uA over the preamp's budget; the channel draws
  45.7 uA at tt.
- The pseudo-resistor noise is not simulated (section 6).
- No layout has been made.
