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
operating points) took 100.9 s of wall time on one thread
(`signoff sim signoff/lenbandtrim.toml trim --corner tt --samples 0`, this
machine, 8 cores, other runs idle), so one evaluation takes about 1.5 s. The
operating-point check accounts for about half of it. A bisected trim
measures about ten codes.

2 CI run
========

.ci/run was run in a fresh clone with an empty HOME, on this machine
(8 cores), as the last check of this version. It took 4 min 36 s of wall
time and 31 min 12 s of CPU time in all: setup, 102 Python tests in about
6 s, and `signoff run signoff/lenbandtrim.toml`, whose spec check took 251 s
(every row at three corners, 20 mismatch samples at each corner for the
trimmed low cut-off, and the DAC block run for the project's own row) and
whose fault check took 15 s. The run ended SIGNOFF OPEN, with exit 0, well
inside the 30 minutes that CI aims at. On a machine with two cores the CPU
time alone would take about 16 minutes.
