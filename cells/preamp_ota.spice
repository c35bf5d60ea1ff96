* ----------------------------------------------------------------------------
* preamp_ota.spice    PMOS-input cascoded current-mirror OTA
* ----------------------------------------------------------------------------
* Weak-inversion pfet_01v8_lvt pair, 5 uA a side, into NMOS mirrors of ratio
* 1:4 with both output branches cascoded. Transconductance about 300 uS,
* output resistance about 80 MOhm, loaded gain 67 dB or more into 8.6 MOhm
* (the input resistor of amp2 at the fast corner). 1.5 pF on out sets the
* loop crossover near 250 kHz. Supply 1.7 V to 1.9 V, 26.4 uA, inputs at
* VDD/2.
*
* Each pair drain feeds a bleed sink of 3.5 uA before its mirror diode, so
* the diode carries 1.5 uA while the signal current still goes all into it.
* The 1:4 ratio then multiplies the transconductance by four with output
* branches of only 6 uA. The bleed (7 units against the 2 units of the vbn
* reference) takes 70 % of the pair current, so the diodes keep conducting
* up to a ratio error of 40 %.
*
* The bleed sinks, their reference and the mirror diodes are the long unit
* preamp_nlong (L = 40 um), because their flicker noise, referred to the
* input through gm/gm1, would otherwise outweigh the pair's. All biases come
* from the 1 uA sink on ib; there is no loop, so no start-up circuit.

* long NMOS unit: two W/L 2/20 in series, inner diffusion shared
.subckt preamp_nlong d g s b
xtop d   g mid b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.21 pd=4.58 ps=2.21
xbot mid g s   b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.21 as=0.58 pd=2.21 ps=4.58
.ends preamp_nlong

.subckt preamp_ota inp inn out ib VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference diode, 1 uA from the bias block, VSG about 0.68 V
xref_p      ib       ib       VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn reference, 1 uA into two long units
xsrc_bn     vbn      ib       VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_n1     vbn      vbn      VSS     VSS  preamp_nlong
xref_n2     vbn      vbn      VSS     VSS  preamp_nlong

* NMOS cascode gate, 1 uA: leaves about 0.4 V across the mirror units
xsrc_bnc    vbnc     ib       VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_bnc    vbnc     vbnc     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* PMOS cascode gate, 1 uA: leaves about 0.4 V across the PMOS mirror
xsnk_bpc1   vbpc     vbn      VSS     VSS  preamp_nlong
xsnk_bpc2   vbpc     vbn      VSS     VSS  preamp_nlong
xref_bpc    vbpc     vbpc     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 10 uA, ten times xref_p; VSD down to 0.27 V at 1.7 V, slow
xtail       tail     ib       VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

* input pair, 5 uA a side, gm/ID about 17, 400 um2 a side for flicker noise.
* Units a1..a4 and b1..b4 in common centroid (a b b a / b a a b) with a
* dummy at each row end; the well is the shared source.
xpair_a1    drain_a  inn      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_a2    drain_a  inn      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_a3    drain_a  inn      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_a4    drain_a  inn      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_b1    drain_b  inp      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_b2    drain_b  inp      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_b3    drain_b  inp      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_b4    drain_b  inp      tail    tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* bleed, 7 units (3.5 uA) a side
xbleed_a1   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a2   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a3   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a4   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a5   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a6   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_a7   drain_a  vbn      VSS     VSS  preamp_nlong
xbleed_b1   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b2   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b3   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b4   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b5   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b6   drain_b  vbn      VSS     VSS  preamp_nlong
xbleed_b7   drain_b  vbn      VSS     VSS  preamp_nlong

* ----------------------------------------------------------------------------
* NMOS mirrors 1:4, low-voltage cascodes
* ----------------------------------------------------------------------------
* Each diode is two long units (W/L 2/40), each output four plain units
* (W/L 2/20): the same 1:4 ratio with a quarter of the gate area on the pair
* drains, which keeps the mirror pole far above the loop crossover. Output
* noise is divided by the ratio, so the shorter outputs cost little.

* inverting side: diode 1.5 uA, output 6 uA into the PMOS mirror
xmir_a1     mir_a    drain_a  VSS     VSS  preamp_nlong
xmir_a2     mir_a    drain_a  VSS     VSS  preamp_nlong
xcas_a      drain_a  vbnc     mir_a   VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout_a1    mout_a   drain_a  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_a2    mout_a   drain_a  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_a3    mout_a   drain_a  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_a4    mout_a   drain_a  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcout_a     pmir     vbnc     mout_a  VSS  sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* non-inverting side: diode 1.5 uA, output 6 uA sunk from out
xmir_b1     mir_b    drain_b  VSS     VSS  preamp_nlong
xmir_b2     mir_b    drain_b  VSS     VSS  preamp_nlong
xcas_b      drain_b  vbnc     mir_b   VSS  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout_b1    mout_b   drain_b  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_b2    mout_b   drain_b  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_b3    mout_b   drain_b  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout_b4    mout_b   drain_b  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcout_b     out      vbnc     mout_b  VSS  sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* PMOS mirror 1:1, low-voltage cascodes, 6 uA
* ----------------------------------------------------------------------------

* lvt, so that pmir sits near 1.1 V and the NMOS cascode under it has room
xpmir_d     pmir_s   pmir     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcas_d     pmir     vbpc     pmir_s  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir_o     pout_s   pmir     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcas_o     out      vbpc     pout_s  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* 1.5 pF MIM on out, bottom plate on VSS: crossover near 250 kHz with
* beta = 1/106, phase margin above 85 deg at every corner
xccomp out VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

.ends preamp_ota
