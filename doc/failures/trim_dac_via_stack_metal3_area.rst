..
   ----------------------------------------------------------------------------
   trim_dac_via_stack_metal3_area.rst    metal 3 under area on via stacks
   ----------------------------------------------------------------------------

Metal 3 under the minimum area on the via stacks
================================================

**Seen.** The first drawing of the trim DAC failed both DRC decks on metal 3
area (KLayout m3.6, 14 places; Magic met3.6, 42 edges): at the via stacks
from metal 1 to metal 4 that take vg and dump from the steering pairs and
from the load and dump heads up to their metal-4 lines (run: `signoff run
signoff/trim_dac.toml --only drc`).

**Cause.** A stack of layout/lib.tcl's via2_at and via3_at leaves metal 3
only as the two via pads, 0.42 and 0.46 um square: 0.21 um2, under the
0.24 um2 that an island of metal 3 needs. Where a via lands on a metal-3
wire (the trunks and straps) the wire gives the area.

**Fix.** The stacks are one proc, via_stack, that adds a 0.5 um square of
metal 3 (0.25 um2). The same run then passed.
