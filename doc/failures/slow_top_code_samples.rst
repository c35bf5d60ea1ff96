..
   ----------------------------------------------------------------------------
   slow_top_code_samples.rst    no operating point at code 63 in 4 slow samples
   ----------------------------------------------------------------------------

No operating point at code 63 in four mismatch samples at slow
==============================================================

**Seen.** `signoff run signoff/lenbandtrim.toml` on commit 41d2ed8 (the
specification's mode, preamp extracted, the other blocks schematic; log in
build/fullrun/lenbandtrim.log, not committed) ended SIGNOFF FAIL: the row
lowcut_trimmed_mismatch had no value in 4 of its 60 runs, slow samples 1,
6, 7 and 9. Each trim stopped at code 63 with "OTA inputs at -324.7 mV and
-325.3 mV from VCM" (sample 1): ngspice's dynamic gmin stepping, true gmin
stepping and source stepping all failed at vg = 0.557 V, and the transient
fallback left vcm itself at 0.49 V. The other 16 slow samples trimmed to
1.455 Hz to 1.732 Hz, the 20 at tt to 1.427 Hz to 1.788 Hz and the 20 at
fast to 1.492 Hz to 1.762 Hz. The last signed-off run (commit 37341f7) had
all 60 samples.

**Cause.** The same loss of the DC loop at the slow top codes as in "No
operating point at the top codes of the slow corner": at 0 C, ss, the
stacks at vg = 0.557 V conduct far below the junction's gmin of 1e-15 S,
and the point rests on currents under 1 fA. The 20 samples are new draws:
the kit draws mismatch instance by instance in netlist order, and gate_ref
now stands in the channel before trim_dac, preamp and amp2, so every later
device of sample N draws other numbers than before. With gate_ref moved to
the end of the channel's netlist in a scratch copy of sample 1's deck (the
other blocks then draw as they would without gate_ref), the point at
code 63 is found (vg 0.5565 V, inputs within 1.3 mV of vcm); with gate_ref
deleted it is found too, with the same draws. So the failure belongs to the
draw, not to gate_ref's numerics, and a quarter of the slow samples lies on
the wrong side of it; the former 20 draws happened to lie on the right one.

**Attempts** (each on a scratch copy of sample 1's trim deck, op at
code 63; nothing kept in the project):

1. Solver options: itl1 = 300 and 1000, gminsteps = 100, srcsteps = 100,
   both with itl1 = 500, rshunt = 1e16, and the KLU solver. No point found.
2. gate_ref's off state: every internal node of gate_ref that an off
   switch does not hold (the cascode and divider mid-nodes, the OTA's tail
   and mirror, the replica node) clamped to its rail at GDRIVE = 0. No
   point found, and the operating point at tt was no faster (4.8 s against
   4.1 s).
3. gmin of 1e-14 S instead of 1e-15 S: the point is found (inputs within
   0.4 mV of vcm, pre_out 1 mV), but gmin then stands across every junction
   at a conductance above the stacks' at the top codes, so the lowest low
   cut-off would be set by the simulator, not by the circuit. Not adopted.

**The held mode.** `signoff run signoff/lenbandtrim_held.toml` on the same
commit (log build/fullrun/lenbandtrim_held.log, not committed) met the same
stop in tt sample 9 ("code 63: OTA inputs at -320.9 mV and -325.1 mV from
VCM") and fast sample 11 (-69.8 mV). In the held mode code 63 lies further
above the trimmed code than in the specification's mode (about 28 codes
above code 35 to 37, against 12 to 33): vg reaches 0.68 V at tt and 0.88 V
at fast, 0.34 V above the replica's gate voltage at tt, where the stacks'
channel conducts orders below the junctions' gmin. The three attempts above
apply unchanged, since the failure is the same point. A larger V_off in
gate_ref would move the trimmed code up and code 63 closer to it (18 codes
above it instead of 28 lowers vg at code 63 by about 77 mV at tt); not
tried yet.

**Status.** Open, in signoff/pending with its best figure in each mode. A fix has to give the slow top
codes a DC path the solver can resolve without moving the window of the
other corners, for example a smaller span at slow; the trim procedure's
reference gain, taken at code 63 without an operating-point check, also
came from the failed point in these samples.
