..
   ----------------------------------------------------------------------------
   slow_top_code_operating_point.rst    no operating point at the slow top codes
   ----------------------------------------------------------------------------

No operating point at the top codes of the slow corner
======================================================

**Seen.** The trim bench at slow (schematic, `signoff sim
signoff/lenbandtrim.toml trim --corner slow --samples 0`) stops at code 60
with "OTA inputs at -372.9 mV and -374.9 mV from VCM". Codes 0 to 59 pass
the input-level check, and their .ac results give the slow curve (1.489 Hz
at code 15). In scratch decks of the same channel at slow, each operating
point solved afresh, vg set by VCOARSE at code 0:

=============  ===================================================
vg (V)         operating point
=============  ===================================================
0.70 to 0.76   found, OTA inputs within 0.1 mV of vcm
0.77 to 0.79   not found: gmin and source stepping fail, the
               transient fallback leaves vcm at 0.43 V
0.80           found, pre_out 19 mV above vcm
0.82 to 0.90   not found
=============  ===================================================

With mismatch (`signoff sim signoff/lenbandtrim.toml trim --corner slow
--samples 20`), 14 of the 20 samples stop at code 63: 8 find no operating
point, and 6 get a low cut-off above 1.6 Hz from its .ac. In the 6 that
finish, pre_out lies 20 mV to 194 mV above vcm at code 63. Without
mismatch, where the point is found above about 0.74 V, pre_out lies a few
mV to 30 mV from vcm and moves with the solver's options, while the OTA
inputs stay at vcm. With the first cut's DAC (10.5 mV a step at slow,
VCOARSE 0.220 V) the same bench stops at code 52, vg 0.766 V (a copy of the
project before this change).

**Cause.** With the far-end device in its own well on vcm, the junction of
the OTA input node runs to vcm, and ngspice puts gmin (1e-15 S) across it.
The only DC path from pre_out to the OTA input is the channel of the stack.
At slow with VSG below about 90 mV that channel conducts orders less than
the junction (the pseudo_resistor block run loses the current difference in
the solution's resolution above vg of about 0.62 V, past 1.5 POhm), so the
input sits at vcm nearly whatever pre_out does, and the OTA offset reaches
pre_out with a DC gain of 1 + R*Gj of about 100 (194 mV of pre_out against
1.8 mV between the OTA inputs in one sample). The point then rests on
currents well under 1 fA, and ngspice's gmin and source stepping lose it.
itl1 of 2000, gmin of 1e-16 S, pivtol of 1e-21, rshunt of 1e18 Ohm or
1e20 Ohm, the KLU solver and nodesets on the OTA nodes were each tried in
the scratch decks (not kept); none found the point at every vg tried from
0.76 V to 0.90 V.

The DAC cannot stay clear of it. The 60 Hz reach at slow needs vg at or
below 0.224 V at code 0, and the 1 Hz reach at fast needs vg at or above
0.679 V at code 63 (trim curves of the channel). The res_high_po load makes
the slow step 1.18 times the fast one, so code 63 at slow then lies at
0.224 V + 1.18 x 0.455 V = 0.762 V or higher, on the boundary itself.

**Fix.** The DAC's unit current now comes from its own reference,
(VDD - VSG)/Rref with Rref of res_high_po like the load, instead of from
IBIAS. The resistor corner cancels in the step, and VDD - VSG makes the step
grow from slow (6.5 mV) to fast (9.8 mV), so VCOARSE at 0.150 V serves both
tuning reaches with 80 mV to spare and the slow corner's code 63 lies at
0.557 V. The trim bench at slow then finds the operating point at every code
(code 63: OTA inputs 0.01 mV and pre_out -0.05 mV from vcm), and all 20
mismatch samples at slow trim (1.453 Hz to 1.769 Hz). doc/trim_dac.rst
holds the figures.
