* ----------------------------------------------------------------------------
* channel.spice    one recording channel, top level
* ----------------------------------------------------------------------------
* Wires the blocks only, so that a drawn leaf keeps its layout. The preamp
* and amp2 bring out their OTA output (out) and feedback top (fb) apart, and
* they are joined here; the loop-gain benches break the loop there.
* Gain about 46 dB (preamp -100, amp2 -2, so OUT is in phase with IN - REF).
* Supply 1.7 V to 1.9 V, 0 C to 70 C, about 50 uA.
*
* Two modes, chosen by GDRIVE (a digital pin, buffered in each block):
* - GDRIVE = 0, the specification's mode: gate_ref is off and its outputs
*   are high-impedance. VCOARSE is an input, the coarse gate voltage from
*   outside (0.150 V through 100 Ohm on the benches), and takes the DAC's
*   return current. The DAC's unit current is (VDD - VSG)/Rref.
* - GDRIVE = 1, the held mode: gate_ref drives the VCOARSE node from a
*   replica of the stack device on vcm and sinks its PTAT unit current
*   from the DAC's reference diode (dac_ref), whose Rref the DAC switches
*   off. VCOARSE is then an output, a monitor, left open. The gate drive
*   vcm - vg then follows the stack device itself, so that the trimmed
*   low cut-off holds over supply and temperature (the architecture,
*   section 9.1).

.include bias.spice
.include vcm.spice
.include trim_dac.spice
.include gate_ref.spice
.include preamp.spice
.include amp2.spice

.subckt channel IN REF OUT IBIAS VCOARSE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ BAND GDRIVE VDD VSS

* bias and references
xbias IBIAS ib_pre ib_amp2 VDD VSS bias
xvcm  vcm VDD VSS vcm
* held gate drive: VCOARSE and dac_ref driven only at GDRIVE = 1
xgref GDRIVE vcm VCOARSE dac_ref VDD VSS gate_ref
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg dac_ref VDD VSS trim_dac
* n-well diode of gate_ref's six replica wells on vcm, which its extraction
* does not give: the drawn wells' area and perimeter (layout/gate_ref.tcl).
* The buffer pair's well on gate_ref's inner node tail has no port, so its
* diode is not simulated (the datasheet, section 12).
dwell_rep  VSS vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=1817.34 pj=1165.74
* estimate: the dac_ref line from gate_ref to the DAC's reference diode
cw_dac_ref dac_ref VSS 10f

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
