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

**Fix.** The device at the far end now sits in an n-well of its own, tied
to vcm, the DC level of the OTA input, with both its diffusions contacted
(cells/pseudo_resistor.spice, ports well and farwell); its well diode sits
on vcm in cells/channel.spice. The junction at the far end then runs to the
input's own DC level and carries no feedback current, and the junction of
the inner node shunts to an AC ground. The block run pseudo_resistor at
fast (schematic) gives 1 Hz at vg = 0.676 V and 1.6 Hz at 0.653 V, with no
cap below 1 POhm. With the DAC of doc/trim_dac.rst (8.0 mV a step at tt,
9.8 mV at fast) and VCOARSE at 0.150 V the trim bench at fast (`signoff sim
signoff/lenbandtrim.toml trim --corner fast --samples 0`, extracted preamp)
trims at code 51 to 1.654 Hz and reaches 0.117 Hz at code 63, so the 1 Hz
reach at fast is met. The cost is a DC gain of 1 + R*Gj for the OTA offset,
which left the preamp without a DC loop at the top codes of the slow corner
with the first DAC (doc/failures/slow_top_code_operating_point.rst).
