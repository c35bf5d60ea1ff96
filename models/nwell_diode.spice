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

* Cell netlists name the diode as the kit's model. The sign-off netlist
* turns every element that names a kit model into a subcircuit call, and the
* kit has no subcircuit for this junction, so one is given here; a plain
* ngspice deck reads the same cell line as the bare diode.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 pj=1
dps2nw a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
.ends
