..
   ----------------------------------------------------------------------------
   layout_gate_ref.rst    layout of the held mode's gate-drive reference
   ----------------------------------------------------------------------------

Layout of gate_ref
==================

The cell ``gate_ref`` of cells/gate_ref.spice: 161 MOS devices, 10
res_high_po_0p35 segments and two 30 x 30 um MIM units (sizes and reasons:
"gate_ref, the held mode's gate drive"). layout/gate_ref.tcl draws it with
the kit's device generators, placed in rows, and wires it by a fixed
scheme (``make layout``):

.. code-block:: sh

   make layout     # build/layout/gate_ref.gds
   $PYTHON_EXE layout/plot.py --gds build/layout/gate_ref.gds --cell gate_ref \
       --out doc/plots/layout_gate_ref.png --width 900

.. image:: plots/layout_gate_ref.png
   :width: 60%

The cell is 116.9 x 287.0 um, 33 558 um2.

1 Floor plan
------------

Rows, bottom to top, each with a channel of metal 3 tracks above it::

   P12-17  replica: 48 stack devices, 6 rows of 8, n-wells on vcm
   P11     buffer pair: D in_f in_r in_r in_f D (W/L 1/4 units), n-well on tail
   P10     mode buffer, start-up PMOS, off switch of pg (n-well on VDD)
   P9      I_rep chain, 8 PMOS units in series (n-well on VDD)
   P8      PMOS units on pg: D Pa Pb cbp ioff tail Pb Pa D (n-well on VDD)
   N7      I_rep mirror, NMOS W/L 2/4
   N6      mode buffer, start-up, off switches, cascode bias, the buffer's
           load and its sink
   N5      D M2c skc M2c skc ... D: the cascodes, interleaved
   N1-4    the core's NMOS units, 4 rows of D + 11 + D
   R       R_P (2 x 88 um) and R_off (8 x 99 um), with the MIMs xcc and
           xcrep beside them
   spines  metal 4, one for each net that two channels, a tap strip, a MIM
           or a port use, at the left edge; the ports are labelled on them

* Every device is its own generator cell, nf = 1, with the channel length
  along x: 177 in all, the schematic's 161 with the pair's two devices
  drawn as two units each and 14 dummies (gate, source and drain on VSS,
  VDD or tail), which LVS drops. Each terminal (source and drain contact, top gate bar) gets a
  via1 and a metal 2 stub up to its net's track in the channel above its
  row; a track of a net with a spine runs left to it and drops a via3. The
  resistor row has a second channel below it for its lower ends.
* Each NMOS row has a p-tap strip on VSS below it, each PMOS row an n-tap
  strip on its well's net inside its own n-well; the strips run out in
  metal 1 to their spines. No diffusion is more than about 6 um from a tap.
* R_P and R_off are each one generator cell with its p-tap guard ring on
  VSS; their segments join in series at alternate ends through the two
  channels. Both MIMs stand beside the resistors, so that no wire to one
  passes under the other; their top-plate wires climb to metal 4 1.6 um
  outside the bottom plate (capm.2b, capm.11).
* The replica's six n-wells on vcm have a well diode that Magic does not
  extract and that the schematic does not hold: 1817 um2 and 1166 um of
  perimeter in all (six wells of 302.89 um2 and 194.29 um). It stands at
  the level above, on vcm, as dwell_rep in cells/channel.spice. The buffer pair's well on
  tail is inside the block and has none in the schematic either. The other
  wells are on VDD.

2 Matching
----------

* PTAT core: the 44 NMOS units of M1 (4), the dac_ref sink (8) and M2 (32)
  form one array of 4 rows x 11 columns with a dummy at each row's end: M1
  fills the centre column, the sink the two columns beside it, M2 the rest,
  so that all three share the array's centroid in both directions.
* PMOS units on pg: Pa at positions 1 and 7 and Pb at 2 and 6 of row P8
  share its centre; the cascode bias, I_off and the tail stand between
  them, dummies at both ends.
* Cascodes: the eight units of M2c and of the dac_ref sink's cascode
  alternate along row N5, between dummies.
* Replica: the 48 devices are pfet_01v8 W/L 0.42/10 with one contacted
  diffusion each side, the channel along x like the stack devices of the
  preamp (layout/preamp.tcl), in their own wells on vcm.
* Buffer pair: xin_f and xin_r are each two parallel units of W/L 1/4
  (netgen merges them to the schematic's W/L 2/4), placed A B B A between
  dummies on tail.
* R_P and R_off: segments of one width (0.35 um) and one orientation, each
  set side by side.

3 Checks
--------

``signoff run signoff/gate_ref.toml`` on commits 4451b30 and 02ea99e (the same figures): **SIGNOFF PASS**
(lock, drc in KLayout's and Magic's decks with no violation, lvs, pex, the
row gate_ref_startup at tt, slow and fast, and the planted fault).
Extracted wiring: 1737 fF in all, well above the estimates that the cell
carried before it was drawn (20 fF on pg and on n1, 30 fF on vrep, 10 fF on
fbk; extracted about 138, 178, 437 and 47 fF).

The row gate_ref_startup is the held mode's start-up row, with its figure
and window (signoff/lenbandtrim_held.toml): the PTAT current sunk from
dac_ref 1 ms after a 100 us VDD ramp from discharged nodes
(benches/gate_ref_startup.sp), here with the extracted gate_ref and the
schematics of vcm and trim_dac.

=======  ===========================
Corner   startup_iptat_ua (uA)
=======  ===========================
tt       0.670
slow     0.544
fast     0.878
=======  ===========================

Window 0.40 uA to 1.20 uA. Source: the run's table (build/signoff/gate_ref/spec/).

Planted fault (tests/faults/gate_ref_drawn_no_startup.patch): the start-up
removed from the cell and from its drawing alike, so that LVS still
matches; the row reads 4.6e-8 uA at slow and at most 1.1e-4 uA at any of
the three corners, and catches it.
