..
   ----------------------------------------------------------------------------
   gate_ref_sink_supply.rst    held low cut-off followed VDD through I_P
   ----------------------------------------------------------------------------

Held low cut-off followed VDD through I_P
=========================================

**Seen.** With the first gate_ref, the held channel trimmed at tt to code 35
(1.79 Hz at 1.8 V) gave 2.10 Hz at 1.7 V and 1.52 Hz at 1.9 V
(`signoff sim signoff/lenbandtrim_held.toml supply_hold --corner tt
--samples 0`, schematic): the 1.7 V row missed, at 16 % a 100 mV, little
better than the specification's mode. The block run at 1.7 V and 1.9 V
(`signoff sim ... gate_ref_block --corner tt --samples 0 --at vdd=1.7`, and
1.9) gave I_P 0.675 uA and 0.711 uA (+5.2 %), but V_off only +1.9 %.

**Cause.** The sink of I_P (8 NMOS units of W/L 4/2) had its drain on
dac_ref, which follows VDD one to one below the DAC's reference diode, and
the core's M2 had its drain on pg, which does the same. The step grew with
I_P and V_off did not, so D at code 35 (code x step - V_off) rose by 11.8 mV
from 1.7 V to 1.9 V, which is exp(11.8 mV / (n UT)) = 1.4 in the low
cut-off.

**Fix.** Both are cascoded by core NMOS units on vcas, a bias from a PMOS
copy of I_c / 8 into two narrow NMOS diodes, which leaves 0.12 V to 0.2 V
across M2 and the sink at every corner. In a scratch supply sweep (vcm,
trim_dac at code 32 and gate_ref, tt) I_P then moves by 0.1 % from 1.7 V to
1.9 V and D at code 35 by 0.56 mV. The figures of the held channel are in
gate_ref.rst, section 6.
