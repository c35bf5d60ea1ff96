..
   ----------------------------------------------------------------------------
   layout.rst    layout of the preamplifier core
   ----------------------------------------------------------------------------

===============================
Layout of the preamplifier core
===============================

The drawn core is the cell ``preamp`` of cells/preamp.spice: the two input
capacitor arrays with their feedback units, the two pseudo-resistor stacks
(cells/pseudo_resistor.spice) and the OTA (cells/preamp_ota.spice, cell
``preamp_ota``). layout/preamp.tcl draws it in Magic with the kit's MIM
generator and hand-painted wires and devices, and writes the GDS:

.. code-block:: sh

   mkdir -p build/layout && cd build/layout
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
         ../../layout/preamp.tcl
   cd ../.. && $PYTHON_EXE layout/plot.py      # doc/plots/preamp_layout.png

The script sources layout/preamp_ota_part.tcl where that file exists and
calls its ``draw_preamp_ota``; without it the OTA's place stays free.

.. image:: plots/preamp_layout.png
   :width: 100%

The plot (``$PYTHON_EXE layout/plot.py``) shows the whole cell, 267.0 x
364.1 um, drawn with the OTA part in the first cut of its drawing. Without
the OTA part the cell is 249.5 x 225.6 um.

1 Floorplan
===========

::

        fb  vcm (metal 2) ----------------------------------------  vcm
            vg  (metal 2)        ------------------------
   +--------[ stack, signal ]--+  +--[ stack, reference ]--------+
   |   fb  m4 --+  +-- m4 inn  |  |  inp m4 --+  +-- m4 vcm       |
   |  IN bus (m4)              |  |              REF bus (m4)    |
   |  +---------------------+  |  |  +---------------------+     |
   |  |  9 x 17 MIM units   |  |  |  |  9 x 17 MIM units   |     |
   |  |  Cf at the centre   |  |VSS  |  Cf at the centre   |     |
   |  +---------------------+  |  |  +---------------------+     |
   |  inn bus (m4)             |  |             inp bus (m4)     |
   +--- p-tap ring (VSS) ------+  +------ p-tap ring (VSS) ------+
   out (m4) <---------- \_ inn (m3)   inp (m3) _/ ---------> ib (m4)
                      +------[ preamp_ota ]------+ VDD (right edge)
                      VSS rail, m1 to the tap rings

* The two halves, each an array with its stack and their wiring, are
  mirror images about x = 0: the signal side at the left, the reference side
  at the right. The array cell (``preamp_cap_array``) and the stack cell
  (``preamp_pr_stack``) are each drawn once and placed twice, the reference
  copy mirrored, so that both inputs see the same geometry.
* The OTA sits centred under the arrays, with the midpoint of its inn and inp
  pins on x = 0, so that the two input wires are mirror images too.
* inn and inp leave the arrays' buses (metal 4) through via3, run down in
  metal 3 to one jog level, across, and down to the OTA's pins.
* The OTA's pins are read from the loaded cell (findlabel and box), so the
  top cell follows when the OTA changes: its bounding box sets its height
  (top edge at y = -17 um), the midpoint of inn and inp sets its x, and the
  edge its VSS pin lies on sets where the VSS strap leaves it.
* out and ib leave the OTA's top edge in metal 3, and run in metal 4 in the
  channel between the arrays and the OTA to the cell's left (out) and right
  (ib) edges, where they are labelled, so that the level above reaches them.
  VDD is labelled on the OTA's rail along its right edge. The OTA's VSS rail
  is strapped in metal 1 around the OTA to the arrays' tap rings.
* out and fb are separate ports: fb is the signal stack's driven end and the
  Cf bottom plate, out the OTA's output; they meet only at the level above.
