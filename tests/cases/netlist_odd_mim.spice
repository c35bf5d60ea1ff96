* made-up flat preamp with a MIM capacitor on inn that is not the unit
.subckt preamp IN REF vg vcm out fb ib VDD VSS
X1 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 inn fb sky130_fd_pr__cap_mim_m3_1 l=9.85 w=10
.ends preamp
