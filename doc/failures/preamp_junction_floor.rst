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

**Fix.** None in this cut; the 1 Hz reach at fast is listed as unmet. One
way that keeps Cin and Cf as specified is to give the device at the far end
a well of its own, tied to the far end. Each contacted junction then shunts
only its own part of the stack, so the cap rises to about twice 625 GOhm
(estimate, not simulated), at the cost of that small well's leakage, some
tens of fA at 70 C, flowing through the stack into the OTA input. The stack
is already as small at its far end as the contact rules allow. Other ways
change the block: a larger Cf with Cin scaled (at 400 fF the 1 Hz point
needs 398 GOhm). The vg table in doc/preamp.rst is the input for that
choice.
