..
   ----------------------------------------------------------------------------
   preamp_bleed_ratio.rst    OTA mirror diodes starved by the bleed sinks
   ----------------------------------------------------------------------------

OTA mirror diodes starved by the bleed sinks
============================================

**Seen.** In the first OTA the bleed sinks were single nfet_01v8 of W = 7.5
um against a 2 um reference, and the tail and reference sources were
pfet_01v8 of L = 8 um. In a scratch open-loop deck with 8.6 MOhm on out
(schematic) the tail gave 9.2 uA instead of 10 uA and each bleed 4.2 uA
instead of 3.75 uA, so the mirror diodes carried 0.35 uA at tt, 0.20 uA at
slow and 0.51 uA at fast instead of 1.25 uA, and the output branches 1.1 uA
to 2.3 uA.

**Cause.** The reference diode of the tail sat at 1.2 V of VSD and the tail
at 0.47 V, which at L = 8 um cost 8 % of the current. The 7.5 um and 2 um
NMOS fall in different W bins of the kit's models, whose threshold and
width offsets differ, which gave the bleed 12 % too much. Because the bleed
takes most of the pair current, each error is multiplied about four times
in the diode current.

**Fix.** The tail and the bias sources are pfet_01v8_lvt of L = 10 um, whose
diode sits at 0.68 V. Every NMOS current that must track another is a count
of identical units (2 reference units, 7 bleed units a side), and the bleed
is 70 % of the pair current instead of 75 %. The diodes now carry 1.50 uA,
1.49 uA and 1.48 uA at tt, slow and fast, and the outputs 6.2 uA (same
deck).
