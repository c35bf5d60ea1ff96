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
``preamp_ota``). layout/preamp.tcl draws it in Magic with the kit's device
generators and hand-painted wires and devices, and writes the GDS (``make
layout`` runs it):

.. code-block:: sh

   mkdir -p build/layout && cd build/layout
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
         ../../layout/preamp.tcl
   cd ../.. && $PYTHON_EXE layout/plot.py      # doc/plots/preamp_layout.png

.. image:: plots/preamp_layout.png
   :width: 100%

The plot (``$PYTHON_EXE layout/plot.py``, from build/layout/preamp.gds of
``make layout``) shows the whole cell, 267.0 x 364.1 um (97 201 um2).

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
(cells/channel.spice, dwell_*), which carry them.

4 OTA (cell preamp_ota)
=======================

The OTA of cells/preamp_ota.spice (subcircuit ``preamp_ota`` with its long
unit ``preamp_nlong``) is drawn by the procs of the OTA section of
layout/preamp.tcl. ``draw_preamp_ota`` creates the cell
``preamp_ota`` in the running Magic process and saves nothing. The kit's
device generators (``magic::gencell_makecell sky130::...``) draw the plain
devices and the MIM; the long NMOS unit, the wires, wells, taps, rails and
labels are painted by hand with box and paint. The top cell ``preamp``
places ``preamp_ota`` as a subcell.

.. image:: plots/preamp_ota_layout.png
   :width: 100%

Layout of preamp_ota (wells, diffusion, poly, local interconnect, metals 1
to 4, MIM), drawn by ``$PYTHON_EXE layout/plot.py --cell preamp_ota --out
doc/plots/preamp_ota_layout.png`` from build/layout/preamp.gds.

4.1 Size and ports
------------------

The cell is 187 um wide and 134.5 um high (bounding box (0, 0) to
(187, 134.5), 25 152 um2), read from the written GDS. Port labels, in the
schematic's port order:

=====  =======  ==================================================
Port   Layer    Label position (um) and shape
=====  =======  ==================================================
inp    metal 3  (56.0, 134.3), 0.4 um wire ending at the top edge
inn    metal 3  (54.0, 134.3), 0.4 um wire ending at the top edge
out    metal 3  (34.8, 134.3), 0.4 um wire ending at the top edge
ib     metal 3  (124.755, 134.3), 0.4 um wire ending at the top edge
VDD    metal 2  (186.0, 133.5), rail x 185..187, y 3.5..134.5 (also metal 1)
VSS    metal 2  (1.0, 1.0), rail y 0..2 along the whole bottom edge (also metal 1)
=====  =======  ==================================================

4.2 Floorplan
-------------

Three groups, each in its own well or tap ring, and a channel between them:

- Bottom left, centre x = 55: the NMOS group in a p-tap ring on VSS, which
  touches the VSS rail.
- Above it, y = 70 to 74: five metal-4 tracks (pmir, vbn, vbnc, vbpc, out)
  between the NMOS group and the PMOS group.
- Top, left to right: the compensation MIM (27.2 x 27.2 um), the input pair
  (centre (55, 105)) and the PMOS group (centre (129.9, 87.5)).

drain_a and drain_b drop straight down on metal 3 from the pair into the
NMOS group, both at 6 um from the common axis x = 55. tail runs on metal 2
from the pair's lower tail line to the tail device. The MIM's bottom plate
reaches the VSS rail through a metal-3 strap at x = 6. Its top plate
reaches the out track through a metal-4 strap at x = 20.

4.3 Matching and how it is drawn
--------------------------------

*Input pair.* It sits in its own n-well with an n-tap ring on tail, plus an
n-tap strip between the two rows (latch-up distance). There are two rows of
six units, D a1 b1 b2 a2 D over D b3 a3 a4 b4 D (a on inn, b on inp), so
that both sides have their centroid at the array centre. Each unit is one
generator cell of W/L 50/2 as two fingers of 25 um: drains outside, source
in the middle. The dummies have gate, drains and source on tail, the well's
net, so LVS drops them. Metal 2 over the upper row carries drain_a, tail and
drain_b; over the lower row it carries the same three in mirrored order.
The three gate lines (inn, inp, inn) run between the rows.

