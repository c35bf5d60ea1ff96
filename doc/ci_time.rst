..
   ----------------------------------------------------------------------------
   ci_time.rst    time of a code evaluation and of the CI run
   ----------------------------------------------------------------------------

=====================
Simulation and CI time
=====================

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

CI_TEXT
