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

The values below are those of the schematic at typical.

=====================  ==========================================  ===================
Element                Realisation                                 Value
=====================  ==========================================  ===================
R1                     10 x res_high_po_0p35, l = 1004 um           10.0 MOhm
R2                     10 x res_high_po_0p35, l = 2009 um           20.0 MOhm
Cs                     cap_mim_m3_1, 18.2 x 18.2 um                0.67 pF
Clfp                   15 x cap_mim_m3_1, 30 x 30 um               27.3 pF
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

The figures below come from the schematic. Phase margins come from
benches/amp2_loop.sp run by ``signoff sim signoff/lenbandtrim.toml amp2_loop
--corner C``, with the margin read from loop_spike.txt and loop_lfp.txt by
``python3 -m lenbandtrim.loop``. The closed-loop figures come from a scratch
.ac deck of amp2 alone (in driven by a voltage source, out and fb joined,
the bias and vcm blocks, 2.5 pF on OUT); the spike cut-off is referred to
the gain at 1 kHz and the field-potential cut-off to the gain at 20 Hz.
Currents come from an operating point of the same circuit with amp2 and
vcm on separate supplies.

===============================  ========  ========  ========  ===========
Figure                           slow      tt        fast      Limit
===============================  ========  ========  ========  ===========
Phase margin, spike (deg)        96.1      94.1      91.7
Phase margin, field pot. (deg)   84.4      82.2      78.6      55 or more
Crossover, spike (MHz)           0.62      0.67      0.71
Crossover, field pot. (MHz)      0.77      0.83      0.88
Gain at 1 kHz, spike (dB)        5.99      6.00      6.00
High cut-off, spike (kHz)        12.0      14.3      17.4      10 to 20
High cut-off, field pot. (Hz)    235       287       358       200 to 400
Peaking, spike (dB)              0         0         0         under 0.5
amp2 supply current (uA)         10.9      11.1      11.2      15 budget
vcm (V)                          0.850     0.900     0.950     VDD/2
vcm divider current (uA)         1.74      2.00      2.34
===============================  ========  ========  ========  ===========

The limits on the high cut-off apply to the whole channel, whose preamp
lowers the spike figure a little further. In both settings the loop bench
finds the summing node within 0.1 mV of vcm at every corner. The gain margin
is about 30 dB. With the loop bench at fast process, 70 C and 1.7 V the
margins are 91.7 deg and 78.4 deg, and at slow process, 0 C and 1.9 V they
are 96.0 deg and 85.3 deg (scratch copies of the bench). A transient at tt
that switched BAND in and out under a 1 kHz input moved vcm by 0.1 mV.

The OTA alone, in unity feedback with 3 pF, has an open-loop gain of 80 dB
and a unity-gain frequency of 0.78 MHz (slow), 0.84 MHz (tt) and 0.88 MHz
(fast), from a scratch open-loop deck.

4 Segmentation of R2
====================

R2 as a line of 20 MOhm and 0.70 pF to the substrate passes current ahead of
a lumped resistor, which acts as about -0.12 pF across Cs near 14 kHz. The
scratch closed-loop deck was run with R2 in 1, 10 and 20 segments of the same
total length, and the results are listed below.

=================  ========  ========  ========
R2 segments        slow      tt        fast
=================  ========  ========  ========
1, spike (kHz)     9.57      11.65     14.55
10, spike (kHz)    12.02     14.30     17.38
20, spike (kHz)    12.05     14.33     17.40
10, field (Hz)     235.5     286.5     357.9
20, field (Hz)     235.5     286.5     357.9
=================  ========  ========  ========

Ten segments are within 0.2 % of twenty, so ten are kept. A single lumped
resistor would read 19 % low.

5 Noise
=======

A scratch .noise run at tt (spike setting, output at OUT, 1 Hz to 10 kHz)
lists every segment of R1 and R2 among the contributors, with thermal noise
only. The combined model's res_high_po is built from plain resistors, which
ngspice treats as noisy; the card with isnoisy = 0 is commented out in the
kit. The contributions at OUT are listed below, with their value referred to
the channel input by the channel gain of 200.

=======================  ===========  ==================
Source                   At OUT (uV)  At the input (uV)
=======================  ===========  ==================
R1, ten segments         76.1         0.38
R2, ten segments         53.9         0.27
NMOS mirror (flicker)    86.4         0.43
Input pair               42.5         0.21
vcm divider              16.4         0.08
Total                    135.0        0.68
=======================  ===========  ==================

The total is above the plan's 0.5 uV for amp2, but adds only 0.07 uV to a
channel total of about 3.5 uV.

6 Planted fault
===============

tests/faults/clfp_single_plate.patch switches Clfp on the summing-node plate
only and wires its other plate to fb, so that in the spike setting the hold
switch puts 27.3 pF from OUT to vcm. The fault is not caught by
amp2_phase_margin. With the patch applied to a copy of the project, the loop
bench gives the results below (scratch copies of the bench, schematic).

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
to about 1 MHz, still above the spike crossover of 0.44 MHz at tt. Part of
OUT also returns through vcm to the non-inverting input. This positive
feedback lowers the net feedback near 17 kHz, so the closed-loop response
peaks and its cut-off moves far outside 10 kHz to 20 kHz, while the loop gain
stays large there and the margin at crossover does not fall. The fault is therefore
caught by highcut_spike at every corner and not by amp2_phase_margin.
