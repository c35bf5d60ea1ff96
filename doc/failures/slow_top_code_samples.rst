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

**What closed it.** `signoff run signoff/lenbandtrim.toml` on commit
2e7fc17, which holds gate_ref's redrawn cascode bias (commit 77acf1a, failure
note "gate_ref's operating point fell back to true gmin stepping"), gave a
value in all 60 mismatch runs, code 63 included, with the same seeds: the
gate_ref change, which moved no device of the other blocks, let the solver
reach the top code's point in those draws. The CI run of that commit said
the same ("nothing fails under the pending row"). The held mode was not run
on that commit.

4. The trim's search (kept; lenbandtrim/trim.py), made for the run time
   rather than for this failure. The halving starts from codes 16 and 47,
   which give the curve's direction, and reaches the end codes only where
   1.6 Hz lies near them; the reference gain is taken at code 47 instead of
   code 63 (its low cut-off lies at least a decade below 1.6 Hz at every
   corner's trimmed code, so the gain at 1 kHz differs from the mid-band
   gain by less than 0.001 dB); and each code's OTA inputs are checked on
   the operating point of its own .ac sweep, kept by ngspice's keepopinfo,
   so a code costs one operating point instead of two and the reference
   gain gets the same check. A mismatch sample now reaches code 63 only if
   1.6 Hz lies near the top of its range. With it, both configurations on
   commit 8714ec2 (runs S4 and H2 of the datasheet) gave a value in all 60
   mismatch runs of each mode, 1.428 Hz to 1.792 Hz; the trim bench took
   1708 s (specification's mode) and 2514 s (held mode) of summed run time,
   against 3426 s for the specification's mode on commit 2e7fc17.

**Status.** Closed: the rows left signoff/pending. The root stays: at 0 C,
ss, the stacks at the top codes conduct below the junctions' gmin, so the
top code's operating point rests on sub-fA currents and may be lost again
in other draws; a smaller span at slow would remove that, not tried. The
nominal trim of each corner still measures all 64 codes.
