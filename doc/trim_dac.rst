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
code x 9.7 mV to VCOARSE at tt and drives the gate line vg of both
pseudo-resistor stacks. The 1 uA that the bias block sinks from ib flows
through a diode of 12 unit cells, so each of the 63 unit cells of the DAC
carries 83 nA, which follows IBIAS and not the process. A unit cell is two
pfet_01v8 of W/L 1.5/20 in series (60 um2), in strong inversion with an
overdrive of about 0.28 V, and every cell is its own instance, so that each
draws its own mismatch. The cells of bit k are joined and steered by one
pair of PMOS switches, into the 119 kOhm load from vg to VCOARSE when the
bit is 1, or into an equal dump resistor to VCOARSE when it is 0. The bits
are buffered by two inverters each on the block's supply. 10 pF of MIM on vg
keeps the load's noise out of the stacks above 130 kHz.

Because the unused current returns to VCOARSE through the dump resistor, the
current out of the VCOARSE pin is 5.2 uA at every code. In a recorder with
one coarse source for many channels, trimming one channel therefore does not
move the gate voltage of the others.

2 Figures
=========

The figures below are from the block run trim_dac_block (bias and trim_dac
alone, schematic), run by `signoff sim signoff/lenbandtrim.toml
trim_dac_block --corner CORNER --samples 0`. DNL is taken against the
end-point step.

=========================  ========  ========  ========
Figure                     slow      tt        fast
=========================  ========  ========  ========
Step (mV)                  10.51     9.75      8.88
Span, code 0 to 63 (mV)    662.0     614.2     559.2
Largest DNL (LSB)          0.019     0.010     0.007
Current out of VCOARSE     5.14 uA   5.19 uA   5.23 uA
Its change over the codes  0.12 nA   0.06 nA   0.04 nA
=========================  ========  ========  ========

The change of the VCOARSE current over the codes is held by the project's
own row vcoarse_current_change (at most 10 nA at every corner), which
`signoff run` checks with this block run.

With mismatch (20 fixed-seed samples at tt, `signoff sim ... trim_dac_block
--corner tt --samples 20`, schematic) the step lies between 9.51 mV and
9.96 mV (sigma 0.14 mV), the DNL at the carry from code 31 to 32 has a sigma
of 0.054 LSB (3 sigma 0.16 LSB, against the 0.15 LSB of the plan's budget),
and the largest DNL of any sample is 0.116 LSB. The current out of VCOARSE
has a sigma of 76 nA from sample to sample and changes by at most 0.32 nA
over the codes of one sample.

3 VCOARSE placement
===================

VCOARSE is one value at every corner, 0.220 V, in benches/conditions.spice,
which every bench and the trim procedure read. It was placed from the
pseudo_resistor block run (doc/preamp.rst, section 5) and then checked with
the trim bench. Code 0 must reach 60 Hz at slow, which needs vg at or below
0.231 V there, and code 63 must reach below 1.6 Hz at fast, which the channel
does above about 0.765 V. With the fast span of 559 mV, VCOARSE must lie
between about 0.206 V and 0.231 V. The 1 Hz reach at fast is not possible
with this stack (doc/failures/preamp_junction_floor.rst).

The trim bench (schematic, `signoff sim ... trim --samples 0`) gave the
following at the three corners.

=====================  ========  ========  ========
Figure                 slow      tt        fast
=====================  ========  ========  ========
Trimmed code           12        25        61
Trimmed low cut-off    1.601 Hz  1.793 Hz  1.623 Hz
Highest, code 0        66.7 Hz   176 Hz    173 Hz
Lowest measured        0.011 Hz  0.012 Hz  1.55 Hz
=====================  ========  ========  ========

The step ratio near 1.6 Hz is about 1.33 at tt and 1.41 at slow, so the
nearest code lies within 1.35 Hz to 1.90 Hz at slow before mismatch.
