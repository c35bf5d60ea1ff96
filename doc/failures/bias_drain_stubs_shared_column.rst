..
   ----------------------------------------------------------------------------
   bias_drain_stubs_shared_column.rst    the bias block's sinks shorted
   ----------------------------------------------------------------------------

The bias block's two sinks shorted between the rows
====================================================

**Seen.** The first extraction of the drawn bias block (``signoff extract
signoff/bias.toml bias``) failed: "the ports ib_pre and ib_amp2 are
shorted".

**Cause.** The mirror array has two rows, T (D P R A D) and B (D A R P D),
and every unit had its drain at the right contact. Row T's drains go down
and row B's go up to the tracks between the rows, in metal 2. Where row T
holds a sink of one amplifier, row B holds the other's, and with the drain
on the same side both stubs ran in the same column and met.

**Fix.** Row B is mirrored: its units have the drain at the left contact,
so no column carries stubs from both rows. The planted fault
tests/faults/bias_rows_unmirrored.patch puts the error back, and LVS
catches it.
