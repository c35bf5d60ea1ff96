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
quoted here is ``python3 tools/crossings.py --jobs 2`` on commit e1a82ba,
after amp2's Cs and Clfp were enlarged to centre its high cut-offs (the
design review of the drawn core, finding D3), with the preamp extracted and
the other blocks as schematics. The trim runs every code (``--samples 0``).
The run before it, ``python3 tools/crossings.py --jobs 3`` on commit
81be997 (its only uncommitted change was to doc/preamp.rst), is the
"before" of section 3; it is in the history of runs/crossings.txt.

The crossings are listed below.

=====================  =======  ======  =====  =====================  =============================================
Crossing               Process  VDD     Temp   Resistors, capacitors   What it crosses
=====================  =======  ======  =====  =====================  =============================================
slow_cold              ss       1.7 V   0 C    high                   slow and cold (the slow corner)
fast_hot_low_supply    ff       1.7 V   70 C   low                    fast and hot at the low supply
ss_passives_low        ss       1.7 V   0 C    low                    slow transistors against low passives
ff_passives_high       ff       1.9 V   70 C   high                   fast transistors against high passives
fast_75c               ff       1.9 V   75 C   low                    the fast corner 5 K above the range
=====================  =======  ======  =====  =====================  =============================================

2 Figures
=========

Every bench worked at every crossing, and no row was missed. The table
gives the figures that bear on the rows, from the run on commit e1a82ba;
runs/crossings.txt holds all that each bench printed.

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
amp2 phase margin (deg)      84.4       78.4        77.9        85.0        78.5
amp2 gain (dB)               5.99       6.00        6.01        5.98        6.00
amp2 high cut-off, spike     11.78 kHz  17.04 kHz   19.19 kHz   10.44 kHz   16.99 kHz
amp2 high cut-off, field     229 Hz     349 Hz      387 Hz      207 Hz      348 Hz
VCOARSE pin current (uA)     2.73       3.83        3.45        3.89        4.98
===========================  =========  ==========  ==========  ==========  ==========

The trim window holds at every crossing: VCOARSE (0.150 V) and the DAC step
leave the 1.6 Hz point inside the codes, the lowest low cut-off stays below
1 Hz and the highest above 60 Hz. The DAC step follows VDD - VSG and not
the resistor corner, so it is smallest with slow transistors at 1.7 V and
largest with fast transistors at 1.9 V, whatever the passives do. The step
ratio above is that of code - 1 over the trimmed code, as the trim bench
prints it.

The fast corner at 75 C (finding C2 of the review of the first cut) trims
at code 53 to 1.454 Hz, with a local step ratio of 1.222 and 0.814, as at
70 C, and its lowest low cut-off is 0.148 Hz, so the trim sits on the
channel's resistance 5 K above the range.

3 amp2's high cut-offs, before and after centring
=================================================

The passives crossings bring amp2's high cut-offs nearest their limits,
because R2 and its capacitors move together. In the run on 81be997 the
crossings spanned 10.65 kHz to 19.57 kHz and 213 Hz to 397 Hz, 2.2 % and
0.8 % under the upper limits, with geometric centres of 14.44 kHz and
290.8 Hz against the windows' 14.14 kHz and 282.8 Hz (finding D3). Cs went
from 0.67 pF (18.2 um square) to 0.686 pF (18.35 um square) and the 15
Clfp units from 30 um to 30.4 um square (27.3 pF to 28.0 pF), in
cells/amp2.spice on commit e1a82ba.

=======================  ===============  ==============  =======  =============  ============
amp2 block figure        Before, 81be997  After, e1a82ba  Change   Limit          Margin after
=======================  ===============  ==============  =======  =============  ============
Spike, ss_passives_low   19.57 kHz        19.19 kHz       -1.96 %  20 kHz max     4.1 %
Spike, ff_passives_high  10.65 kHz        10.44 kHz       -1.96 %  10 kHz min     4.4 %
Field, ss_passives_low   396.9 Hz         386.6 Hz        -2.58 %  400 Hz max     3.3 %
Field, ff_passives_high  212.5 Hz         207.2 Hz        -2.53 %  200 Hz min     3.6 %
Spike, slow_cold         12.02 kHz        11.78 kHz       -2.00 %  10 to 20 kHz   17.8 %
Field, slow_cold         235.5 Hz         229.5 Hz        -2.54 %  200 to 400 Hz  14.7 %
Spike, fast_75c          17.32 kHz        16.99 kHz       -1.92 %  10 to 20 kHz   15.1 %
Field, fast_75c          356.8 Hz         347.6 Hz        -2.58 %  200 to 400 Hz  13.1 %
=======================  ===============  ==============  =======  =============  ============

