..
   ----------------------------------------------------------------------------
   ci_time.rst    time of a code evaluation and of the CI run
   ----------------------------------------------------------------------------

======================
Simulation and CI time
======================

1 Code evaluation
=================

A code evaluation of the trim search sets the six TRIM sources with alter in
the one ngspice process of its sample, checks the operating point of the
preamp OTA inputs, and runs .ac from 5 mHz to 400 Hz at 10 points a decade.
The nominal trim at tt (64 codes, the reference gain and two offset
operating points) took 100.9 s of wall time on one thread in the first cut
(`signoff sim signoff/lenbandtrim.toml trim --corner tt --samples 0`, this
machine, 8 cores, other runs idle), so one evaluation took about 1.5 s, half
of it the operating-point check. With the extracted preamp the three nominal
trims ran side by side in about 2 min. A bisected trim measures about ten
codes. The settle bench adds two transients of about 3 s of simulated time
and a power-up, about 80 s a corner.

2 CI run
========

.ci/run was run in a fresh clone with an empty HOME and a copy of shared/
beside it, on this machine (8 cores), as the last check of this version
(`env -i HOME=$(mktemp -d) PATH=$PATH CI=true bash .ci/run`, commit
66c4d75). It took 8 min 33 s of wall time: setup and the model's compile
by OpenVAF, 359 Python tests in 18 s, the layout, `signoff run
signoff/lenbandtrim.toml` (spec check 408 s: every row at three corners
with the preamp extracted, 20 mismatch samples at each corner for the
trimmed low cut-off, the DAC block run, the settle bench and the model
bench; fault check 27 s for the two planted circuit faults), and `signoff
run signoff/preamp.toml` (drc 25 s, lvs 7 s, pex 6 s, the noise row at
three corners 46 s, the layout fault 6 s). Both runs ended SIGNOFF PASS,
with exit 0, inside the 30 minutes that CI aims at. The CPU time was not
measured in this run; the one before the model bench took 52 min of CPU
time, and the model bench adds about 45 s of one thread a corner (its
transistor trim and three block runs), so a machine with two cores would
take about 27 minutes, close to that aim.

3 Both modes: sign-off runs on commit 41d2ed8 (not a CI run)
=============================================================

With gate_ref in the channel and a second configuration for the held mode,
the two channel runs were made one after the other in /work/main, not in a
clean clone and not through .ci/run (`signoff run
signoff/lenbandtrim.toml`, then `signoff run signoff/lenbandtrim_held.toml`,
the times from the shell; single benches of other work ran beside them part of
the time, one ngspice process at a time).

- The specification's mode took 2387 s (40 min): its 60 mismatch trims
  alone about 22 min, against 408 s for the whole spec check before. An
  operating point of the channel took about 4 s with gate_ref in the
  netlist against 2 s without it (scratch decks of the tt trim, ngspice's
  analysis time, loaded machine), and every code of a trim solves two.
- The held mode took 6213 s (104 min). Each of its operating points failed
  dynamic gmin stepping and fell back to true gmin stepping, 9 s to 13 s an
  operating point, and a trim at fast took 20 min to 30 min; the nominal trim at slow and
  eight fast samples passed signoff's 30-minute limit and gave no value.

So CI, which runs both and the preamp's configuration, would now take
about 2 h 30 min on this machine, beyond the 30 minutes it aims at. .ci/run was not run on this
version. The cause of the held mode's fallback was found after these runs
(failure note "gate_ref's operating point fell back to true gmin
stepping"): a loop of the core and its cascode bias with a collapsed
state; with the bias redrawn (commit 77acf1a) the held trim's operating
points mostly complete by dynamic gmin stepping, 3 s to 5 s each in scratch
decks, but codes 47 to 63 still fall back. Section 4 gives the runs after
it.


4 Both modes, the new trim search, every leaf extracted
=======================================================

Two changes cut the channel runs (commit 8714ec2): the trim reads each
code's operating point from its own .ac (ngspice's keepopinfo), so a code
costs one operating point instead of two, and its bisection starts from
codes 16 and 47 and reaches the end codes only where 1.6 Hz lies near them
(doc/datasheet.rst, section 6). Runs in /work/main's worktree, not in a
clean clone, times from the shell:

===========================================  ==========  =======================
Run                                          Wall time   Summed run time of the
                                                         trim bench
===========================================  ==========  =======================
specification's mode, commit 2e7fc17         11 min 3 s  3426 s
specification's mode, commit 8714ec2 (S4)    6 min 41 s  1708 s
held mode, commit 8714ec2 (H2)               9 min 51 s  2514 s
===========================================  ==========  =======================

With every leaf extracted (commit abe28f6, runs S5 and H3, side by side
with each other and with other jobs) the two channel runs took 35 min and
38 min: each operating point of the extracted channel takes longer, and
points of the slow corner that fail their check are solved again
(failure note "The channel's operating point lost at slow with the leaves
extracted"). The blocks' own configurations take about 5 min together
(runs B1 to B6 of the datasheet, two cores each).

5 CI run of commit a57245c
==========================

.ci/run was run in a fresh clone of commit a57245c with an empty HOME and a
copy of shared/ beside it, on this machine (8 cores): `env -i
HOME=$(mktemp -d) PATH=$PATH CI=true bash .ci/run`. For its first 8
minutes `python3 tools/crossings.py --jobs 4` ran beside it (section 5 of
doc/crossings.rst); nothing else ran.

It exited 0 after 2394 s (39 min 54 s): set-up and the model's compile,
490 Python tests in 52 s, the layouts of all six blocks, then `signoff run`
on every configuration, each ending SIGNOFF PASS: amp2, bias and gate_ref
(under a minute each), the specification's mode (spec check 946 s, its two
planted faults 61 s), the held mode (spec check 1005 s, its three planted
faults 123 s), preamp (about 1.5 min), trim_dac (about 1.5 min) and vcm.
signoff/pending was empty.

That is beyond the 30 minutes that CI aims at: the two channel runs with
every leaf extracted take about 35 of the 40 minutes. Within 30 minutes
would need about a quarter less simulation, for example fewer operating
points that fail and are solved again at slow, or the channel's ops
started from a nearby solved point, which ngspice does not offer; not done.
The CPU time was not measured; a machine with two cores would take well
over an hour.

6 CI run of commit c315a84
==========================

.ci/run was run in a fresh clone of commit c315a84 (the documents' two
corrections, the copy of the digitiser's locked limits and its rows in
signoff/pending) with an empty HOME and a copy of shared/ beside it, on
this machine (8 cores), nothing else running: `time env -i HOME=$(mktemp
-d) PATH=$PATH CI=true bash .ci/run`.

It exited 0 after 45 min 9 s of wall time, with 275.7 min of user and
4.1 min of system time, 280 CPU-minutes: 490 Python tests in 30 s, the
layouts of all six blocks, then `signoff run` on every configuration, each
ending SIGNOFF PASS: amp2, bias, gate_ref, the specification's mode (spec
check 999 s, its two planted faults 55 s), the held mode (spec check
1301 s, its three planted faults 136 s), preamp, trim_dac and vcm.
signoff/pending held only the digitiser's rows, which no configuration
runs yet.

The channel's circuits are those of section 5's run; the held mode's spec
check took 296 s longer than there. Both figures are beyond the budget of
120 CPU-minutes and 20 minutes on 8 cores (the architecture, section 9.4):
nothing of that section is built yet. On a machine with two cores the
280 CPU-minutes alone take at least 140 minutes, beyond the two hours that
CI allows.
