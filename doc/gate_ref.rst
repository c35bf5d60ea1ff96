..
   ----------------------------------------------------------------------------
   gate_ref.rst    gate-drive reference of the held mode
   ----------------------------------------------------------------------------

=========================================
gate_ref, the held mode's gate drive
=========================================

gate_ref (cells/gate_ref.spice) drives the coarse gate voltage of the
pseudo-resistor stacks in the held mode (GDRIVE = 1), and is off in the
specification's mode (GDRIVE = 0). Its purpose is the architecture's,
section 9.1: the trimmed low cut-off holds over supply and temperature
(the design review, findings D1 and D2). Every figure below is from the
schematic, run before the block was drawn, and names the run that
made it. The block is now drawn (layout/gate_ref.tcl; doc/layout_gate_ref.rst),
and the channel's configurations simulate its extraction; the figures of
sections 3 and 4 stay those of the schematic, and the datasheet gives the
channel's figures with every leaf extracted.

1 The law
=========

A stack device (cells/pseudo_resistor.spice, pfet_01v8 W/L 0.42/10) at
Vds near 0 in weak inversion conducts ``g = I_F / UT`` with
``I_F = I_S exp((VSG - |VT|) / (n UT))``. gate_ref sets::

    VCOARSE = vcm - VSG_rep(I_rep) - V_off
    vg      = VCOARSE + code x step,   step = I_P x Rload / 12

- VSG_rep is the source-gate voltage of S = 48 stack devices in parallel,
  diode-connected, source and well on vcm, carrying I_rep in all.
- I_P is the PTAT current that gate_ref sinks from the DAC's reference
  diode (dac_ref), whose Rref the DAC switches off in the held mode; each
  of the DAC's unit cells copies I_P / 12 into the 138 kOhm load.
- V_off = I_off x R_off, with R_off of res_high_po 0.35 um like the load,
  and I_off a copy of the same PTAT current.

With D = code x step - V_off, a stack device at vg then carries (I_rep / S)
exp(-D / (n UT)). UT, the threshold and VDD cancel: D is UT times a ratio
of resistors and unit counts, and I_rep / S is PTAT like
the UT that turns I_F into g. What is left is the slope factor's change
between the replica's VSG and the stacks', the resistor's temperature
coefficient, and the error of each copy.

The trimmed code sits where D is about 0.1 V to 0.17 V (section 6), where
the architecture's feasibility run found the smallest change of n over
temperature. The replica then carries about 30 times the stack device's
current at 1.6 Hz (7.8 pA against 0.26 pA at tt). V_off of about 19 steps
keeps some 35 codes below the trimmed one for the 60 Hz reach.

2 The circuit
=============

All current sources are copies of one PTAT core by unit devices of one
geometry, so that no threshold difference of two geometries enters a ratio.
Unit devices: NMOS W/L 4/2, PMOS W/L 2/8.

=====================  ===========================================  ==========================================
Group                  Devices                                      Reason
=====================  ===========================================  ==========================================
Mode buffer            two inverters, nfet 0.42/1, pfet 0.84/1      GDRIVE is a digital pin; L = 1 um keeps
                                                                    the off-mode supply current to pA (with
                                                                    L = 0.15 um it was 18 nA at fast)
PTAT core              M1 4 NMOS units (diode), M2 32 units         beta multiplier, I_c = n UT ln 8 / R_P,
                       (K = 8), PMOS Pa 2 units (diode on pg),      0.34 uA at tt; K = 8 divides a mirror
                       Pb 2 units into M1                           error by ln 8 = 2.08; M1 and M2 in weak
                                                                    inversion