The margin is the distance to the nearer limit as a fraction of that limit.
Both passives crossings now lie 3.3 % or more inside each limit, against the
3 % that finding D3 asks: the tightest is the field-potential setting at
ss_passives_low, 386.6 Hz against 400 Hz (the ratio 400/386.6 is 1.035).
The geometric centres of the crossings are now 14.15 kHz and 283.0 Hz,
against 14.14 kHz and 282.8 Hz. Everything else in the run is unchanged
within 0.1 %: the trim, the DAC, the preamp's phase margin, and amp2's gain
(5.98 dB to 6.01 dB) and phase margin (77.9 degrees to 85.0 degrees, at
most 0.09 degrees lower). These are block figures of amp2 alone
(amp2_block); the sign-off corners' channel figures move with them and
come from the next sign-off run. The plan's fallback for a spread under 5 %
to a limit (R2 as a T-network, section 3.3 of the architecture) has not
been taken: the passives crossings, where resistors and capacitors move
against the transistors, are the only places under 5 %. amp2 is still a
schematic; its drawn wiring (about 40 fF on fb, 6 % of Cs, by the review's
estimate) is larger than this margin and is to be checked when it is drawn.

4 amp2 extracted
================

The drawn amp2's extraction put its high cut-offs 6 % (spike) and 4 %
(field potential) below the schematic's, mostly because Magic counts the
metal 4 over metal 3 inside each MIM unit, which the kit's model already
holds (the failure note "amp2's high cut-offs low on the extraction"). Cs
and Clfp were then sized on the extraction: Cs 17.85 um square (0.651 pF in
the model, 0.699 pF with the extracted 47.7 fF) and the 15 Clfp units
29.7 um square (26.8 pF, 28.0 pF with the extracted 1.24 pF), in
cells/amp2.spice and layout/amp2.tcl on commit 028b40c. Both channel
configurations now carry amp2's layout key, so the channel's benches
simulate its extraction (capacitance only).

The run quoted here is ``python3 tools/crossings.py --jobs 2`` on commit
14d0bfb (its uncommitted changes were to doc/amp2.rst and
tests/faults/clfp_single_plate.patch, which the crossings do not read),
with the preamp and amp2 extracted and bias, vcm, trim_dac and gate_ref as
schematics; runs/crossings.txt is its record. amp2_block stops on the
extraction, since its noise groups name the schematic's segments, so the
crossings now run benches/amp2_response.sp, the same deck less the noise
groups, which prints the same response figures. Every bench worked at
every crossing.

=======================  ===================  ==================  =======  =============  ======
amp2 block figure        Schematic, e1a82ba   Extracted, 14d0bfb  Change   Limit          Margin
=======================  ===================  ==================  =======  =============  ======
Spike, ss_passives_low   19.19 kHz            18.94 kHz           -1.26 %  20 kHz max     5.3 %
Spike, ff_passives_high  10.44 kHz            10.49 kHz           +0.46 %  10 kHz min     4.9 %
Field, ss_passives_low   386.6 Hz             383.5 Hz            -0.80 %  400 Hz max     4.1 %
Field, ff_passives_high  207.2 Hz             207.7 Hz            +0.26 %  200 Hz min     3.8 %
Spike, slow_cold         11.78 kHz            11.84 kHz           +0.51 %  10 to 20 kHz   18.4 %
Field, slow_cold         229.5 Hz             230.0 Hz            +0.24 %  200 to 400 Hz  15.0 %
Spike, fast_hot, 1.7 V   17.04 kHz            16.82 kHz           -1.26 %  10 to 20 kHz   15.9 %
Field, fast_hot, 1.7 V   348.6 Hz             345.9 Hz            -0.79 %  200 to 400 Hz  13.5 %
Spike, fast_75c          16.99 kHz            16.78 kHz           -1.26 %  10 to 20 kHz   16.1 %
Field, fast_75c          347.6 Hz             344.9 Hz            -0.79 %  200 to 400 Hz  13.8 %
=======================  ===================  ==================  =======  =============  ======

The margin is the distance to the nearer limit as a fraction of that limit,
as in section 3. With amp2 extracted, both passives crossings lie 3.8 % or
more inside each limit, against the 3 % asked: the tightest is the
field-potential setting at ff_passives_high, 207.7 Hz against 200 Hz. The
geometric centres of the passives crossings are 14.10 kHz and 282.2 Hz,
against the windows' 14.14 kHz and 282.8 Hz. The ranges are a little
narrower than on the schematic (1.81 against 1.84 from ff_passives_high to
ss_passives_low in the spike setting), since the extracted wiring
capacitance is one value at every corner while the kit's MIM model follows
the capacitor corner.

