..
   ----------------------------------------------------------------------------
   trim_dac.rst    trim DAC, VCOARSE placement and trim window
   ----------------------------------------------------------------------------

======================================
Trim DAC, VCOARSE and the trim window
======================================

1 Design
========

The trim DAC (cells/trim_dac.spice, typed out by tools/gen_trim_dac.py) adds
code x 8.0 mV to VCOARSE at tt and drives the gate line vg of both
pseudo-resistor stacks. A diode of 12 unit cells carries the reference
current (VDD - VSG)/Rref into Rref, 848 kOhm of res_high_po to VSS, 0.70 uA
at tt, and each of the 63 unit cells copies a twelfth of it. A unit cell is
two pfet_01v8 of W/L 1.5/20 in series (60 um2), and every cell is its own
instance, so that each draws its own mismatch. The cells of bit k are joined
and steered by one pair of PMOS switches, into the 138 kOhm load from vg to
VCOARSE when the bit is 1, or into an equal dump resistor to VCOARSE when it
is 0. The bits are buffered by two inverters each on the block's supply.
10 pF of MIM on vg keeps the load's noise out of the stacks above 115 kHz.

Because the unused current returns to VCOARSE through the dump resistor, the
current out of the VCOARSE pin does not change with the code. In a recorder
with one coarse source for many channels, trimming one channel therefore
does not move the gate voltage of the others.

The step is Rload/Rref x (VDD - VSG)/12. The resistor corner and its drift
with temperature cancel in the ratio of two res_high_po resistors of one
width, and VDD - VSG grows from the slow corner (1.7 V, high thresholds,
0 C) to the fast one (1.9 V, low thresholds, 70 C). The step is therefore
6.5 mV at slow and 9.8 mV at fast. The fast corner needs the wide span,
because its 1 Hz point lies highest in vg, and the slow corner the fine
step, because its step ratio sets the trim window. vg also rises with VDD,
by about 0.35 V/V at the trimmed code, which takes up most of the 0.5 V/V by
which vcm, the source of the stacks, moves with the supply.

The first cut took the unit current from the bias block, so it followed
IBIAS and the step followed the load resistor: 1.18 times larger at slow
than at fast. Once the far-end junction was taken off the stacks, that
spread put the slow corner's top codes at vg of 0.76 V and more, where the
stacks no longer close the preamp's DC loop (section 4).

2 Figures
=========

The figures below are from the block run trim_dac_block (bias and trim_dac
alone, schematic), run by `signoff sim signoff/lenbandtrim.toml
trim_dac_block --corner CORNER --samples 0`. DNL is taken against the
end-point step.

=========================  ========  ========  ========
Figure                     slow      tt        fast
=========================  ========  ========  ========
Step (mV)                  6.46      8.02      9.76
Span, code 0 to 63 (mV)    407.2     505.3     614.7
Largest DNL (LSB)          0.010     0.008     0.007
Current out of VCOARSE     2.73 uA   3.68 uA   4.96 uA
Its change over the codes  0.018 nA  0.023 nA  0.042 nA
=========================  ========  ========  ========

The change of the VCOARSE current over the codes is held by the project's
own row vcoarse_current_change (at most 10 nA at every corner), which
`signoff run` checks with this block run.

With mismatch (20 fixed-seed samples at tt, `signoff sim
signoff/lenbandtrim.toml trim_dac_block --corner tt --samples 20`,
schematic) the step lies between 7.94 mV and 8.04 mV (sigma 0.027 mV), the
DNL at the carry from code 31 to 32 has a sigma of 0.066 LSB (3 sigma
0.20 LSB, against the 0.15 LSB of the plan's budget), and the largest DNL of
any sample is 0.18 LSB. The lower unit current (58 nA instead of 83 nA)
costs some of the units' matching. The trim window still holds, because the
step ratio at the slow corner fell from 1.34 to 1.24: with a DNL of 0.2 LSB
the nearest code lies within 1.6 Hz x 1.27^(+-0.7), 1.36 Hz to 1.89 Hz, at
the largest step ratio of the three corners. The current out of VCOARSE
changes by at most 0.21 nA over the codes of one sample.

3 VCOARSE placement
===================

VCOARSE is one value at every corner, 0.150 V, in benches/conditions.spice,
which every bench and the trim procedure read. It sits near the middle of
its window, which the pseudo_resistor block run (section 5 of "Preamplifier
and pseudo-resistor stacks") and the DAC spans give. Code 0 must reach
60 Hz at slow, which needs vg at or below 0.231 V there, and code 63 must
reach 1 Hz at fast, which needs vg at or above 0.676 V, so with the fast
span of 614.7 mV VCOARSE must lie between 0.061 V and 0.231 V. 0.150 V
leaves 81 mV (12 slow codes) to the one end and 89 mV (9 fast codes) to the
other. The slow corner's top code then lies at 0.557 V.

The trim bench (extracted preamp, other blocks schematic, `signoff sim
signoff/lenbandtrim.toml trim --corner CORNER --samples 0`) gave the
following.

=======================  ===========  ===========  ===========
Figure                   slow         tt           fast
=======================  ===========  ===========  ===========
Trimmed code             30           39           51
Trimmed low cut-off      1.550 Hz     1.617 Hz     1.654 Hz
Step ratio, code - 1     1.236        1.268        1.215
Step ratio, code + 1     0.808        0.789        0.822
Code 32                  1.018 Hz     8.14 Hz      100.5 Hz
Highest, code 0          174.2 Hz     192.4 Hz     185.6 Hz
Lowest, code 63          0.010 Hz     0.011 Hz     0.117 Hz
Output offset, code 63   +0.15 mV     -0.04 mV     -1.29 mV
=======================  ===========  ===========  ===========

The step ratio is the low cut-off of each neighbour over that of the trimmed
code, which the trim bench prints at every corner. The OTA inputs lie within
0.4 mV of vcm at the four codes that the bench prints (0, 32, the trimmed
code and 63), and the input-level check of the trim (50 mV from vcm, 5 mV
between the inputs) passes at all 64 codes of the three runs.

With mismatch (20 fixed-seed samples a corner, `signoff sim
signoff/lenbandtrim.toml trim --corner CORNER --samples 20`, extracted
preamp) the trimmed low cut-off lies between 1.453 Hz and 1.769 Hz at slow
and between 1.490 Hz and 1.726 Hz at fast. The tt samples are in the
sign-off run (doc/ci_time.rst and README.md). The output offset has a sigma
of about 17 mV at slow and fast, before and after trim alike.

The crossings of the ranges, the fast corner at 75 C among them, are in
doc/crossings.rst.

4 Top codes at the slow corner
==============================

With the far-end device of each stack in its own well on vcm, the only DC
path from the preamp's output to its inputs is the stacks' channel. Where
that channel conducts less than the junction of the input node to vcm (and
ngspice's gmin across it), the preamp has no DC loop left: its offset then
sees a DC gain of 1 + R Gj that exceeds the OTA's own, and in the first
DAC with its IBIAS-following step, no operating point was found at slow
from vg of about 0.76 V up (doc/failures/slow_top_code_operating_point.rst).
With the resistor reference of section 1 the slow corner's code 63 lies at
0.557 V, where the trim bench finds the operating point with pre_out within
0.1 mV of vcm.