R_P                    2 x 88 um res_high_po 0.35 um                sets I_c; segments of the DAC load's width
Cascodes               M2c 8 NMOS units on M2, 8 on the dac_ref     pg and dac_ref follow VDD one to one;
                       sink, gates on vcas                          without the cascodes I_P rose 5.2 % from
                                                                    1.7 V to 1.9 V (failure note "Held low
                                                                    cut-off followed VDD through I_P")
Cascode bias           1 PMOS unit (I_c / 2) into two nfet 1.68/8   vcas 0.63 V to 0.70 V over the corners,
                       in series, diode-connected                   which leaves 0.1 V across M2 and 0.14 V
                                                                    across the sink at every corner
I_P sink               8 NMOS units on n1, cascoded                 I_P = 2 I_c = 0.67 uA at tt, near the
                                                                    0.70 uA of Rref, so the DAC step stays
                                                                    near 8 mV
I_off and R_off        1 PMOS unit (I_c / 2) into fbk,              V_off of 18.5 to 19.1 steps, PTAT; in the
                       8 x 99 um res_high_po 0.35 um to VCOARSE     buffer's feedback, so vcm is not loaded
I_rep                  8 PMOS units in series (I_c / 16) into an    I_rep = I_c / 896, 0.37 nA at tt, by
                       NMOS diode of 8 units 2/4 in parallel,       unit ratios only
                       copied by 7 such units in series
Replica                48 x pfet 0.42/10, diode-connected,          the stack device itself; 7.8 pA each at
                       source and well on vcm; 1.8 pF MIM on vrep   tt. The node has about 90 MOhm
Buffer                 OTA: tail 1 PMOS unit (I_c / 2), pair        PMOS input for inputs of 0.1 V to 0.5 V;
                       pfet 2/4 with its well on the tail, NMOS     fbk on the diode side, so VCOARSE up
                       mirror 2/4; sink nfet 4/1 from VCOARSE;      pulls the sink's gate up
                       Cc 1.8 pF MIM from the sink's gate to
                       VCOARSE
Start-up               enable pfet, 3 x pfet 0.42/10 with gates     at zero current n1 = 0, su rises, xsu_st
                       on vcm pulling su up, xsu_k (one core        pulls pg down and the core starts; once it
                       NMOS unit on n1) pulling it down, xsu_st     runs xsu_k holds su near VSS. The pull-up
                       nfet 0.42/1 from pg to VSS                   passes 0.5 nA to 10 nA over the corners
                                                                    (a scratch operating point, not kept)
Off switches           pg to VDD; n1, vcas, su, nd and the sink's   at GDRIVE = 0 every copy, the OTA and
                       gate to VSS                                  the sink are off
=====================  ===========================================  ==========================================

The DAC always returns its units' current into the VCOARSE node (about
3.5 uA at tt), so the buffer's output stage is an NMOS sink alone; the loop
runs from the sink's gate through VCOARSE and R_off to fbk, the OTA's
inverting input, and the Miller capacitor makes the OTA's gm over Cc its
unity-gain frequency. The DAC's 10 pF on vg behind 138 kOhm then acts as
a resistor at that frequency.

Placement: the NMOS units of M1, M2 and the I_P sink in one common-centroid
array with dummies, the PMOS units likewise, the replica devices beside the
stacks and in their orientation, R_P and R_off as segments of one width
(the architecture, section 9.2).

3 Block figures
===============

The block run benches/gate_ref_block.sp holds bias, vcm, trim_dac at
code 32 and gate_ref, wired as in the channel, with meters in gate_ref's
VDD, VCOARSE and dac_ref pins. It runs the held mode, then the
specification's mode in the same deck. The figures below come from
`signoff sim CONFIG gate_ref_block --corner CORNER --samples 0`, where
CONFIG is a copy of signoff/lenbandtrim_held.toml with the block's bench
added (section 7), schematic.

