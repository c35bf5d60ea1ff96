* ----------------------------------------------------------------------------
* pseudo_resistor.spice    tunable pfet pseudo-resistor stack
* ----------------------------------------------------------------------------
* Five long pfet_01v8 in series, all gates on vg, working in weak inversion
* with almost no voltage across them. Small-signal resistance about 500 GOhm
* at VSG 0.43 V with the ends near 0.9 V (tt), and it changes by about 30 %
* for 8.5 mV of vg. Zero current, no supply. At 70 C (fast) the junction
* of the far-end diffusion caps the stack at about 610 GOhm.
*
* The five devices share one n-well, brought out as well. The parent ties it
* to the driven end a (OTA output or vcm) and places the n-well diode there,
* so that the well leakage is drawn from a and never flows through the stack.
* b is the high-impedance end (OTA input). Drawn as one diffusion strip with
* the inner diffusions shared and uncontacted: about 51.4 um x 0.42 um of
* diffusion in a well estimated at 53 um x 1.6 um (85 um2, 109 um perimeter).

.subckt pseudo_resistor a b vg well

* end devices: one contacted diffusion (0.29 um), one shared (0.21 um / 2)
xpr_1 a    vg mid1 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.0441 pd=1.42 ps=0.63

* inner devices: both diffusions shared
xpr_2 mid1 vg mid2 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xpr_3 mid2 vg mid3 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xpr_4 mid3 vg mid4 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63

* far end: the contacted diffusion on b is the stack's only junction that
* shunts all five devices, so it is kept at the minimum contacted size
xpr_5 mid4 vg b    well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
.ends pseudo_resistor
