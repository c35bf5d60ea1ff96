..
   ----------------------------------------------------------------------------
   ngspice_prompt_case.rst    zero noise and missing vectors in pipe mode
   ----------------------------------------------------------------------------

Zero noise and missing vectors in pipe mode
===========================================

**Seen.** In the command benches, which steer one ngspice process through
its prompt, `noise v(OUT) vin ...` gave an output noise of exactly zero, or
stopped ngspice with "incomplete CKTunsetup()" when an operating point came
before it, and `save OUT el_in` left `v(OUT)` undefined for wrdata. The
same names worked in .ac and in print.

**Cause.** ngspice folds the names in a deck to lower case, but takes what
is typed at its prompt as it stands. .noise and save then name a node that
does not exist.

**Fix.** Every command that lenbandtrim/spice.py and bench.py send names
nodes in lower case, and the Simulator class says so. The noise bench at tt
now reads 3.72 uV rms, and channel_tran reads 45.48 dB.
