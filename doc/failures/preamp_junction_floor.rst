..
   ----------------------------------------------------------------------------
   preamp_junction_floor.rst    stack resistance capped at 613 GOhm at fast
   ----------------------------------------------------------------------------

Stack resistance capped at 613 GOhm at fast
===========================================

**Seen.** pseudo_resistor at fast (schematic) never exceeds 613 GOhm
however high vg goes, against 796 GOhm for a 1 Hz cut-off with Cf = 200 fF.
1.6 Hz needs vg = 0.742 V instead of the 0.653 V of the same stack without
junction areas, and 1 Hz is not reached.

**Cause.** The well is tied to the driven end, so the contacted p+ diffusion
at the far end (0.12 um2, 1.0 um of sidewall) lies across the whole stack.
At 70 C its zero-bias conductance in the kit's junction model is 1.6 pS.
Tying the well to the far end moves the same junction to the driven end and
brings the well leakage onto the OTA input; separate wells per device make
the well leakage flow through the stack.

**Fix.** None in this cut. The stack is as small at its far end as the
contact rules allow. Ways out lie outside the block: a larger Cf with Cin
scaled (at 400 fF the 1 Hz point needs 398 GOhm), or a specification that
accepts the fast-corner reach. The vg table in doc/preamp.rst is the input
for that choice.
