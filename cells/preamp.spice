* ----------------------------------------------------------------------------
* preamp.spice    capacitive-feedback preamplifier, gain -100
* ----------------------------------------------------------------------------
* IN drives the inverting OTA input through Cin = 20 pF, REF the
* non-inverting input through a matched Cin. Each input has Cf = 200 fF with
* a pseudo-resistor stack across it, to fb on the inverting side and to vcm
* on the reference side, so the mid-band gain is Cin/Cf = 100 and the low
* cut-off is 1/(2 pi R Cf), 1.6 Hz at about 500 GOhm (vg near 0.47 V at tt).
* out (OTA output) and fb (top of Cf and of its stack) are joined at the top
* level. Sized for the 10 MOhm input resistor of amp2 on out. Supply 1.7 V to
* 1.9 V, 26.7 uA, all from the 1 uA sink on ib.
*
* Cin is 100 units of the Cf unit, so the ratio does not follow the MIM
* corner. Every MIM capacitor has its top plate (c0) on the OTA input node
* and its bottom plate (c1, metal 3) on the driven side.
*
* Each stack's main well is tied to its driven end, fb or vcm, and the well
* of its far-end device to vcm, so that no well leakage flows through the
* stack. The n-well diodes of these wells sit at the level above, on fb and
* vcm, because the layout extraction gives none; this cell is drawn, and its
* wiring capacitance comes from the extraction.

.include preamp_ota.spice
.include pseudo_resistor.spice

* ten 200 fF units, one row of the Cin array
.subckt preamp_cap_row top bottom
xunit_1  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_2  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_3  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_4  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_5  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_6  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_7  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_8  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_9  top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xunit_10 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends preamp_cap_row

.subckt preamp IN REF vg vcm out fb ib VDD VSS

* ----------------------------------------------------------------------------
* Input capacitors, 10 rows of 10 units each (20 pF)
* ----------------------------------------------------------------------------

* signal side
xcin_in_1  inn IN preamp_cap_row
xcin_in_2  inn IN preamp_cap_row
xcin_in_3  inn IN preamp_cap_row
xcin_in_4  inn IN preamp_cap_row
xcin_in_5  inn IN preamp_cap_row
xcin_in_6  inn IN preamp_cap_row
xcin_in_7  inn IN preamp_cap_row
xcin_in_8  inn IN preamp_cap_row
xcin_in_9  inn IN preamp_cap_row
xcin_in_10 inn IN preamp_cap_row

* reference side
xcin_ref_1  inp REF preamp_cap_row
xcin_ref_2  inp REF preamp_cap_row
xcin_ref_3  inp REF preamp_cap_row
xcin_ref_4  inp REF preamp_cap_row
xcin_ref_5  inp REF preamp_cap_row
xcin_ref_6  inp REF preamp_cap_row
xcin_ref_7  inp REF preamp_cap_row
xcin_ref_8  inp REF preamp_cap_row
xcin_ref_9  inp REF preamp_cap_row
xcin_ref_10 inp REF preamp_cap_row

* ----------------------------------------------------------------------------
* Feedback: Cf, one unit (200 fF), and a pseudo-resistor stack
* ----------------------------------------------------------------------------

* signal side, driven end fb
xcf_in   inn fb  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xpr_in   fb  inn vg fb vcm pseudo_resistor

* reference side, driven end vcm
xcf_ref   inp vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xpr_ref   vcm inp vg vcm vcm pseudo_resistor

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

xota inp inn out ib VDD VSS preamp_ota

.ends preamp
