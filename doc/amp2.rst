..
   ----------------------------------------------------------------------------
   amp2.rst    second amplifier and mid-supply reference
   ----------------------------------------------------------------------------

============================================
Second amplifier and mid-supply reference
============================================

1 Design
========

amp2 is an inverting amplifier with a gain of -2 around a two-stage Miller
OTA (cells/amp2.spice, cells/amp2_ota.spice). R1 (10 MOhm) and R2 (20 MOhm)
are res_high_po_0p35, ten equal segments each, so that the resistor's own
capacitance to the substrate is spread along the line as it is in silicon.
Cs across R2 sets the spike high cut-off. In the field-potential setting
(BAND = 1) Clfp is added across R2 through a transmission gate on each
plate. While Clfp is out, both gates are open and two minimum switches hold
both plates at vcm, so that OUT carries only the off capacitance of one
gate. BAND passes through two inverters on the block's own supply before it
drives the gates.

The OTA has a PMOS lvt input pair with a 2 uA tail, an NMOS mirror load and
an 8 uA NMOS common-source second stage, compensated by 3 pF in series with
13 kOhm. Every mirror is made of repeated unit devices. Its own PMOS diode
takes the 1 uA that the bias block sinks from ib.

vcm (cells/vcm.spice, written by tools/gen_vcm.py) is a divider of eight
equal res_high_po_0p35 segments, 450 kOhm a half, with 51 pF of MIM
decoupling. Its source resistance is 225 kOhm, so the pole lies at 14 kHz.
Because vcm carries no signal current, the capacitor sets only the divider's
noise (kT/C, 9 uV rms) and the band above which VDD ripple is filtered. A
larger value would cost 25,000 um2 for every further 50 pF and gain nothing
that a row measures.

2 Components
============

The values below are those of the schematic at typical. Cs and Clfp are
sized on the extraction of the drawn cell, which adds 47.7 fF and 1.24 pF
of metal 4 over metal 3 across them (the layout of the second amplifier,
section 4).

=====================  ==========================================  ===================
Element                Realisation                                 Value
=====================  ==========================================  ===================
R1                     10 x res_high_po_0p35, l = 1004 um           10.0 MOhm
R2                     10 x res_high_po_0p35, l = 2009 um           20.0 MOhm
Cs                     cap_mim_m3_1, 17.85 x 17.85 um              0.651 pF
Clfp                   15 x cap_mim_m3_1, 29.7 x 29.7 um           26.8 pF
Series gates           nfet_01v8 4/0.15 and pfet_01v8_lvt 4/0.35   4.2 kOhm at slow
Hold switches          nfet_01v8 0.42/0.15, lvt PMOS 0.42/0.35     minimum
Bottom plates          estimate, 3 % of the MIM value              0.82 pF, 30 fF
Miller capacitor       2 x cap_mim_m3_1, 27 x 27 um                2.95 pF
Nulling resistor       res_high_po_0p35, l = 12 um                  13 kOhm
vcm divider            8 x res_high_po_0p35, l = 112 um             900 kOhm
vcm decoupling         28 x cap_mim_m3_1, 30 x 30 um               51 pF
=====================  ==========================================  ===================

The bottom plates of Cs and Clfp face the output side, which is the
low-impedance one. The kit's met3 area and fringe figures give about 1 % of
the MIM value to the substrate; 3 % is carried for the routing until the
block is extracted.

3 Performance
=============

Every figure below comes from the schematic. Two benches make them, each run
by ``signoff sim signoff/lenbandtrim.toml BENCH --corner C`` at C = slow, tt
and fast:

- benches/amp2_loop.sp (amp2_loop) breaks the loop at the out/fb split. Its
  post step ``python3 -m lenbandtrim.loop`` writes the phase margin and the
  crossover of each setting to post.log.
- benches/amp2_block.sp (amp2_block) is amp2 alone with the bias and vcm
  blocks, out and fb joined, 2.5 pF on OUT, in driven through 5 MOhm from a
  source at VDD/2, and BAND through 1 kOhm. It prints the gain from the in
  pin to OUT at 1 kHz (amp2_gain_db), the spike high cut-off relative to
  that gain (amp2_highcut_spike_hz), the field-potential high cut-off
  relative to the gain at 20 Hz (amp2_highcut_lfp_hz), the peaking of the
  spike setting above 1 kHz (amp2_peaking_db), and the currents of amp2's
  and vcm's own supply sources (amp2_idd_ua, vcm_idd_ua) with vcm (vcm_v).

===============================  ========  ========  ========  ===========  ===========
Figure                           slow      tt        fast      Limit        Bench
===============================  ========  ========  ========  ===========  ===========
Phase margin, spike (deg)        96.1      94.1      91.7                   amp2_loop
Phase margin, field pot. (deg)   84.4      82.2      78.6      55 or more   amp2_loop
Crossover, spike (MHz)           0.62      0.67      0.71                   amp2_loop
Crossover, field pot. (MHz)      0.77      0.83      0.88                   amp2_loop
Gain at 1 kHz, spike (dB)        5.99      6.00      6.00                   amp2_block
High cut-off, spike (kHz)        12.0      14.3      17.4      10 to 20     amp2_block
High cut-off, field pot. (Hz)    235       287       358       200 to 400   amp2_block
Peaking, spike (dB)              0         0         0         under 0.5    amp2_block
amp2 supply current (uA)         10.9      11.1      11.2      15 budget    amp2_block
vcm (V)                          0.850     0.900     0.950     VDD/2        amp2_block
vcm divider current (uA)         1.74      2.00      2.34                   amp2_block
===============================  ========  ========  ========  ===========  ===========