*Long NMOS units.* A preamp_nlong unit is painted by hand: one ndiff strip,
W = 2 um, with two L = 20 um gates and an uncontacted 0.21 um middle
diffusion. A poly bridge on one side joins both gates and carries a long
poly contact. The 14 bleed units, the 4 mirror diodes, the 2 vbn references
and the 2 vbpc sinks stand in one row of 24 columns at 3.5 um pitch, all
bridges on the same side:
D Ba Bb Ba Bb Ma Mb Ba Bb Ba R S S R Bb Ba Bb Ma Mb Ba Bb Ba Bb D.
On each side of the centre the a and b units alternate, and the references
and sinks sit at the centre. Each dummy has a contacted middle and every
terminal on VSS, so both halves are shorted devices that LVS drops
(failure note "Dummy long unit with no model bin"). A p-tap strip runs
between every two columns (failure note "Latch-up tap distance in the OTA
layout"). Three metal-1 lines cross the gates (drain_a, vbn, drain_b).
Above the row, a metal-2 bus collects the drains (vbn, vbpc, mir_a, mir_b,
drain_a, drain_b).

*1:4 mirror outputs and cascodes.* They are mirrored about the common axis,
a side left and b side right. The four output units of each side are two
generator cells of two W/L 2/20 fingers, one above the other. The cascode
row holds cout_a, cas_a | cas_b, cout_b. ref_bnc sits at the left of that
row, and one metal-1 bar joins all the vbnc gates.

*PMOS group.* One n-well on VDD with an n-tap ring, plus an n-tap strip
between the second and third rows. xtail is ten fingers of the 10/10 unit of
xref_p. xsrc_bn, xref_p and xsrc_bnc, the same finger, stand in the row
above it, and one metal-1 bar joins the gates of both rows (ib); the poly
contacts of the two rows are kept apart (failure note "Gate contacts merged
across generator cells"). The top row
holds xref_bpc, then the PMOS mirror with its cascodes, mirrored about the
group's axis (xpcas_d xpmir_d | xpmir_o xpcas_o).

4.4 Checks of the OTA alone
---------------------------

While the OTA was developed, a scratch driver built it alone in batch from
build/layout/: it sourced the OTA procs, called ``draw_preamp_ota`` and
wrote build/layout/preamp_ota.gds (1.4 s)::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build_ota.tcl

Magic's own check in style drc(full) on the cell reports no errors at the
top level. The generator cells seen alone report only well-tap distance
(LU.2, LU.3, nwell.4); the rings and strips of the cell cover those.

The scratch configuration build/ota.toml used for these checks (not kept)::

    include = "signoff/preamp.limits.toml"
    [library]
    cells      = ["preamp_ota"]
    schematic  = "cells/preamp_ota.spice"
    layout     = "build/layout/preamp_ota.gds"
    parasitics = "c"

Results:

- ``signoff extract build/ota.toml preamp_ota``: wrote
  build/extracted/preamp_ota.spice (3 s).
- ``signoff run build/ota.toml --only drc,lvs``: PASS lvs (75 devices and 6
  ports match), PASS drc (no violation: 0 items in the KLayout deck and
  "No errors found" in Magic's drc(full) on the flattened GDS). Density
  and antenna rules were not run.

Operating point of the extracted netlist. The scratch ngspice deck uses the
kit's combined library at tt and 27 C, a 1.8 V supply, 1 uA sunk from ib,
both inputs at 0.9 V and 10 MOhm from out to 0.9 V. The schematic was run in
the same deck:

==================  ==========  ==========
Figure              schematic   extracted
==================  ==========  ==========
supply current      26.41 uA    26.00 uA
out                 0.920 V     0.920 V
tail current        10.04 uA    9.96 uA
==================  ==========  ==========

The 0.4 uA difference comes from the tail. The schematic simulates it as one
device of W = 100 um; the layout has ten W = 10 um fingers like xref_p, so
the model's width dependence gives a slightly lower current. Each pair side
loses about 0.04 uA, all of it from its mirror diode since the bleed is
fixed, and the 1:4 mirrors give it back four times in each output branch:
4 x 2 x 0.04 + 0.08 = 0.40 uA.

4.5 Open
--------

- The lower right corner of the cell (about 85 x 75 um) is empty. The PMOS
  group drawn as two rows of tail fingers would fit there and make the cell
  narrower.
- Only the tt operating point of the extracted netlist has been run, no
  other corner and no AC or noise analysis.

5 Checks of the whole cell
==========================

5.1 Arrays and stacks alone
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

5.2 Whole cell
--------------

``make layout`` runs layout/preamp.tcl, which draws the OTA, the arrays,
the stacks and the top cell into build/layout/ and writes
build/layout/preamp.gds. ``signoff run signoff/preamp.toml`` checks it
against cells/preamp.spice and simulates its extraction:

=========  ==================================================================
check      result
=========  ==================================================================
drc        PASS: zero errors in the KLayout deck and in Magic's full rules
           (density and antenna rules are not run)
lvs        PASS: netgen, 86 devices and 54 nets a side after merging,
           circuits match uniquely
pex        PASS: capacitance only
spec       PASS: preamp_noise.noise_uvrms 3.98 uV (slow), 4.17 uV (tt),
           4.46 uV (fast), against 8 uV
faults     PASS: the planted fault pair_drain_rows fails lvs
=========  ==================================================================

The run ended SIGNOFF PASS (6 passed; lef, rebuilt and goals not
applicable), in 57 s with four cores. The flat extraction holds 307 MIM
units (306 of the arrays and the OTA's compensation capacitor), 10
pfet_01v8 of the stacks, 46 pfet_01v8_lvt and 67 nfet_01v8 of the OTA.

Wiring capacitance on the input and feedback nets in this extraction (Magic,
parasitics "c", whole cell): the array figures of 5.1 are unchanged (IN -
inn 1145 fF, fb - inn 24.8 fF, IN - fb 12.4 fF); further inn - VSS 107 fF,
inp - VSS 107 fF, inn - inp 6.1 fF, inn - out 1.3 fF against inp - out
0.1 fF (the out pin and its wire lie on the inn side of the OTA), inn to
the OTA's tail 24.8 fF and to drain_a 17.6 fF, the same on inp, and out -
VSS 91 fF. These figures were read from the extraction of the cell with the
first cut of the OTA drawing; the final OTA changed no wire near the inputs,
and they were not read again.

5.3 Planted layout fault
------------------------

tests/faults/pair_drain_rows.patch is a deliberate test bug for the fault
check of signoff/preamp.toml: in the OTA's pair group the drain lines of the
lower row are not mirrored with the row, so the vertical straps join the
lower row's b units to drain_a and its a units to drain_b. The fault check
applies it to a copy, rebuilds the layout there (``make -B layout``) and
requires lvs to fail, which it does.

6 Open points
=============

* The wiring on the feedback node, 13.4 fF beside Cf's 201.5 fF, lowers the
  preamp's closed-loop gain by about 0.5 dB against the schematic, the same
  on both sides (preamp_loop, doc/preamp.rst section 4).
* Magic counts the metal 4 over metal 3 inside each MIM unit (section 5.1),
  about 5.7 % on every unit. The gain ratio holds, but the extracted low
  cut-off at a given code is a few percent below the silicon's; the trim
  takes it out.
* Out's wire lies on the inn side of the OTA (1.3 fF to inn against 0.1 fF
  to inp).
* About 85 x 75 um in the lower right corner of the OTA cell is empty.

Other drawn blocks
==================

Every other leaf of the channel is drawn the same way, one script a block in
layout/ (all sourcing layout/lib.tcl), and signed off alone by its own
configuration (signoff/NAME.toml: DRC in the KLayout deck and in Magic, LVS,
capacitance extraction, the block's own row at slow, tt and fast, and its
planted fault where it has one). Each block's section below is its own file,
doc/layout_NAME.rst, and gives its floor plan, its matching, its checks and
its planted fault; the channel's configurations simulate every extraction
(datasheet, section 4).

=========  ===========  =====================================================
Block      Area, um2    Section
=========  ===========  =====================================================
preamp     97 201       this document, sections 1 to 6
amp2       78 444       doc/layout_amp2.rst
trim_dac   26 139       doc/layout_trim_dac.rst
gate_ref   33 675       doc/layout_gate_ref.rst
vcm        31 778       doc/layout_vcm.rst
bias       1 515        doc/layout_bias.rst
=========  ===========  =====================================================

The leaves add up to 268 752 um2; the channel's top level (its wiring
between the leaves) is not drawn. The areas are signoff's NAME.area_um2 of
each block's own run (doc/layout_NAME.rst names it).

.. include:: layout_amp2.rst

.. include:: layout_trim_dac.rst

.. include:: layout_gate_ref.rst

.. include:: layout_vcm.rst

.. include:: layout_bias.rst
