* ----------------------------------------------------------------------------
* amp2_ota.spice    two-stage Miller OTA with nulling resistor
* ----------------------------------------------------------------------------
* PMOS-input first stage into an NMOS mirror, NMOS common-source second stage,
* Miller capacitor with a series nulling resistor. Sized for amp2: inputs at
* VDD/2, 2.5 pF plus the feedback network on the output, unity feedback
* through Clfp in the field-potential setting. Supply 1.7 V to 1.9 V, 0 C to
* 70 C. Bias from the 1 uA that the bias block sinks from ib; 11 uA in all.
* Open-loop gain about 90 dB, unity-gain frequency about 1.2 MHz into 2.5 pF.

.subckt amp2_ota inn inp out ib VDD VSS

* Every mirror is built of repeated unit devices, because the kit's models
* are binned in W and a wider device does not copy its unit's current.

* bias reference, 1 uA: own PMOS diode from VDD to the sink, overdrive 0.12 V
xbias_diode ib   ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 2 uA: two units
xtail_0     tail ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_1     tail ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 1 uA each, gm/ID about 17: lvt for headroom at 1.7 V and 0 C
* (common centroid, dummies at both ends)
xpair_a     mir  inn  tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_b     out1 inp  tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, 1 uA: same unit as xdrive, so out1 sits at its VGS
xmirror_a   mir  mir  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_b   out1 mir  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 8 uA: eight mirror units, gm about 120 uS
xdrive_0     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_1     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_2     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_3     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_4     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_5     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_6     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_7     out  out1 VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second-stage load, 8 uA: eight bias units
xload_0      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_1      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_2      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_3      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_4      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_5      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_6      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_7      out  ib   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, 3 pF: two 1.5 pF units, bottom plate on out
xcc_a       comp out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc_b       comp out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* nulling resistor, about 12 kOhm: zero moved into the left half plane
xrz         out1 comp VSS sky130_fd_pr__res_high_po_0p35 l=12

* wiring estimates
cw_tail     tail VSS 5f
cw_mir      mir  VSS 3f
cw_out1     out1 VSS 5f
cw_comp     comp VSS 3f
cw_ib       ib   VSS 10f
cw_out      out  VSS 10f
.ends amp2_ota