* Ports, all labelled on metal in the top cell: IN and REF (metal 4, on the
  buses), vg and vcm (metal 2 lines above the stacks), fb (metal 3 riser at
  the signal side's outer end), out and ib (metal 4, cell edges), VDD (metal
  2, on the OTA's rail), VSS (metal 1, on the strap to the tap rings). The
  inner nets inn and inp are labelled on their buses.

2 Capacitor arrays
==================

Each array is 9 x 17 positions of the Cf unit (cap_mim_m3_1, w = l = 9.85
um, 201.5 fF by the kit's model) at a pitch of 13.0 x 11.6 um:

* the outer ring (52 positions) is dummies;
* the inner 7 x 15 holds the 100 Cin units, the Cf unit at its centre
  (column 4, row 8) and a dummy in each of its four corners. Cin and Cf
  therefore share one centroid, and the array is symmetric about both axes;
  every active unit has the same neighbours at the same pitch.
* A dummy's top plate is strapped to its bottom plate in metal 4, and the
  dummies' bottom plates form one metal 3 ring on VSS, tied at the four
  corners to a p-tap ring around the array. LVS drops the 104 dummies as
  shorted devices (checked: the extracted netlist holds 104 MIM units with
  both plates on VSS, and netgen's netlists hold none of them).
* Bottom plates of one net side by side are merged in metal 3; unrelated
  bottom plates and wires keep 1.34 um from a MIM edge (capm.11 of Magic's
  rules) and 1.2 um from each other (capm.2b).
* Top plates: a metal 5 track over each inner column, via4 on a metal 4 tab
  above each active unit, down to the inn bus (metal 4) under the array.
* Bottom plates: a second metal 5 track over each column's bottom-plate
  contacts, up to the IN bus (metal 4) over the array. In column 4 that
  track carries fb from the Cf unit alone, and the Cin units of column 4
  reach IN through their metal 3 neighbours. Column 4's top-plate track and
  fb track go on up to the stack.

Top plates are on the OTA input (inn, inp) and bottom plates on the driven
nets (IN, REF, fb, vcm), as cells/preamp.spice has them; a MIM's top plate
comes first in LVS.

3 Pseudo-resistor stacks
========================

Each stack is drawn by hand as cells/pseudo_resistor.spice describes it:

* devices 1 to 4 (pfet_01v8, W/L 0.42/10) on one p+ strip: the a end
  contacted (0.29 um), the inner diffusions shared and uncontacted (0.21 um),
  the mid4 end contacted (0.29 um); the four gates on one poly comb;
* this strip in its own n-well, tied to a (fb on the signal side, vcm on the
  reference side) by an n-tap beside a and an n-tap strip under the p+
  strip with contacts every 13.5 um (latch-up rule LU.3; see the note
  "Pseudo-resistor strip too far from its n-tap");
* the strip breaks at mid4; device 5 sits 1.27 um away in an n-well of its
  own with its own n-tap, tied to vcm; both its diffusions are contacted at
  0.29 um; mid4 is joined across the break in metal 1;
* a p-tap guard ring (li, VSS) around both wells, tied to the array's tap
  ring in metal 1.

Junction areas in the extraction equal the schematic's ad/as/pd/ps.

Well areas, from the GDS (klayout.db, merged layer 64/20 of
build/layout/preamp.gds), the same on both stacks:

=====================  ==========  =============  ===========================
well                   area, um2   perimeter, um  tied to
=====================  ==========  =============  ===========================
main well, signal      65.63       87.78          fb
main well, reference   65.63       87.78          vcm
far well, signal       10.77       25.26          vcm
far well, reference    10.77       25.26          vcm
=====================  ==========  =============  ===========================

These are the values for the n-well diodes of the level above
(cells/channel.spice, dwell_*), which still hold the estimates 70/90 and
20/26.

4 Checks
========

4.1 Arrays and stacks alone
---------------------------

Before the OTA cell existed, the drawing was checked against a scratch
schematic in build/scratch/: cells/preamp.spice without xota, with the
ports IN REF vg vcm fb VSS, and a scratch copy of signoff/preamp.toml that
points at it.

================================================================  ===================
command                                                           result
================================================================  ===================
``signoff extract build/scratch/preamp_caps.toml preamp``         match, wrote
                                                                  build/extracted/
                                                                  preamp.spice
``signoff run build/scratch/preamp_caps.toml --only drc,lvs``     drc PASS (KLayout
                                                                  deck and Magic's
                                                                  full rules, zero
                                                                  errors); lvs PASS
                                                                  (netgen: circuits
                                                                  match uniquely);
                                                                  preamp.area_um2 =
                                                                  56263
================================================================  ===================

Wiring capacitance of this extraction (Magic, parasitics "c", part alone):

===========  ==========  =================================================
nets         C           note
===========  ==========  =================================================
IN - inn     1145 fF     mostly metal 4 over metal 3 under each MIM top
                         plate, about 11.4 fF a unit, which the MIM model
                         already holds (see below)
fb - inn     24.8 fF     of which about 11.4 fF the same overlap under the
                         Cf unit; the rest, 13.4 fF, is wiring, most likely
                         the fb track beside the top plates and inn tracks
                         of columns 4 and 5 (not separated by a run)
IN - VSS     264 fF      bottom plates and buses to the substrate
inn - VSS    104 fF
IN - fb      12.4 fF     the fb track over the bottom-plate contacts of
                         column 4
vcm - VSS    30.5 fF
vg - VSS     32.1 fF
===========  ==========  =================================================

The reference side gives the same figures on REF, inp and vcm.

Magic's sky130 extraction puts the MIM layer on a plane of its own, so it
also counts the metal 4 top plate over the metal 3 bottom plate (84 aF/um2
and the edges) inside each MIM, where the MIM model already gives the whole
capacitance between the plates. This adds about 5.7 % to every unit, Cin and
Cf alike, so the ratio holds; the real wiring on the feedback node is the
remaining 13.4 fF on Cf, 6.7 % of it, the same on both sides.

4.2 Whole cell
--------------

The OTA part (layout/preamp_ota_part.tcl, proc draw_preamp_ota) is drawn
apart from this script. With the first cut of that part sourced through
PREAMP_OTA_PART, build/layout/preamp.gds holds the whole cell, and the
project's own configuration checks it against cells/preamp.spice:

=====================================================  ========================
command                                                result
=====================================================  ========================
``signoff extract signoff/preamp.toml preamp``         match, wrote
                                                       build/extracted/
                                                       preamp.spice (5 s)
``signoff run signoff/preamp.toml --only drc,lvs``     drc PASS (KLayout deck
                                                       and Magic's full rules,
                                                       zero errors); lvs PASS
                                                       (netgen: 86 devices and
                                                       54 nets a side after
                                                       merging, circuits match
                                                       uniquely);
                                                       preamp.area_um2 = 97201
=====================================================  ========================

The flat extraction holds 307 MIM units (306 of the arrays and the OTA's
compensation capacitor), 10 pfet_01v8 of the stacks, 46 pfet_01v8_lvt and
67 nfet_01v8 of the OTA.

Wiring capacitance on the input and feedback nets in this extraction (Magic,
parasitics "c", whole cell): the array figures of 4.1 are unchanged (IN -
inn 1145 fF, fb - inn 24.8 fF, IN - fb 12.4 fF); further inn - VSS 107 fF,
inp - VSS 107 fF, inn - inp 6.1 fF, inn - out 1.3 fF against inp - out
0.1 fF (the out pin and its wire lie on the inn side of the OTA), inn to
the OTA's tail 24.8 fF and to drain_a 17.6 fF, the same on inp, and out -
VSS 91 fF.

5 Open points
=============

* The whole-cell figures above used the first cut of the OTA part; they are
  to be rerun when the OTA part is final.
* The n-well diodes of cells/channel.spice (dwell_*) still hold the
  estimates; the drawn values are in the table of section 3.
* The wiring on the feedback node, 13.4 fF beside Cf's 201.5 fF, lowers the
  gain by about 6 % (0.6 dB) against the schematic, the same on both sides
  (estimate from the extracted capacitance, not simulated).
