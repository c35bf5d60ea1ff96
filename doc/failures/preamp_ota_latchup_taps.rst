..
   ----------------------------------------------------------------------------
   preamp_ota_latchup_taps.rst    latch-up tap distance in the OTA layout
   ----------------------------------------------------------------------------

Latch-up tap distance in the OTA layout
=======================================

**Seen.** Magic's drc(full) reported 44 LU.2 errors (N-diff distance to P-tap
must be < 15 um) in the long-unit row, all on the middle diffusion of the
units. The pair and the PMOS group then gave LU.3 errors (P-diff distance to
N-tap must be < 15 um).

**Cause.** The middle diffusion of a long unit lies 20 um from either end of
its 41 um strip. With taps only in the ring around the group, the inner
columns are more than 15 um from a tap. In the same way, the 25 um pair
fingers and the middle PMOS rows were too far from their rings.

**Fix.** A p-tap strip runs between every two columns of the long-unit row,
so the pitch grew from 3.0 to 3.5 um. It also gives every unit the same
surroundings. An n-tap strip runs between the two pair rows, under the gate
lines, and another between the second and third PMOS rows. Magic's
drc(full) and the KLayout deck then report no errors.
