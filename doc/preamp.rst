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

benches/pseudo_resistor.sp is a block run of one stack, its driven end at
VDD/2 and its well tied there. It holds the far end 1 mV above and below
and takes the small-signal resistance from the two currents, with vg swept
from 0.2 V to 1.0 V, for the stack with its n-well diode and for the same
stack without it. From R(vg) it prints the vg at which 1/(2 pi R Cf), with
Cf = 200 fF, is 1 Hz, 1.6 Hz and 60 Hz. The table below is the coarse gate
voltage placement input (schematic, pseudo_resistor at each corner, run with
the corner header of signoff).

=============  ===============  ===============  ===============
Corner         vg for 1 Hz (V)  vg for 1.6 Hz    vg for 60 Hz
=============  ===============  ===============  ===============
slow           0.367            0.353            0.231
tt             0.486            0.470            0.338
fast           not reached      0.742            0.489
=============  ===============  ===============  ===============

The stack with and without the n-well diode gives the same vg to 0.1 mV at
every corner, so the well tie keeps the well leakage out of the stack.

At the fast corner the stack does not exceed 613 GOhm at any vg, against
796 GOhm for 1 Hz. The limit is the zero-bias conductance of the contacted
p+ diffusion at the far end, about 1.6 pS at 70 C in the kit's junction
model, which lies across the whole stack because the well is tied to the
driven end. The same stack with its junction areas set to zero reaches
4 TOhm and gives 0.683 V for 1 Hz and 0.653 V for 1.6 Hz at fast (scratch
run of the same deck). The 1 Hz reach of the tuning row is therefore out of
reach at fast with this stack, and the span from 0.231 V (60 Hz at slow) to
0.742 V (1.6 Hz at fast), 511 mV, exceeded the 466 mV that the DAC then
spanned at fast. doc/failures/preamp_junction_floor.rst holds the case, and
doc/trim_dac.rst the larger DAC step and the VCOARSE of 0.220 V that
followed.

In the channel the low cut-off is a little below 1/(2 pi R Cf), because Cin
and the input node capacitance reach the feedback node through the finite
loop gain. With vg at the 1.6 Hz value of the table, the preamp's low
cut-off reads 1.51 Hz (tt), 1.32 Hz (slow) and 1.72 Hz (fast) in the
scratch noise runs of section 6.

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

7 Well leakage at fast
======================

The trim bench at fast was run once with the two n-well diodes and once
with them removed from a copy of cells/preamp.spice (`signoff sim ... trim
--corner fast --samples 0`, schematic). The wells are tied to the driven
end, so their leakage does not flow through the stacks, and the curve moves
by less than a code.

==========================  ===============  ===============
Figure                      with diodes      without diodes
==========================  ===============  ===============
Trimmed code                61               61
Trimmed low cut-off         1.623 Hz         1.615 Hz
Lowest low cut-off          1.553 Hz         1.546 Hz
Code 32                     45.9 Hz          46.1 Hz
OTA inputs from VCM         +0.05 mV         +0.05 mV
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
