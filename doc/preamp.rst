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
9.85 um of cap_mim_m3_1), drawn around their Cf unit in one array with a
ring of dummies (doc/layout.rst), so the ratio does not follow the MIM
corner. Every MIM capacitor has its top plate on the OTA input node and its
bottom plate on the driven side. The cell is drawn (layout/preamp.tcl), and
every bench of the channel simulates its extraction, so the schematic
carries no estimated wire or bottom-plate loads.

Each stack (cells/pseudo_resistor.spice) is five pfet_01v8 of W/L 0.42/10 in
series with all gates on vg. Devices 1 to 4 form one diffusion strip in an
n-well tied to the driven end of the stack (fb or vcm). The device at the
far end, next to the OTA input, sits in an n-well of its own tied to vcm,
with both its diffusions contacted, so that no junction of the
high-impedance end lies across the stack. The kit's n-well diodes of these
wells (65.63 um2 and 10.77 um2 as drawn) sit at the level above, in
cells/channel.spice on pre_out and vcm, because the extraction gives none;
each well's leakage is drawn from a low impedance and does not flow through
the stack.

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
==========================  ===================================  ==============

The preamp draws 26.2 uA at typical (extracted, preamp_loop), 2.2 uA more
than its budget of 24 uA.

4 Performance
=============

Every figure below comes from the extracted preamp (capacitance only) with
the other blocks as schematics. benches/preamp_loop.sp (preamp_loop) holds
the preamp with the real bias, vcm and trim_dac blocks, the DAC at code 32,
and amp2 on out, so that R1 loads the OTA. It breaks the loop between out
and fb with a voltage and a current injection and combines the two runs
into the return ratio T, which it writes to loop_preamp.txt. The post step
``python3 -m lenbandtrim.loop`` takes the phase margin from that file. The
deck also prints, as comment lines, the operating point, the OTA's loaded
open-loop gain at 1 kHz and the closed-loop gain from IN to out. The runs
are ``signoff sim signoff/lenbandtrim.toml preamp_loop --corner C``.

===============================  ========  ========  ========  ============
Figure                           slow      tt        fast      Limit
===============================  ========  ========  ========  ============
Phase margin (deg)               93.6      90.8      87.6      55 or more
Loaded open-loop gain (dB)       70.3      69.3      67.8      66 at fast
Loop gain at 1 kHz (dB)          29.2      28.1      26.7      26 or more
Closed-loop gain, 1 kHz (dB)     39.23     39.15     38.90     about 40
Closed-loop -3 dB (kHz)          335       355       398       45 or more
Supply current (uA)              25.4      26.2      26.8      24 budget
OTA inputs from vcm (mV)         0.31      0.01      0.05
===============================  ========  ========  ========  ============

The closed-loop gain is about 0.5 dB below the schematic's (39.68 dB at tt
in the first cut). The extraction puts 13.4 fF of wiring beside each Cf
unit (doc/layout.rst, section 5), 6.7 % of Cf, which accounts for most of
it.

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
1.72 Hz (fast), interpolated between codes (trim bench with the schematic
preamp and the DAC of that time, before the extraction and the resistor
reference of "Trim DAC, VCOARSE and the trim window"). The channel reached
1 Hz at fast at 0.679 V and 60 Hz at slow at 0.224 V in those runs.

6 Noise
=======

The noise benches integrate the output noise from 1 Hz to 10 kHz at the
trimmed code, spike setting, electrode resistors noiseless, and divide it by
the gain at 1 kHz. The kit's BSIM4 gives the pseudo-resistors, which work
at zero drain voltage, almost none of their thermal noise (tnoimod = 1 and
a 1 nS floor on Id/Vds in ngspice's channel noise), so each bench adds each
stack's 4kT Re(Y), with Y the transadmittance of a replica stack biased at
the channel's operating point, taken at 1 Hz (lenbandtrim/noise.py; Re(Y)
is 2.37 pS at 1 Hz and 10 Hz at tt and falls to 1.79 pS at 100 Hz, where
the stacks' share of the input-referred noise is small).

The channel (noise, `signoff run signoff/lenbandtrim.toml`, preamp
extracted) and the preamp core alone at its output (preamp_noise,
`signoff run signoff/preamp.toml`, extracted core with the real DAC at the
trimmed code, bias and amp2 as its load) give the following, in uV rms.

===========================================  ========  ========  ========
Figure                                       slow      tt        fast
===========================================  ========  ========  ========
Channel, noise_uvrms                         3.92      4.13      4.44
  without the stacks' added term             3.60      3.75      3.97
  the stacks' added term alone               1.54      1.74      1.98
Preamp core alone, preamp_noise              3.98      4.17      4.46
Channel, every block schematic               3.88      4.07      4.39
===========================================  ========  ========  ========

The split of the channel's noise power at tt, which the bench prints, is:
input pair 41.9 %, bleed sinks 19.7 %, stacks' added thermal noise 17.7 %,
NMOS mirrors and cascodes 14.4 %, amp2 and its resistors 3.3 %, PMOS mirror
2.9 %, the stacks' own model noise 0.2 %. The extracted core's devices carry
no instance names, so the bench groups them by the net on their gate.

7 Offset and well leakage
=========================

The trim bench prints the DC levels of the OTA inputs (inn, inp) and of
pre_out against vcm, and the output offset of OUT, at codes 0, 32, 63 and
the trimmed code (extracted preamp, `signoff sim signoff/lenbandtrim.toml
trim --corner CORNER --samples 0`, no mismatch). The table gives them in mV.

=======  ======  ============  ============  ========  ========
Corner   Code    inn           inp           pre_out   OUT
=======  ======  ============  ============  ========  ========
slow     0       +0.00         +0.00         +0.00     +0.05
slow     30      +0.15         +0.15         +0.00     +0.05
slow     63      +0.01         +0.01         -0.05     +0.15
tt       0       +0.01         +0.00         +0.01     -0.02
tt       39      +0.17         +0.16         +0.01     -0.02
tt       63      +0.01         -0.00         +0.02     -0.04
fast     0       +0.05         -0.00         +0.05     -0.14
fast     51      +0.05         +0.00         +0.11     -0.26
fast     63      +0.05         +0.00         +0.63     -1.29
=======  ======  ============  ============  ========  ========

The output offset grows with the code, as 1 + R*Gj does, most at fast,
where the junctions are leakiest: from -0.14 mV at code 0 to -1.29 mV at
code 63. The OTA inputs stay within 0.4 mV of vcm and within 0.05 mV of
each other at these codes, against the trim's check of 50 mV and 5 mV,
which passes at all 64 codes of each corner.

With mismatch (20 fixed-seed samples, `signoff sim signoff/lenbandtrim.toml
trim --corner CORNER --samples 20`, extracted preamp) the output offset has
a sigma of about 17 mV at slow and at fast, before and after trim, from
-38 mV to +22 mV; most of it is amp2's own offset, which does not follow
the code. The tt samples are in the sign-off run (README.md).

The trim bench at fast was run once with the four n-well diodes of
cells/channel.spice and once with them removed from a scratch copy of the
project in build/ (`signoff sim signoff/lenbandtrim.toml trim --corner fast
--samples 0`, schematic preamp, with the DAC of that time: 103 kOhm load,
unit current from IBIAS, VCOARSE 0.212 V). The main wells are tied to the driven ends and the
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

- The preamp draws 26.2 uA at tt, 2.2 uA over its budget; the channel draws
  43.5 uA at tt against the specification's 100 uA.
- Gate leakage through the pseudo-resistors is not simulated (the kit's
  models have gate tunnelling off).
