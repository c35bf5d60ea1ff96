..
   ----------------------------------------------------------------------------
   preamp_stack_tap_distance.rst    stack strip too far from its n-tap
   ----------------------------------------------------------------------------

Pseudo-resistor strip too far from its n-tap
============================================

**Seen.** The first drawing of the preamp core (layout/preamp.tcl) failed
Magic's full DRC with 6 errors "P-diff distance to N-tap must be < 15.0um
(LU.3)", on the inner diffusions of both stacks (run: `signoff run
build/scratch/preamp_caps.toml --only drc,lvs`, the arrays and stacks alone).
The KLayout deck and LVS passed.

**Cause.** Devices 1 to 4 of each stack are one p+ strip 41.2 um long, and
its well had a single n-tap, beside the driven end a. The far part of the
strip was up to 41 um from that tap, beyond the 15 um latch-up rule.

**Fix.** An n-tap strip runs under the p+ strip in the same well, 0.27 um
from it, with contacts at 13.5, 27.0 and 40.5 um, strapped in li to a like
the first tap. No p+ is now more than 14 um from a contact. The main well
grew from 0.92 um to 1.55 um in height, to 65.6 um2 and 87.8 um of perimeter
(it was 39.0 um2). Same run afterwards: drc and lvs pass.
