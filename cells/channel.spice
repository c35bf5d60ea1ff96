* ----------------------------------------------------------------------------
* channel.spice    one recording channel, top level
* ----------------------------------------------------------------------------
* Wires the blocks only, so that a drawn leaf keeps its layout. The preamp
* and amp2 bring out their OTA output (out) and feedback top (fb) apart, and
* they are joined here; the loop-gain benches break the loop there.
* Gain about 46 dB (preamp -100, amp2 -2, so OUT is in phase with IN - REF).
* Supply 1.7 V to 1.9 V, 0 C to 70 C, about 50 uA.

.include bias.spice
.include vcm.spice
.include trim_dac.spice
.include preamp.spice
.include amp2.spice

.subckt channel IN REF OUT IBIAS VCOARSE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ BAND VDD VSS

* bias and references
xbias IBIAS ib_pre ib_amp2 VDD VSS bias
xvcm  vcm VDD VSS vcm
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCOARSE vg VDD VSS trim_dac

* signal path
xpre  IN REF vg vcm pre_out pre_out ib_pre VDD VSS preamp

* n-well diodes of the pseudo-resistor wells inside the drawn preamp, which
* its extraction does not give: the signal stack's main well on pre_out, the
* reference stack's main well and both far-end wells on vcm. Areas and
* perimeters are those of the drawn wells (layout/preamp.tcl).
dwell_in   VSS pre_out sky130_fd_pr__model__parasitic__diode_ps2nw area=65.63 pj=87.78
dwell_ref  VSS vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=65.63 pj=87.78
dwell_far1 VSS vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=10.77 pj=25.26
dwell_far2 VSS vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=10.77 pj=25.26
xamp2 pre_out OUT OUT BAND vcm ib_amp2 VDD VSS amp2
.ends channel
