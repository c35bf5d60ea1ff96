..
   ----------------------------------------------------------------------------
   channel_op_lost_at_slow.rst    operating points lost at slow, leaves extracted
   ----------------------------------------------------------------------------

The channel's operating point lost at slow with the leaves extracted
=====================================================================

**Seen.** With bias, vcm and gate_ref extracted (and gate_ref's pair
mended, failure note "gate_ref's drawn pair in the W 1 bin"), `signoff sim
signoff/lenbandtrim.toml trim --corner slow --samples 20` (specification's
mode) stopped in 2 of the 20 mismatch samples: "code 47: OTA inputs at
-302.3 mV and -305.4 mV from VCM" (sample 8) and the like. ngspice's
dynamic gmin stepping, true gmin stepping and source stepping all failed at
those points, and its transient fallback (10 us) left vcm, behind 225 kOhm
and 51 pF, at about 0.4 V. The same codes solve in other samples, and the
failing code moves from sample to sample.

**Cause.** Not one block: in scratch copies of a failing deck, any one of
bias, vcm or gate_ref set back to its schematic let that point solve, and
the counts below show the same loss in every mix. The channel's DC
problem is ill-conditioned at 0 C, ss: the OTA inputs hang on stacks of
tens to hundreds of GOhm, and in the specification's mode gate_ref's nodes
hang on off devices, all held within a few orders of gmin (1e-15 S). Which
points ngspice's continuation reaches then depends on small changes of the
matrix, and the extractions make such changes.

Trims of the slow corner, 20 mismatch samples and the nominal corner each
(`signoff sim ... trim --corner slow --samples 20`, scratch configurations
under build/, not committed), with a rejected point solved again with other
factors of the dynamic gmin stepping, as in attempt 1 below:

=====================================  ==================  ========  ==========
Blocks extracted besides the preamp    factors tried       points    runs that
                                       after ngspice's     solved    failed
                                                           again
=====================================  ==================  ========  ==========
none                                   30, 3, 20, 2, 5,    10        0 of 21
                                       100
bias and vcm                           30, 3               15        1 of 21
gate_ref                               30, 3               25        4 of 21
bias, vcm and gate_ref                 30, 3, 20, 2, 5,    20        2 of 21
                                       100
=====================================  ==================  ========  ==========

**Attempts** (on scratch copies of the failing decks of samples 1 and 8):

1. Solver options for the same point: itl1 = 300 or 500, itl2 = 200 or
   500, gminsteps = 100, srcsteps = 20 or 100, noopiter: no point found.
   Other factors of the dynamic gmin stepping (gminfactor 2, 3, 20, 30,
   70, 300) found it in some decks and not in others.
2. A .nodeset of vcm, pre_out, OUT and both OTA inputs at VDD/2: no point
   found.
3. KLU as the linear solver: both failing points were found, but over the
   20 slow samples 5 runs failed (and .noise breaks with KLU): not kept.
4. A shunt of 1e-17 S from every node to ground (gshunt), 100 times below
   the 1e-15 S that gmin already puts across every junction: both failing
   points found. On the nominal slow deck it moved the low cut-off at
   code 30 by -0.36 % (1.573 Hz to 1.567 Hz).

**Fix.** Two parts.

1. The shunt of attempt 4 for every run of the channel: both channel
   configurations give ngspice gshunt = 1e-17 S beside gmin = 1e-15 S
   ([spice] options). It gives the nodes that hang on off devices a path to
   DC. With it, `signoff sim signoff/lenbandtrim.toml trim trim_dac_block
   --corner slow --samples 20` trimmed all 21 runs with 4 points solved
   again (below), against 38 with the retries alone, and the DAC block deck
   of the nominal slow corner, which had lost 61 of its 64 points without
   it (worst DNL 59 LSB), gave its schematic's figures (step 6.462 mV, DNL
   0.0104 LSB). Three of the 20 mismatch runs of that DAC deck still lost
   points; the DAC rows run at the nominal corners only.
2. A check and retries for every operating point that a code is measured
   on (lenbandtrim/trim.py, solved()), the reference gain's and each
   response's included: the OTA inputs within 50 mV of vcm and within 5 mV
   of each other, as before. A point that the check rejects is solved again
   with, in turn, gminfactor 30, 3, 20 and 2, then gshunt 1e-16 S; then the
   factor goes back to ngspice's own and the shunt to the configuration's,
   and the bench notes each point so solved ("code N: the operating point
   was solved again with option ...").

Before the shunt, the retries alone (then with gshunt 1e-17 S as their last
step) had trimmed the same 21 slow runs with 38 points solved again, 14 of
them by the shunt, at 27 min of CPU time for that bench against about
8 min before.

**Status.** Worked round, not removed. The shunt adds 1e-17 S at every
node; on the nominal slow deck a shunt of that size moved the low cut-off
at code 30 by -0.36 %. A warm start from the last solved point would remove
the cause, but ngspice starts every operating point afresh.
