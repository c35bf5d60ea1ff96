..
   ----------------------------------------------------------------------------
   preamp_nwell_diode_signoff.rst    n-well diode rejected under signoff
   ----------------------------------------------------------------------------

n-well diode rejected under signoff
===================================

**Seen.** ``signoff sim signoff/lenbandtrim.toml preamp_loop --corner tt``
stopped with "too few nodes: xdwell_ref vss vcm". The same deck runs in
plain ngspice.

**Cause.** signoff writes every element that names a kit model as a
subcircuit call, so the diode element dwell_ref became Xdwell_ref. The kit
has the n-well diode only as a .model card, with no subcircuit of that
name.

**Fix.** Open: models/nwell_diode.spice is outside this block. These lines
at its end give the subcircuit call a target and leave the diode element
working in plain ngspice:

.. code-block:: none

   .subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 pj=1
   dps2nw a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
   .ends

With them, in a copy of the project, preamp_loop runs at every corner and
gives the figures of doc/preamp.rst, and a single diode passes the same
current (273 fA at 0.95 V, fast) either way.