======================================  ==========  ==========  ==========
Figure                                  slow        tt          fast
======================================  ==========  ==========  ==========
I_P sunk from dac_ref (uA)              0.545       0.670       0.878
DAC step (mV)                           6.77        7.65        9.07
V_off (mV)                              130.3       144.5       167.2
V_off in DAC steps                      19.3        18.9        18.4
Replica node vrep (V)                   0.234       0.336       0.479
VCOARSE (V)                             0.105       0.193       0.313
Current sunk from VCOARSE (uA)          2.86        3.51        4.61
gate_ref's own supply current (uA)      1.072       1.294       1.665
Noise on vg, 1 Hz to 10 kHz (uV rms)    145         153         165
Dip of VCOARSE at a 0.3 uA step (mV)    4.77        4.38        3.83
Ringing past the final value (%)        0.08        0.10        0.10
Settling to 2 % of the dip (us)         6.5         5.0         3.9
Specification's mode:
into the VCOARSE node (nA)              8.2e-6      1.8e-4      4.1e-3
from dac_ref (nA)                       8.2e-5      1.1e-3      0.026
supply current (nA)                     4.5e-4      2.6e-3      0.049
======================================  ==========  ==========  ==========

The table was re-run with the cascode bias of one PMOS unit (failure note
"gate_ref's operating point fell back to true gmin stepping"), by
`signoff sim signoff/lenbandtrim_held.toml gate_ref_block --corner CORNER
--samples 0`; the former bias (I_c / 8 through 4 units in series) gave
0.965 uA, 1.160 uA and 1.487 uA of supply current and the same other
figures within 1.5 %. The supply current stays within the 2 uA budget at every corner, and
Rref's 0.7 uA is saved in the held mode. The step of the buffer's loop
comes back without ringing at all three corners.

Supply: a scratch sweep of the same block (vcm, trim_dac at code 32 and
gate_ref, not kept) moved I_P by 0.2 % and D at code 35 by 0.55 mV to
0.57 mV from 1.7 V to 1.9 V at each corner.

Noise: the noise on vg in the held mode is mostly the flicker noise of the
core's M1, of the I_P sink and of the OTA's NMOS mirror: a relative noise
of I_c moves vg by D times itself. The specification's mode gives 12.9 uV
on vg (the same deck with GDRIVE = 0, a scratch noise run, not kept). A
scratch noise run with NMOS units of W/L 8/4 and an OTA mirror of 2/16 gave
107 uV; that version was not carried into the channel runs, because the
channel's noise bench (section 6) finds no share of gate_ref in the input
noise.

4 Start-up
==========

The beta multiplier has a state with no current, which an operating point
can find, so the start-up is shown by a transient (benches/
gate_ref_startup.sp): vcm, trim_dac at code 32 and gate_ref, VDD ramped from
0 V to the corner's supply in 100 us, every node discharged (uic, no
operating point), GDRIVE tied to VDD through 1 kOhm. startup_iptat_ua is the
current sunk from dac_ref 1 ms after the ramp. Run by `signoff sim CONFIG
gate_ref_startup --corner CORNER --samples 0` (CONFIG as in section 3),
schematic:

===========================================  ==========  ==========  ==========
Figure                                       slow        tt          fast
===========================================  ==========  ==========  ==========
startup_iptat_ua, with the start-up          0.5449      0.6701      0.8784
The same with the start-up removed           9.2e-7      3.1e-6      4.9e-5
DC value (block run, section 3)              0.545       0.670       0.878
===========================================  ==========  ==========  ==========

Re-run with the one-unit cascode bias by `signoff sim
signoff/lenbandtrim_held.toml gate_ref_startup --corner CORNER --samples 0`.
The row takes 0.40 uA to 1.20 uA: the DC values of the three
corners sit at 1.38 times the lower end and 1.37 times below the upper.
The planted fault of that time, a patch to the schematic alone, removed the
start-up; applied by hand to a copy of the project and run as above, it
rested at zero current at every corner (second row). Since the block is
drawn, the fault is tests/faults/gate_ref_drawn_no_startup.patch, which
removes the start-up from the cell and its drawing alike (the held
configuration rebuilds build/layout/gate_ref.gds in the copy).

5 The modes
===========

