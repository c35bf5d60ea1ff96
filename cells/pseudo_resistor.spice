* ----------------------------------------------------------------------------
* pseudo_resistor.spice    tunable pfet pseudo-resistor stack
* ----------------------------------------------------------------------------
* Five long pfet_01v8 in series, all gates on vg, working in weak inversion
* with almost no voltage across them. Small-signal resistance about 500 GOhm
* at VSG 0.43 V with the ends near 0.9 V (tt), and it changes by about 30 %
* for 8.5 mV of vg. Zero current, no supply.
*
* a is the driven end (OTA output or vcm), b the high-impedance end (OTA
* input). The four devices next to a share the well "well", which the parent
* ties to a. The device at b sits in a well of its own, "farwell", which the
* parent ties to vcm, the DC level of b. Then no junction of the b end lies
* across the stack: the junction of b runs to vcm and carries no feedback
* current, and the junction of mid4 becomes a shunt to an AC ground, which
* raises the transresistance as a T-network does. With one well for all five
* devices, the contacted diffusion on b capped the stack near 613 GOhm at
* 70 C. The n-well diodes of both wells belong to the level above.
*
* Drawn as one diffusion strip for devices 1 to 4, the inner diffusions
* shared and uncontacted, then a break in the diffusion for the well edge,
* and device 5 in its own well, both its diffusions contacted.

.subckt pseudo_resistor a b vg well farwell

* driven end: one contacted diffusion (0.29 um), one shared (0.21 um / 2)
xpr_1 a    vg mid1 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.0441 pd=1.42 ps=0.63

* inner devices: both diffusions shared
xpr_2 mid1 vg mid2 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xpr_3 mid2 vg mid3 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.0441 pd=0.63 ps=0.63

* last device of the shared well: its mid4 diffusion is contacted, because
* the strip breaks there for the far-end well
xpr_4 mid3 vg mid4 well sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* far end, own well on vcm: both diffusions contacted, minimum size
xpr_5 mid4 vg b    farwell sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pseudo_resistor
