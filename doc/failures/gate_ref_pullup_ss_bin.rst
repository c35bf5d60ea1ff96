..
   ----------------------------------------------------------------------------
   gate_ref_pullup_ss_bin.rst    gate_ref start-up pull-up in a bad ss bin
   ----------------------------------------------------------------------------

gate_ref start-up pull-up in a bad ss bin
=========================================

**Seen.** The first gate_ref drew its start-up pull-up as two pfet_01v8 of
W/L 0.42/20 in series, gates on vcm. The block run passed at slow through
`signoff sim`, but a scratch supply sweep of vcm, trim_dac and gate_ref at
slow, run by ngspice without the configuration's .spiceinit, stopped with
"Pclm = -0.00102272 is not positive" on that device.

**Cause.** The same ss bin as in trim_dac_ss_bin.rst: pfet_01v8 at
W = 0.42 um, L = 20 um has a negative pclm. The configuration's .spiceinit
skips the model check (ng_nomodcheck), so the sign-off runs went on with it.

**Fix.** Three W/L 0.42/10 devices in series. A scratch operating point of
one device of each geometry of gate_ref, with the model check on, passes at
tt, slow and fast.