GDRIVE = 1 (held): as above. The DAC's Rref switch is off; in the held
mode its NMOS switch passes 6 pA at fast (a scratch operating point, not
kept), against 0.88 uA of I_P.

GDRIVE = 0 (the specification's mode): the mode buffer pulls pg to VDD and
n1, vcas, su, nd and the sink's gate to VSS. The core, every copy, the OTA
and the sink are off, and the currents into VCOARSE and from dac_ref are
at most 0.026 nA at fast (70 C). VCOARSE is then an input, as in the
specification, and the DAC takes its reference from Rref.

6 In the channel
================

The held channel (signoff/lenbandtrim_held.toml, GDRIVE = 1) was run with
gate_ref's former cascode bias (I_c / 8 through 4 PMOS units in series);
only the trim at tt has been re-run with the one-unit bias (below). It was run, one bench at one corner, `--samples 0`, preamp extracted,
the other blocks schematic.

`signoff sim signoff/lenbandtrim_held.toml supply_hold --corner CORNER
--samples 0`: the code trimmed at the corner's supply, then fL at that code
from 1.7 V to 1.9 V (Hz):

======  ======  =======  =======  =======  =======  =======
Corner  Code    1.70 V   1.75 V   1.80 V   1.85 V   1.90 V
======  ======  =======  =======  =======  =======  =======
slow    35      1.565    1.560    1.550    1.544    1.551
tt      35      1.731    1.738    1.736    1.729    1.719
fast    37      1.682    1.680    1.677    1.674    1.671
======  ======  =======  =======  =======  =======  =======

The rows lowcut_supply_hold_1v7 and _1v9 (1.3 Hz to 2.0 Hz) are met at all
three corners, and fL moves by 1 % or less over the supply range. The
first cut moved it by 16 % a 100 mV at tt (failure note "Held low cut-off
followed VDD through I_P").

`signoff sim signoff/lenbandtrim_held.toml test_to_body --corner tt
--samples 0`: code 35, 1.736 Hz at 27 C and 1.618 Hz at 37 C; the row
lowcut_test_to_body (1.3 Hz to 2.0 Hz) is met.

`signoff sim signoff/lenbandtrim_held.toml trim --corner CORNER --samples 0`,
the production trim in the held mode (rows lowcut_trimmed 1.3 Hz to 2.0 Hz,
lowcut_tuning_low at most 1 Hz, lowcut_tuning_high at least 60 Hz):

==========================================  ==========  ==========  ==========
Figure                                      slow        tt          fast
==========================================  ==========  ==========  ==========
Trimmed code                                35          35          37
fL at the trimmed code (Hz)                 1.565       1.736       1.671
fL at code 32 (Hz)                          3.078       3.421       4.300
Lowest fL, code 63 (Hz)                     0.0115      0.0113      0.0117
Highest fL, code 0 (Hz)                     193.0       171.1       195.5
D at the trimmed code (mV, from section 3)  109         124         167
==========================================  ==========  ==========  ==========

With the one-unit cascode bias, `signoff sim signoff/lenbandtrim_held.toml
trim --corner tt --samples 0` trims to code 35 at 1.754 Hz (code 32
3.433 Hz, lowest 0.0117 Hz, highest 199.3 Hz, code 0 above the bench's
200 Hz window); every row is met. It took 823 s of wall time on a loaded
machine; of its 133 operating points (an `op` and the `ac`'s own for each
code, 65 codes), 97 completed by dynamic gmin stepping and 36, those of
codes 47 to 63 and the first of code 0, fell back to true gmin stepping.
Slow and fast were not re-run.

Every row is met. At fast, code 63 leaves pre_out 10.7 mV and OUT 21.4 mV
from vcm (the trim bench's operating-point check, which looks at the OTA
inputs only, passes): vg is 0.88 V there, 0.12 V above the specification's
mode at that code, because VCOARSE sits at 0.31 V. No row reads it.

`signoff sim signoff/lenbandtrim_held.toml temperature --corner tt
--samples 0`: trimmed at 37 C to code 35 (1.618 Hz), then that code from
0 C to 70 C (Hz):

=====  =====  =====  =====  =====  =====  =====  =====
0 C    10 C   20 C   30 C   40 C   50 C   60 C   70 C
=====  =====  =====  =====  =====  =====  =====  =====
2.227  2.005  1.822  1.697  1.590  1.555  1.627  1.869
=====  =====  =====  =====  =====  =====  =====  =====

The rows lowcut_temperature_low (at least 0.8 Hz) and _high (at most
3.2 Hz) are met with 1.555 Hz and 2.227 Hz; the specification's mode spans
0.5 Hz to 9.8 Hz at one code (the design review, finding D2). The rise
towards 70 C is the stacks' junction floor, which no gate drive removes;
the rise towards 0 C, 1.38 times the value at 37 C, is larger than the
1.19 times of the architecture's feasibility run at a similar D, which used
ideal PTAT sources. The difference has not been analysed; one candidate
is I_c's departure from n UT ln 8 / R_P, with M1 in moderate inversion.

`signoff sim signoff/lenbandtrim_held.toml noise --corner tt --samples 0`:
4.127 uV rms at the input, 1 Hz to 10 kHz (code 35, 1.733 Hz), against
4.13 uV in the specification's mode (the datasheet). The bench puts
gate_ref's devices in its group "other", at 0.0 %: vg drives the gates of
both stacks, the signal side's and the reference side's, so its noise
reaches the two OTA inputs alike.

`signoff sim signoff/lenbandtrim_held.toml settle --corner tt --samples 0`,
which powers the channel up from discharged nodes and so starts gate_ref
inside it: settle_powerup 0.361 s, settle_overload 33 us,
settle_overload_positive 4.3 ms (rows: at most 10 s), all met.

`signoff sim signoff/lenbandtrim_held.toml supply --corner tt --samples 0`:
the channel draws 44.5 uA at code 63 in the held mode (budget 50 uA).

`signoff sim signoff/lenbandtrim_held.toml channel_ac --corner tt
--samples 0`: gain 44.91 dB at 1 kHz, spike high cut-off 14.26 kHz, field
high cut-off 287.3 Hz, all three rows met.

7 Rows for the held configuration
=================================

The block and start-up decks are not yet listed in
signoff/lenbandtrim_held.toml. The text below, added to a copy of it, was
used for the runs of sections 3 and 4::

    [[bench]]
    name = "gate_ref_block"
    deck = "benches/gate_ref_block.sp"

    [[bench]]
    name = "gate_ref_startup"
    deck = "benches/gate_ref_startup.sp"

    [[spec]]
    name   = "gate_ref_startup"
    figure = "gate_ref_startup.startup_iptat_ua"
    min    = 0.40
    max    = 1.20
    unit   = "uA"
    about  = "PTAT current sunk from dac_ref 1 ms after a 100 us VDD ramp from discharged nodes"

    [[fault]]
    name  = "gate_ref_no_startup"
    patch = "tests/faults/gate_ref_drawn_no_startup.patch"
    build = "make -B build/layout/gate_ref.gds"
    fails = "spec:gate_ref_startup"

8 Not run
=========

- No mismatch samples: every figure is at --samples 0.
- When this note's figures were made, the held mode ran at tt only for
  test_to_body (tt by its row), temperature, noise, settle, supply and
  channel_ac, and trim and supply_hold at all three corners. The whole
  held configuration has run since (the datasheet's runs H2, schematic,
  and H3, every leaf extracted), which gives every bench at every corner.
- The temperature residual towards 0 C (section 6) is not analysed.
- The block figures of sections 3 and 4 (gate_ref_block) were not run again on the extraction; the start-up row was (signoff/gate_ref.toml, doc/layout_gate_ref.rst).
