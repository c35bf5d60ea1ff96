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

**Fix.** The DAC load and dump resistors went from 102 kOhm to 119 kOhm,
so the step is 9.7 mV at tt, 8.9 mV at fast (559 mV of span) and 10.5 mV at
slow. VCOARSE is 0.220 V. The trim bench then trims at code 12 (slow), 25
(tt) and 61 (fast), and code 0 reaches 66.7 Hz at slow. The fast corner
keeps two codes of margin, and its lowest cut-off is 1.55 Hz, so the 1 Hz
reach at fast stays unmet and is listed in signoff/pending.