The limits on the high cut-off apply to the whole channel, whose preamp
lowers the spike figure a little further. Both benches check the operating
point of each setting before they measure, and their run.log shows the
summing node within 0.1 mV of vcm at every corner. The gain margin, read
from loop_spike.txt and loop_lfp.txt of the same amp2_loop runs where the
phase of the loop gain has turned by 180 deg, is 31 dB to 33 dB. amp2_loop
at fast process and 70 C with VDD at 1.7 V (``--corner fast --at vdd=1.7``)
gives margins of 91.7 deg (spike) and 78.4 deg (field potential), and at
slow process and 0 C with VDD at 1.9 V (``--corner slow --at vdd=1.9``)
96.0 deg and 85.3 deg (schematic).

Two results have no bench in the project; they come from scratch decks on
the schematic that were not kept. A transient at tt that switched BAND in
and out under a 1 kHz input moved vcm by 0.1 mV. The OTA alone, in unity
feedback with 3 pF, has an open-loop gain of 80 dB and a unity-gain
frequency of 0.78 MHz (slow), 0.84 MHz (tt) and 0.88 MHz (fast).

4 Segmentation of R1 and R2
===========================

R2 as a line of 20 MOhm and 0.70 pF to the substrate passes current ahead of
a lumped resistor, which acts as about -0.12 pF across Cs near 14 kHz.
tools/segment_variant.py writes a variant of cells/amp2.spice into
build/variants/ with R1 and R2, or one of them, redrawn as N equal segments
of the same total resistance at typical, and runs benches/amp2_block.sp with
plain ngspice on the cell and on the variant at each corner asked for. The
table below comes from two of its runs (schematic):

- ``make segments CORNER=tt,slow,fast``, that is ``python3
  tools/segment_variant.py --segments 20 --corner tt,slow,fast``: R1 and R2
  in 20 segments each;
- ``make segments SEGMENTS=1 RESISTORS=r2 CORNER=tt,slow,fast``: R2 as one
  lumped segment, R1 as in the cell.

Its figures for the cell itself are those of amp2_block above.

==============================  ========  ========  ========
R1 and R2 segments              slow      tt        fast
==============================  ========  ========  ========
10 and 1, spike (kHz)           9.57      11.65     14.55
10 and 10, spike (kHz)          12.02     14.30     17.38
20 and 20, spike (kHz)          12.05     14.33     17.40
10 and 1, field (Hz)            234.4     285.4     356.6
10 and 10, field (Hz)           235.5     286.5     357.9
20 and 20, field (Hz)           235.5     286.5     357.9
==============================  ========  ========  ========

Ten segments read 0.16 % to 0.21 % below twenty, so ten are kept. A single
lumped R2 reads 16 % to 20 % low.

5 Noise
=======

amp2_block also runs .noise in the spike setting, output at OUT, 1 Hz to
10 kHz, with in driven from 1 Ohm and the stand-in made noiseless: in band
the preamp holds its output with its loop, so amp2 works at its largest
noise gain of 3. It prints the total (amp2_noise_out_uv) and the groups
below (amp2_noise_r1_uv, amp2_noise_r2_uv, amp2_noise_mirror_uv,
amp2_noise_pair_uv, amp2_noise_vcm_uv). Every segment of R1 and R2 makes
thermal noise only. The combined model's res_high_po is built from plain
resistors, which ngspice treats as noisy; the card with isnoisy = 0 is
commented out in the kit. The last column refers the typical figure to the
channel input by the channel gain of 200 (schematic, amp2_block at each
corner).

=======================  ========  ========  ========  ==================
Source, at OUT (uV)      slow      tt        fast      tt at input (uV)
=======================  ========  ========  ========  ==================
R1, ten segments         74.0      76.1      78.8      0.38
R2, ten segments         52.5      53.9      55.8      0.27
NMOS mirror (flicker)    85.5      86.4      87.5      0.43
Input pair               41.6      42.5      43.8      0.21
vcm divider              15.8      16.4      17.2      0.08
Total, every source      132.4     135.0     138.5     0.68
=======================  ========  ========  ========  ==================

The total is above the plan's 0.5 uV for amp2, but adds only 0.07 uV to a
channel total of about 3.5 uV.

6 Planted fault
===============

tests/faults/clfp_single_plate.patch switches Clfp on the summing-node plate
only and wires its other plate to fb, so that in the spike setting the hold
switch puts 27.3 pF from OUT to vcm. The fault is not caught by
amp2_phase_margin. The figures below come from ``signoff sim
signoff/lenbandtrim.toml amp2_loop amp2_block --corner tt,slow,fast`` in a
copy of the project with the patch applied (schematic): the margins from
amp2_loop's post.log, the cut-off and peaking from amp2_block.

=================================  ========  ========  ========
Figure, with the fault             slow      tt        fast
=================================  ========  ========  ========
Phase margin, spike (deg)          99.8      105.3     101.7
Phase margin, field pot. (deg)     85.6      82.7      78.9
High cut-off, spike (kHz)          31.0      43.6      54.4
Peaking, spike (dB)                7.7       7.0       6.4
=================================  ========  ========  ========

The second stage drives the extra load without losing margin. Clfp in
series with the vcm decoupling adds about 18 pF, which moves the output pole
to about 1 MHz, still above the spike crossover of 0.44 MHz at tt (amp2_loop
with the patch). Part of OUT also returns through vcm to the non-inverting
input. This positive feedback lowers the net feedback near 17 kHz, so the
closed-loop response peaks and its cut-off moves far outside 10 kHz to
20 kHz, while the loop gain stays large there and the margin at crossover
does not fall. The fault is therefore caught by highcut_spike at every
corner and not by amp2_phase_margin.
