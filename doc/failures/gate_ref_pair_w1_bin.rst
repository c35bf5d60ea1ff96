..
   ----------------------------------------------------------------------------
   gate_ref_pair_w1_bin.rst    gate_ref's drawn pair in the W 1 bin
   ----------------------------------------------------------------------------

gate_ref's drawn pair in the W 1 bin
====================================

**Seen.** With bias, vcm and gate_ref extracted in the channel's
configurations, `signoff sim signoff/lenbandtrim.toml trim --corner slow
--samples 2` stopped in the specification's mode: "code 0: OTA inputs at
-354.8 mV and -357.1 mV from VCM" at the nominal slow corner. ngspice's
dynamic and true gmin stepping and its source stepping all failed, and its
transient fallback left vcm at 0.41 V. With gate_ref's schematic in place
of its extraction (a scratch copy of the deck, the same ngspice settings as
signoff's, ngbehavior hsa) the point was found.

**Cause.** The first drawing gave the buffer's pair (xin_f, xin_r, W/L 2/4
each) as two units of W/L 1/4 a side, A B B A, which LVS merges into W 2.
The extraction then simulates four devices of W 1, another bin of the kit's
pfet_01v8 model. With those four devices set back to two of W 2 in a
scratch copy of the extracted netlist, the point was found.

**Fix.** The pair is two units of W/L 2/4 a side in the cell and in the
drawing (cells/gate_ref.spice, layout/gate_ref.tcl), A B B A between
dummies of the same size: W 4 a side. The pair works in weak inversion,
so its gm stays that of its current; the second unit halves the variance
of the offset that reaches VCOARSE. `signoff run signoff/gate_ref.toml`
ends SIGNOFF PASS with it (33 675 um2). The slow corner still lost some
points after this change, at other codes: the failure note "The channel's
operating point lost at slow with the leaves extracted".