amp2's phase margin with amp2 extracted is 80.2 deg to 86.3 deg over the
crossings (77.9 deg to 85.0 deg in section 2), and its gain 5.98 dB to
6.01 dB. The other figures of this run (trim, DAC, preamp phase margin) also
moved from those of section 2 with the commits between e1a82ba and 14d0bfb,
which this run does not separate; every trimmed low cut-off lies between
1.51 Hz and 1.77 Hz, the lowest low cut-off at or below 0.31 Hz and the
highest at or above 170 Hz. Only the preamp and amp2 were extracted in this
run; bias, vcm, trim_dac and gate_ref are not drawn yet.

The centring holds for the extraction, which the sign-off simulates. amp2's
schematic alone, with the same units, now reads 7 % (spike) and 5 % (field
potential) higher, and at ss_passives_low gives 20.51 kHz and 405.1 Hz,
past the upper limits (``signoff sim build/crossings/crossings.toml
amp2_response --corner ss_passives_low --schematic``, not part of the
record). Which of the two the silicon follows is open (Layout of the second
amplifier, section 6).

5 Every leaf extracted
======================

``python3 tools/crossings.py --jobs 4``, started on commit abe28f6 with
tools/crossings.py changed as commit a57245c then committed it (it no
longer adds amp2_response to the configuration it writes, since
signoff/lenbandtrim.toml carries that bench; the record names a57245c, the
commit when it ended, whose cells and configurations are abe28f6's), with every leaf of the
channel extracted: preamp, amp2, trim_dac, gate_ref, vcm and bias
(capacitance only), and the channel configuration's shunt of 1e-17 S
(failure note "The channel's operating point lost at slow with the leaves
extracted"). It took 611 s beside other runs and ended with exit 0; every
bench worked at every crossing. runs/crossings.txt is its record.

=======================  ==================  ==================  =============  ======
amp2 block figure        Section 4           Every leaf          Limit          Margin
                         (preamp, amp2)      extracted
=======================  ==================  ==================  =============  ======
Spike, ss_passives_low   18.94 kHz           18.94 kHz           20 kHz max     5.3 %
Spike, ff_passives_high  10.49 kHz           10.49 kHz           10 kHz min     4.9 %
Field, ss_passives_low   383.5 Hz            383.5 Hz            400 Hz max     4.1 %
Field, ff_passives_high  207.7 Hz            207.7 Hz            200 Hz min     3.8 %
Spike, slow_cold         11.84 kHz           11.84 kHz           10 to 20 kHz   18.4 %
Field, slow_cold         230.0 Hz            230.0 Hz            200 to 400 Hz  15.0 %
Spike, fast_75c          16.78 kHz           16.78 kHz           10 to 20 kHz   16.1 %
Field, fast_75c          344.9 Hz            344.9 Hz            200 to 400 Hz  13.8 %
=======================  ==================  ==================  =============  ======

amp2's high cut-offs come from its own deck (benches/amp2_response.sp),
which holds amp2's extraction beside the bias and vcm blocks; extracting
those two changed none of them within the printed digits. Both passives
crossings stay 3.8 % or more inside each limit. amp2's phase margin is
80.2 deg to 86.3 deg. The trim of the whole channel at each crossing:

====================  ============  ========  ==========  ==========  ==============
Crossing              After trim    Code 32   Lowest      Highest     DAC worst DNL
====================  ============  ========  ==========  ==========  ==============
slow_cold             1.563 Hz      1.03 Hz   0.0120 Hz   178.6 Hz    0.010 LSB
fast_hot_low_supply   1.564 Hz      52.9 Hz   0.308 Hz    191.1 Hz    0.009 LSB
ss_passives_low       1.515 Hz      1.86 Hz   0.0101 Hz   199.5 Hz    0.012 LSB
ff_passives_high      1.513 Hz      58.5 Hz   0.0442 Hz   170.1 Hz    0.007 LSB
fast_75c              1.766 Hz      117 Hz    0.147 Hz    175.6 Hz    0.007 LSB
====================  ============  ========  ==========  ==========  ==============

Every trimmed low cut-off lies within 1.3 Hz to 2.0 Hz, every lowest one
at or below 1 Hz and every highest one at or above 60 Hz. The preamp's
phase margin is 87.9 deg to 93.9 deg.
