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
code x 8.4 mV to VCOARSE at tt and drives the gate line vg of both
pseudo-resistor stacks. The 1 uA that the bias block sinks from ib flows
through a diode of 12 unit cells, so each of the 63 unit cells of the DAC
carries 83 nA, which follows IBIAS and not the process. A unit cell is two
pfet_01v8 of W/L 1.5/20 in series (60 um2), in strong inversion with an
overdrive of about 0.28 V, and every cell is its own instance, so that each
draws its own mismatch. The cells of bit k are joined and steered by one
pair of PMOS switches, into the 103 kOhm load from vg to VCOARSE when the
bit is 1, or into an equal dump resistor to VCOARSE when it is 0. The bits
are buffered by two inverters each on the block's supply. 10 pF of MIM on vg
keeps the load's noise out of the stacks above 155 kHz.

Because the unused current returns to VCOARSE through the dump resistor, the
current out of the VCOARSE pin is 5.2 uA at every code. In a recorder with
one coarse source for many channels, trimming one channel therefore does not
move the gate voltage of the others.

The load sets the step. It follows the res_high_po corner and temperature,
so the step is largest at the slow corner, where it also sets the step ratio
of the low cut-off and so the trim window, and smallest at the fast corner,
where the span must reach the 1 Hz point. 103 kOhm gives 9.09 mV at slow,
which keeps the step ratio near 1.6 Hz at 1.35 or less there (section 3).

2 Figures
=========

The figures below are from the block run trim_dac_block (bias and trim_dac
alone, schematic), run by `signoff sim signoff/lenbandtrim.toml
trim_dac_block --corner CORNER --samples 0`. DNL is taken against the
end-point step.

=========================  ========  ========  ========
Figure                     slow      tt        fast
=========================  ========  ========  ========
Step (mV)                  9.09      8.44      7.68
Span, code 0 to 63 (mV)    573.0     531.6     484.0
Largest DNL (LSB)          0.019     0.010     0.007
Current out of VCOARSE     5.14 uA   5.19 uA   5.23 uA
Its change over the codes  0.09 nA   0.04 nA   0.03 nA
=========================  ========  ========  ========

The change of the VCOARSE current over the codes is held by the project's
own row vcoarse_current_change (at most 10 nA at every corner), which
`signoff run` checks with this block run.

With mismatch (20 fixed-seed samples at tt, `signoff sim
signoff/lenbandtrim.toml trim_dac_block --corner tt --samples 20`,
schematic) the step lies between 8.23 mV and 8.62 mV (sigma 0.12 mV), the
DNL at the carry from code 31 to 32 has a sigma of 0.054 LSB (3 sigma
0.16 LSB, against the 0.15 LSB of the plan's budget), and the largest DNL of
any sample is 0.116 LSB. The current out of VCOARSE has a sigma of 76 nA
from sample to sample and changes by at most 0.32 nA over the codes of one
sample.

3 VCOARSE placement
===================

VCOARSE is one value at every corner, 0.212 V, in benches/conditions.spice,
which every bench and the trim procedure read. It sits in the middle of its
window, which the pseudo_resistor block run (section 5 of "Preamplifier and
pseudo-resistor stacks") and the DAC span give. Code 0 must reach 60 Hz at
slow, which needs vg at or below 0.231 V there, and code 63 must reach 1 Hz
at fast, which needs vg at or above 0.676 V, so with the fast span of
484.0 mV VCOARSE must lie between 0.192 V and 0.231 V. The middle is
0.212 V, which leaves about 20 mV to each end.

In the channel the low cut-off departs from the stack's 1/(2 pi R Cf) by a
few codes' worth (section 5 of "Preamplifier and pseudo-resistor stacks"),
so the trim bench gives the margins that count. At slow, code 0 gives
81 Hz, and at fast, code 63 gives 0.70 Hz. The same window taken from the
trim curves runs from 0.195 V to 0.224 V.

The trim bench (schematic, `signoff sim signoff/lenbandtrim.toml trim
--corner CORNER --samples 0`) gave the following. At slow the bench stops
at code 60, whose operating point ngspice does not find (section 4), so the
slow column comes from the .ac results that the same run wrote for codes 0
to 59, read with the trim's own measurement in a scratch script.

=======================  ===========  ===========  ===========
Figure                   slow         tt           fast
=======================  ===========  ===========  ===========
Trimmed code             15           30           58
Trimmed low cut-off      1.489 Hz     1.707 Hz     1.550 Hz
Step ratio, code - 1     1.337        1.283        1.173
Step ratio, code + 1     0.745        0.779        0.858
Code 32                  < 0.01 Hz    1.037 Hz     126.2 Hz
Highest, code 0          81.2 Hz      176.3 Hz     174.9 Hz
Lowest measured          0.013 Hz     0.011 Hz     0.698 Hz
=======================  ===========  ===========  ===========

The step ratio is the low cut-off of each neighbour over that of the trimmed
code, which the trim bench prints at every corner. With the far-end well the
fast corner trims on the channel's resistance, and its step ratio, 1.17, is
below the typical one. The fast corner run once at 75 C, outside CI
(`signoff sim signoff/lenbandtrim.toml trim --corner fast --samples 0 --at
temp=75`, schematic), trims at code 60 to 1.552 Hz with step ratios of
1.176 and 0.853, and its lowest low cut-off is 0.949 Hz, so the trim still
brackets 1.6 Hz 5 K above the corner.

With mismatch (20 fixed-seed samples a corner, `signoff sim
signoff/lenbandtrim.toml trim --corner CORNER --samples 20`, schematic, one
corner at a time) the trimmed low cut-off lies between 1.449 Hz and
1.784 Hz at tt (codes 29 to 31, step ratios 1.272 to 1.299) and between
1.487 Hz and 1.726 Hz at fast (codes 56 to 59, step ratios 1.160 to 1.175).
At slow 14 of the 20 samples stop at code 63, which a bisected sample
measures first: 8 find no operating point there, and 6 get a low cut-off
above 1.6 Hz from code 63's .ac, so that codes 0 and 63 do not bracket
1.6 Hz. The 6 samples that finish trim at codes 14 and 15 to 1.503 Hz to
1.846 Hz, with step ratios of 1.336 to 1.349. At code 63 their pre_out lies
20 mV to 194 mV above vcm and OUT up to 379 mV below it, which is the
stack's DC gain for the OTA offset at work (section 4).

4 Top codes at the slow corner
==============================

At slow the operating point of the channel is not found from vg of about
0.76 V up (VSG of the stacks below about 90 mV), which is code 60 and above
with VCOARSE at 0.212 V. ngspice's gmin and source stepping fail there, and
its transient fallback returns vcm at 0.43 V, so the trim's input-level
check stops the bench. doc/failures/slow_top_code_operating_point.rst holds
the case. No VCOARSE and no step of this DAC avoid it while both tuning
reaches hold, because the step spreads by 18 % from fast to slow with the
load resistor.
