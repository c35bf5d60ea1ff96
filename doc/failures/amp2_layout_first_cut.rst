..
   ----------------------------------------------------------------------------
   amp2_layout_first_cut.rst    amp2's first drawing: one open gate, DRC spots
   ----------------------------------------------------------------------------

amp2's first drawing: one open gate and DRC spots
=================================================

**Seen.** The first build of layout/amp2.tcl gave an LVS mismatch in
``signoff extract signoff/amp2.toml amp2``: band_p was split, the gate of
xhold_top_p alone on a net of its own. Once that was mended, ``signoff run
signoff/amp2.toml --only drc`` failed on five kinds of spots in both decks:
metal-1 spacing where the vcm via sat on the input pair's top gate bar
above the out1 drain strip; metal-1 area of the switches' unused bottom
gate pads (0.29 x 0.23 um); a metal-2 notch where the sum riser's via2 sat
0.025 um beside the inn via1 pad; a metal-3 width step where the out1 jog
met its riser; metal-3 area of the via stacks that change layer (a 0.42 um
pad is 0.18 um2 against 0.24).

**Cause.** The switch column's metal-3 tracks stopped 1 um under the top of
the PMOS rows, below the gate via of the last row. The DRC spots were
geometry slips of hand wiring around the kit generator's pads.

**Fix.** The tracks run to the top of the n-tap ring. The vcm via moved to
the gap between two drain strips (x 51.355), the bottom gate pads of the
switches grew by 0.2 um downwards, the sum riser stacks on the inn via1,
the out1 jog overlaps its riser, and every layer-changing stack has a
0.55 um metal-3 pad. A try with the generator's ``botc 0`` (no bottom gate
contact) was dropped: the generator then re-centres the device (the
diffusion moves by 0.155 um), which broke every stub of the switch rows.
DRC then passed with zero errors in both decks and LVS matched.
