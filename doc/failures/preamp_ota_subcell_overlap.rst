..
   ----------------------------------------------------------------------------
   preamp_ota_subcell_overlap.rst    gate contacts merged across generator cells
   ----------------------------------------------------------------------------

Gate contacts merged across generator cells
===========================================

**Seen.** Magic's drc(full) reported "This layer can't abut or partially
overlap between subcells" along the ib gate contacts of the PMOS group.

**Cause.** The second PMOS row (xsrc_bn, xref_p, xsrc_bnc) was placed so
that its bottom poly contacts fell on the top poly contacts of xtail, to
join all the ib gates without a wire. Each device is its own generator
cell, and Magic forbids a contact that partly overlaps one in another cell.

**Fix.** The second row moved up by 0.66 um, so that its poly contacts are
0.33 um clear of those of xtail. A metal-1 bar now covers both rows of gate
contacts.
