..
   ----------------------------------------------------------------------------
   amp2_block_bench_on_extraction.rst    the block run names schematic devices
   ----------------------------------------------------------------------------

The block run names schematic devices
=====================================

**Seen.** ``signoff sim signoff/amp2.toml amp2_block --corner tt`` on the
drawn amp2 stopped in ngspice: 'RHS "r1_sq + onoise_total_r.xamp.xr1_seg0
.x0.rbody^2 ..." invalid', and 48 more.

**Cause.** benches/amp2_block.sp splits the output noise by group through
the schematic's instance names (xr1_seg0 to xr2_seg9, xota.xpair_a,
xota.xmirror_a). The extraction holds 120 resistor bars and flat devices
under other names, so those vectors do not exist.

**Fix.** benches/amp2_response.sp is the same deck less the noise groups
(total output noise only); signoff/amp2.toml lists it as a figures-only
bench. amp2_block.sp is unchanged for the channel's configurations, where
amp2 is still simulated from its schematic.
