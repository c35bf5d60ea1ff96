* ----------------------------------------------------------------------------
* amp2_ota.spice    two-stage Miller OTA with nulling resistor
* ----------------------------------------------------------------------------
* PMOS-input first stage into an NMOS mirror, NMOS common-source second stage,
* 3 pF Miller capacitor with a 13 kOhm nulling resistor. Sized for amp2:
* inputs at VDD/2, 2.5 pF plus the feedback network on the output, unity
* feedback through Clfp in the field-potential setting. Supply 1.7 V to
* 1.9 V, 0 C to 70 C. Bias from the 1 uA that the bias block sinks from ib;
* 11 uA in all. Open-loop gain 80 dB, unity-gain frequency 0.84 MHz into
* 3 pF (tt).
*
* Every mirror is built of repeated unit devices, because the kit's models
* are binned in W and a wider device does not copy its unit's current.

.subckt amp2_ota inn inp out ib VDD VSS

* bias reference, 1 uA: own diode from VDD to the sink, overdrive 0.12 V
xbias_diode ib   ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 2 uA: two bias units, 0.2 V across it at 1.7 V and 0 C
xtail_0     tail ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_1     tail ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 1 uA each, gm/ID 16: lvt, since pfet_01v8 would need 1.1 V of
* VSG and leave the tail no headroom (common centroid, dummies at both ends)
xpair_a     mir  inn  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_b     out1 inp  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, 1 uA: same unit as the second stage, so out1 sits at its VGS;
* 16 um2 each, because their flicker noise is the largest of amp2's own
xmirror_a   mir  mir  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_b   out1 mir  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 8 uA: eight mirror units, gm 138 uS
xdrive_0    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_1    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_2    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_3    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_4    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_5    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_6    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_7    out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second-stage load, 8 uA: eight bias units
xload_0     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_1     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_2     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_3     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_4     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_5     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_6     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_7     out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, 2 x 1.47 pF: unity gain near 0.84 MHz with gm1 16 uS,
* bottom plate on out
xcc_a       comp out  sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc_b       comp out  sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* nulling resistor, 13 kOhm against 1/gm2 of 7.2 kOhm: zero in the left
* half plane
xrz         out1 comp VSS  sky130_fd_pr__res_high_po_0p35 l=12

.ends amp2_ota
