..
   ----------------------------------------------------------------------------
   settle_trap_ringing.rst    OUT ringing from step to step in the settle runs
   ----------------------------------------------------------------------------

OUT ringing from step to step in the settle runs
================================================

**Seen.** In the +100 mV overload run of the settle bench at tt
(``signoff sim signoff/lenbandtrim.toml settle --corner tt --samples 0``,
commit 27b64c8, preamp extracted), OUT stood 4.85 mV from its final value
at the switch to the trimmed code, 0.15 mV inside the 5 mV band, while
pre_out was within 0.03 mV of its own. Across the 2 s at code 0, OUT less
its expected -2 times pre_out changed sign at every one of the 10 ms time
steps, between -4.9 mV and +4.8 mV. The -100 mV and the power-up runs
showed the same alternation at 0.03 mV or less, and it stopped in every run
at the breakpoint of the switch.

**Cause.** The trapezoidal rule does not damp a mode much faster than the
time step; with steps of 10 ms an error left by a fast event (the step on
IN, the ramp) alternates in sign at full size from step to step instead of
decaying (the known trapezoidal ringing). A breakpoint makes ngspice restart at first order,
which ends it. The figure was a numerical artefact, one step away from
failing a row.

**Fix.** The settle bench runs its transients with Gear integration
(``option method=gear``), which damps such modes; the rows and their 10 s
limits are unchanged. The bench prints the largest deviation of each node
from its final value after the switch, so that a return of the artefact
shows in the notes.
