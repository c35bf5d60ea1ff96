..
   ----------------------------------------------------------------------------
   preamp_mirror_pole.rst    phase margin 53 deg at fast from the mirror
   ----------------------------------------------------------------------------

Phase margin 53 deg at fast from the mirror
===========================================

**Seen.** With the NMOS mirror outputs made of eight long units (W/L 2/40)
a side, ``signoff sim signoff/lenbandtrim.toml preamp_loop --corner fast``
gave 53.0 deg at a crossover of 851 kHz, and the closed loop fell by 3 dB at
32 kHz (schematic). Scratch runs of the same deck had shown 66 deg, because
they ran without the kit's ngbehavior=hsa and the other start-up settings of
signoff.

**Cause.** Ten long units put about 4.5 pF of gate on each pair drain, where
the mirror diode offers only gm of about 7 uS. The mirror pole fell to a few
hundred kHz, near the crossover.

**Fix.** Each output is four plain units of W/L 2/20, the same 1:4 ratio at
a quarter of the gate area; their noise is divided by the ratio and stays
under 5 % of the total. preamp_loop now gives 93.5 deg, 90.6 deg and
87.1 deg at slow, tt and fast. Scratch decks are run with the same
.spiceinit lines that signoff writes.
