..
   ----------------------------------------------------------------------------
   ngspice_let_redirection.rst    a comparison in a control line wrote a file
   ----------------------------------------------------------------------------

A comparison in a control line wrote a file
===========================================

**Seen.** In the held mode the trim DAC block run
(``signoff sim signoff/lenbandtrim_held.toml trim_dac_block --corner tt
--samples 0``, schematic, with an ideal stand-in of gate_ref) printed
vcoarse_out_ua = 3.3029, while an operating point of the same deck gave
3.670 uA through the return meter (vreturn), and a file named ``v(vdd)``
appeared in the run folder.

**Cause.** The deck chose its current meter by the mode with ``let
held_now = v(GDRIVE) > v(VDD) / 2``. In an ngspice control line ``>`` is
the output redirection, not a comparison: the line set held_now from the
part before it and wrote to a file named after the part behind it, so the
meter read 0.9 times the return current. The specification's mode hid it,
since both meters carry the same current there.

**Fix.** The deck compares with ``gt`` against a vector of half the supply
(benches/trim_dac_block.sp, with a comment). The held run now prints
3.6699 uA, and the specification's mode is unchanged: 3.6807 uA, a change
over the codes of 0.0212 nA. No other control line of the benches or of
lenbandtrim/ holds ``<`` or ``>``.
