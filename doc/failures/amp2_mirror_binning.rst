..
   ----------------------------------------------------------------------------
   amp2_mirror_binning.rst    OTA currents low with scaled-width mirrors
   ----------------------------------------------------------------------------

OTA currents low with scaled-width mirrors
==========================================

**Seen.** The first OTA drew 8.8 uA instead of 11 uA at tt (schematic, scratch
open-loop deck). The tail, a 2 x wide copy of the 1 uA diode, carried
1.64 uA, and the second-stage load, 8 x wide, carried 6.2 uA.

**Cause.** The kit's fet models are binned in W and L, and their threshold
shift depends on W and L as well, so a wider device is a different model
from its unit and does not copy its current in proportion.

**Fix.** Every mirror is built of repeated unit devices: two units for the
tail, eight for the second-stage load and eight NMOS units for the second
stage. The tail and the load now carry 0.98 uA and 1.00 uA a unit, and amp2
draws 11.1 uA at tt.
