..
   ----------------------------------------------------------------------------
   gate_ref_op_convergence.rst    gate_ref's operating point fell back to true gmin stepping
   ----------------------------------------------------------------------------

gate_ref's operating point fell back to true gmin stepping
==========================================================

**Seen.** In the held mode (GDRIVE = 1) every operating point of the
channel failed direct Newton and dynamic gmin stepping, and ngspice fell
back to true gmin stepping: 9.3 s to 13 s an `op` of the held trim deck at
tt, code 0 (schematic, preamp extracted, a scratch copy of the trim bench's
deck ending in `op`, `ngspice -b`), against about 4 s in the
specification's mode. Every trim evaluation runs an `op` and an `ac`, so
the held trim at 60 mismatch draws a configuration took well over an hour.
The block alone (vcm, trim_dac at code 0 and gate_ref, a scratch deck) did
the same.

**Cause.** Found on scratch copies of the block deck, each part of gate_ref
replaced in turn by an ideal source at its operating value (tt, code 0):
with the PTAT core or the cascode bias (vcas) ideal, dynamic gmin stepping
completed; with the replica and its 0.37 nA divider, the start-up or the
buffer ideal, it still failed. vcas and the core close a loop: the core's
current, copied as I_c / 8 through a chain of 4 PMOS units in series, sets
vcas, and vcas through the cascode M2c sets whether M2 conducts. Run with a
shunt conductance on every node (`.option gshunt`, scratch), the operating
point at 1e-9 S and above is the collapsed state: vcas 0.8 uV, M2c off,
m2x at 1 uV, su near zero. The shunt on pg keeps Pa and Pb on, so n1 sits
at 0.34 V and the start-up, which watches n1, stays off. At 1e-10 S and
below only the running state is left, so the gmin ladder has to jump
between the two, which dynamic gmin stepping cannot follow. In the circuit
itself there is one state: with vcas forced and its bias chain cut (a
scratch loop run), the chain's output stays above the forced value for
every vcas from 0.1 V to 0.66 V, and crosses it only at 0.664 V.
A start-up that watches vcas instead of n1 (scratch) gave the same
failure.

**Fix.** The cascode bias takes one PMOS unit (I_c / 2) with no series
chain, into two NMOS diodes of W/L 1.68/8, four times the former 0.42/8, so
the current density and vcas stay the same; its node is four times
stiffer, and the chain's three internal nodes are gone. Cost: about
0.13 uA more supply current in the held mode. A chain of 2 units (I_c / 4)
into 0.84/8 still failed (scratch). Scratch op, back to back under the same
load, tt, `ngspice -b` of the copied trim deck:

==========================================  ===========  ===========
Deck                                        before       after
==========================================  ===========  ===========
block, code 0                               7.5 s, true  1.1 s, dyn.
held channel, code 0                        9.3 s, true  3.1 s, dyn.
held channel, code 35                       9.3 s, true  4.8 s, dyn.
held channel, code 63                       9.8 s, true  3.7 s, true
block, code 63                              2.7 s, true  0.7 s, dyn.
specification's mode channel, code 0        5.1 s, dyn.  2.7 s, dyn.
specification's mode, no gate_ref, code 0   1.5 s, dyn.  (same)
specification's mode channel, code 63       3.1 s, true  (not run)
==========================================  ===========  ===========

("true": fell back to true gmin stepping; "dyn.": dynamic gmin stepping
completed. Times are ngspice's analysis time on a loaded machine, and vary
by a factor near 2 from run to run.) VCOARSE at code 0 moves from
192.18 mV to 192.56 mV. At code 63 the held channel still falls back; the
specification's mode (gate_ref off) falls back at that code too, and
gate_ref's block at code 63 now completes by dynamic gmin stepping, so the
fall-back there comes from the rest of the channel at its top code (compare
the failure note "No operating point at the top codes of the slow
corner"); it was not analysed further.
No solver option was changed; gmin stays 1e-15 S.

After the fix, `signoff sim signoff/lenbandtrim_held.toml trim --corner tt
--samples 0` (schematic, preamp extracted) trims to code 35 at 1.754 Hz
(1.736 Hz before) in 823 s of wall time on a loaded machine; 97 of its 133
operating points complete by dynamic gmin stepping, and those of codes 47
to 63 (and the first of code 0) still fall back to true gmin stepping. The
trim bench's wall time before the fix was not measured. gate_ref_block and
gate_ref_startup at slow, tt and fast were re-run ("gate_ref, the held
mode's gate drive", sections 3 and 4); the start-up row is met at all
three.

**Whole runs after the fix.** `signoff run signoff/lenbandtrim_held.toml`
on commit 8714ec2 (run H2 of the datasheet, with the trim's search of the
failure note "No operating point at code 63 in four mismatch samples at
slow") took 591 s on this machine against 104 min on commit 41d2ed8: every
trim finished, no run reached signoff's 30-minute limit, and every row was
met.
