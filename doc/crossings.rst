..
   ----------------------------------------------------------------------------
   crossings.rst    block benches at the crossings of the ranges
   ----------------------------------------------------------------------------

=====================================
Crossings of the specification ranges
=====================================

1 Runs
======

Before the corners count as closed, each block's shortest bench and the trim
of the whole channel were run once, outside CI, at the crossings that the
specification's ranges allow. ``make crossings`` runs them (tools/crossings.py,
three benches at a time). It writes a configuration of its own,
build/crossings/crossings.toml, with the blocks, benches and [spice]
settings of signoff/lenbandtrim.toml and the crossings below as its corners,
and records every figure, failures too, in runs/crossings.txt. The run
quoted here is ``python3 tools/crossings.py --jobs 3`` on commit 81be997
(its only uncommitted change was to doc/preamp.rst), with the preamp
extracted and the other blocks as schematics. The trim runs every code
(``--samples 0``).

The crossings are listed below.

=====================  =======  ======  =====  ====================  =============================================
Crossing               Process  VDD     Temp   Resistors, capacitors  What it crosses
=====================  =======  ======  =====  ====================  =============================================
slow_cold              ss       1.7 V   0 C    high                  slow and cold (the slow corner)
fast_hot_low_supply    ff       1.7 V   70 C   low                   fast and hot at the low supply
ss_passives_low        ss       1.7 V   0 C    low                   slow transistors against low passives
ff_passives_high       ff       1.9 V   70 C   high                  fast transistors against high passives
fast_75c               ff       1.9 V   75 C   low                   the fast corner 5 K above the range
=====================  =======  ======  =====  ====================  =============================================

2 Figures
=========

Every bench worked at every crossing, and no row was missed. The table
gives the figures that bear on the rows; runs/crossings.txt holds all that
each bench printed.

===========================  =========  ==========  ==========  ==========  ==========
Figure                       slow_cold  fast_hot,   ss,         ff,         fast_75c
                                        1.7 V       low R, C    high R, C
===========================  =========  ==========  ==========  ==========  ==========
DAC step (mV)                6.46       7.55        6.13        10.21       9.83
DAC span (mV)                407        475         386         643         619
vg for 1 Hz, stack (V)       0.367      0.576       0.367       0.676       0.692
vg for 60 Hz, stack (V)      0.231      0.388       0.231       0.488       0.498
Trimmed code                 30         53          33          48          53
Trimmed low cut-off (Hz)     1.550      1.570       1.504       1.518       1.454
Step ratio, code - 1         1.236      1.171       1.222       1.235       1.222
Lowest low cut-off (Hz)      0.010      0.309       0.011       0.044       0.148
Highest low cut-off (Hz)     174        192         194         171         177
Output offset, trimmed (mV)  +0.05      -0.24       +0.05       -0.24       -0.39
Preamp phase margin (deg)    93.6       89.0        89.4        91.7        87.5
amp2 phase margin (deg)      84.4       78.4        78.0        85.0        78.5
amp2 gain (dB)               5.99       6.00        6.01        5.98        6.00
amp2 high cut-off, spike     12.02 kHz  17.37 kHz   19.57 kHz   10.65 kHz   17.32 kHz
amp2 high cut-off, field     235 Hz     358 Hz      397 Hz      213 Hz      357 Hz
===========================  =========  ==========  ==========  ==========  ==========

The trim window holds at every crossing: VCOARSE (0.150 V) and the DAC step
leave the 1.6 Hz point inside the codes, the lowest low cut-off stays below
1 Hz and the highest above 60 Hz. The DAC step follows VDD - VSG and not
the resistor corner, so it is smallest with slow transistors at 1.7 V and
largest with fast transistors at 1.9 V, whatever the passives do.

The fast corner at 75 C (finding C2) trims at code 53 to 1.454 Hz, with a
local step ratio of 1.222 and 0.814, as at 70 C, and its lowest low cut-off
is 0.148 Hz, so the trim sits on the channel's resistance 5 K above the
range.

3 Margins under 5 %
===================

The passives crossings bring amp2's high cut-offs near their limits, because
R2 and its capacitors move together. Slow transistors with low passives give
19.57 kHz and 397 Hz, 2.2 % and 0.8 % under the upper limits of 20 kHz and
400 Hz, and fast transistors with high passives give 10.65 kHz and 213 Hz,
6.5 % and 6.3 % over the lower limits. These are block figures of amp2 alone
(amp2_block); no row is missed at any crossing. The plan's fallback for a
spread under 5 % to a limit (R2 as a T-network, section 3.3 of the
architecture) has not been taken, because the sign-off corners, where
resistors and capacitors move in the same direction as the transistors, keep
11.98 kHz to 17.62 kHz and 234 Hz to 360 Hz. The case is recorded here for
the datasheet.
