..
   ----------------------------------------------------------------------------
   vcoarse_window.rst    no VCOARSE served slow and fast at 8.4 mV a step
   ----------------------------------------------------------------------------

No VCOARSE served slow and fast at 8.4 mV a step
================================================

**Seen.** With VCOARSE at 0.40 V and a DAC step of 8.4 mV (tt), the trim
bench (schematic, `signoff sim ... trim --samples 0`) found no bracket of
1.6 Hz at slow: code 0 gave 0.28 Hz. The pseudo_resistor block run put the
60 Hz point at slow at vg = 0.231 V, while the channel at fast reached 1.6 Hz
only near vg = 0.765 V, 534 mV higher. The DAC spanned 479 mV at fast.

**Cause.** The fast corner's stack resistance is capped by the junction
conductance at its far end (preamp_junction_floor.rst), so its 1.6 Hz point
lies about 80 mV above the plan's estimate, and the window for one VCOARSE
closed.

**Fix.** First the DAC load and dump resistors went from 102 kOhm to
119 kOhm (9.7 mV a step at tt) and VCOARSE to 0.220 V, which trimmed every
corner but left the 1 Hz reach at fast unmet (1.55 Hz). Once the far-end
device had its own well on vcm (preamp_junction_floor.rst), the fast 1.6 Hz
point of the stack fell to 0.653 V and the 1 Hz point to 0.676 V, so the
resistors went back to 103 kOhm: 8.44 mV a step at tt, 7.68 mV at fast
(484 mV of span) and 9.09 mV at slow (trim_dac_block, schematic). The window
of VCOARSE is then 0.192 V to 0.231 V from the pseudo_resistor block runs,
and VCOARSE sits in its middle at 0.212 V. The trim bench gives 81 Hz at
code 0 at slow and 0.698 Hz at code 63 at fast, with the trimmed codes at
15 (slow), 30 (tt) and 58 (fast). The top codes of the slow corner then had
no operating point in ngspice (slow_top_code_operating_point.rst), and the
DAC took a resistor reference of its own, whose step grows from slow to
fast. With VCOARSE at 0.150 V the window is 0.061 V to 0.231 V
(doc/trim_dac.rst, section 3).
