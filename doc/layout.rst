..
   ----------------------------------------------------------------------------
   layout.rst    drawn cells
   ----------------------------------------------------------------------------

============
Drawn cells
============

1 Preamplifier OTA (cell preamp_ota)
====================================

The OTA of cells/preamp_ota.spice (subcircuit ``preamp_ota`` with its long
unit ``preamp_nlong``) is drawn by the Magic Tcl procs in
layout/preamp_ota_part.tcl. ``draw_preamp_ota`` creates the cell
``preamp_ota`` in the running Magic session and saves nothing. The kit's
device generators (``magic::gencell_makecell sky130::...``) draw the plain
devices and the MIM; the long NMOS unit, the wires, wells, taps, rails and
labels are painted by hand with box and paint. The top cell ``preamp``
places ``preamp_ota`` as a subcell.

.. image:: plots/preamp_ota_layout.png
   :width: 100%

Layout of preamp_ota (wells, diffusion, poly, local interconnect, metals 1
to 4, MIM). Rendered with KLayout's Python module from the GDS that Magic
wrote (build/layout/preamp_ota.gds); the render script is scratch and is not
kept.

1.1 Size and ports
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

1.2 Floorplan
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

1.3 Matching and how it is drawn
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

1.4 Checks
----------

The layout is built in batch from build/layout/ with a scratch driver that
sources layout/preamp_ota_part.tcl, calls ``draw_preamp_ota`` and writes
build/layout/preamp_ota.gds (1.4 s)::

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

1.5 Open
--------

- The lower right corner of the cell (about 85 x 75 um) is empty. The PMOS
  group drawn as two rows of tail fingers would fit there and make the cell
  narrower.
- Only the tt operating point of the extracted netlist has been run, no
  other corner and no AC or noise analysis.
