* made-up preamp schematic netlist in the form of the preamp cell: rows of
* ten units, a wiring subcircuit with an inner net, an OTA that is not
* defined here
.include preamp_ota.spice

.subckt cap_row top bottom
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
.ends cap_row

.subckt wiring a b
cw1 a mid 1f
cw2 mid b 2p
cw3 a b 3f
.ends wiring

.subckt preamp IN REF vg vcm out fb ib VDD VSS
xcin_in_1  inn IN cap_row
xcin_in_2  inn IN cap_row
xcin_in_3  IN inn cap_row
xcin_ref_1 inp REF cap_row
xcf_in  inn fb  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf_ref inp vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xwire   inn out wiring
xota inp inn out ib VDD VSS preamp_ota
.ends preamp
