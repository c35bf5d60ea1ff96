* made-up preamp extraction in the form Magic writes it: one flat
* subcircuit, MIM units as X lines, wiring capacitance as C lines
.subckt preamp IN REF vg vcm out fb ib VDD VSS
X0 xota_drain_b inp xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=3.625 ps=25.29 w=25 l=2
X1 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 IN inn sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 inn IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 inn fb sky130_fd_pr__cap_mim_m3_1
+ l=9.85 w=9.85
X5 inp REF sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 inp vcm sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X8 out VSS sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
X9 xpr_in_mid3 vg xpr_in_mid2 fb sky130_fd_pr__pfet_01v8 ad=0.0441 pd=0.63 as=0.0441 ps=0.63 w=0.42 l=10
Cw0 IN VSS 2.6377e-13
Cw1 IN inn 1.5f
Cw2 inn IN 2.5e-15
Cw3 inn VSS 12.5f
Cw4 fb inn
+ 0.25f
Cw5 out inn 0.1p
Cw6 REF inp 1.14516e-12
.ends preamp
