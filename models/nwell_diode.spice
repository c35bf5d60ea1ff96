* ----------------------------------------------------------------------------
* nwell_diode.spice    junction multipliers for the kit's n-well diode
* ----------------------------------------------------------------------------
* The combined model library has no n-well to substrate diode, so the kit's
* ngspice card sky130_fd_pr__model__parasitic__diode_ps2nw is included beside
* it. Its corner files only scale the junction capacitance (tt 0.983, ss 1.118,
* ff 0.848); the typical values are used at every corner. The leakage, which
* is what the pseudo-resistor wells need, carries no corner parameter.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0.98954
