=====================================
lenbandtrim design review of the plan
=====================================

1 Findings
==========

The plan's design review read it against the specification before design
work (its findings R1 to R8, L1 to L3), and a second reading of the plan
added case S1. The table below gives each failing
case, its severity, the fix now in the design and the test or run that shows
it. The last column says whether that test or run exists and was run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Clfp switched on the virtual-ground plate only, with its hold switch
       on VCM, hangs 28 pF from OUT to VCM in the spike setting: phase
       margin 10 to 30 degrees and positive feedback through VCM.
     - serious
     - Clfp switched on both plates by transmission gates, both plates held
       at VCM while open (cells/amp2.spice).
     - amp2_loop in both settings with the real vcm block (exists, run at
       every corner by CI); channel_ac prints the spike-setting peaking as a
       note (exists). The planted fault clfp_single_plate does not lower the
       phase margin (82.7 degrees at tt in amp2_loop with the patch, because
       the second stage drives the extra load well); it shows instead as
       7 dB of peaking and a spike high cut-off of 43.6 kHz (amp2_block), so
       its fault entry fails highcut_spike (exists, caught by CI).
   * - R2
     - Cs sized without R2's own capacitance to the substrate gives a spike
       high cut-off of 23 kHz to 38 kHz with peaking.
     - serious
     - R1 and R2 of ten segments each, no capacitance estimated on top; Cs
       sized with the line in place. The kit's card gives 0.035 fF/um to the
       substrate, not 0.138 fF/um, so the line acts as about -0.12 pF and Cs
       is 0.67 pF, not 1.0 pF.
     - channel_ac highcut_spike_hz at three corners (exists); the segment
       count run (10 against 20) in doc/amp2.rst.
   * - R3
     - Over 63 codes the low cut-off spans more than six decades, so a fixed
       .ac window leaves stale or missing entries and every trim fails.
     - serious
     - Codes outside 0.01 Hz to 200 Hz are explicit bounds, accepted only at
       the ends of a monotonic curve and never picked; a curve with a
       missing, stale, repeated or non-positive entry, a bound inside it, or
       no bracket is an error; the reference gain does not move with the
       code.
     - tests/test_curve.py and tests/test_measure.py (exist, run by CI); the
       trim bench at slow and fast (exists).
   * - R4
     - Gain and high cut-off taken at code 32 put the fast corner's low
       cut-off inside the field-potential band.
     - serious
     - channel_ac and channel_tran trim first and measure at the trimmed
       code; the field-potential high cut-off is referenced to the 20 Hz
       gain.
     - channel_ac at fast (exists); the band-pass high cut-off tests in
       tests/test_measure.py (exist).
   * - R5
     - Tuning span and trim window budgeted at typical only leave a window
       of a few mV for the one VCOARSE.
     - serious
     - Step 8.0 mV at typical from a resistor-referenced unit current (6.5 mV
       slow, 9.8 mV fast, 615 mV of span at fast; finding S2), unit cells of
       60 um2, VCOARSE (0.150 V) placed from pseudo_resistor block runs at
       slow and fast and checked with the trim bench. The 1 Hz reach at fast
       is met since the far-end well of C1 (0.117 Hz at code 63).
     - trim lowcut_lowest_hz and lowcut_highest_hz at every corner (exist);
       lowcut_trimmed_mismatch (exists); trim_dac_block step and DNL, with
       mismatch, recorded in doc/trim_dac.rst.
   * - R6
     - R1 loads the preamp: a plain current-mirror OTA gives a loop gain of
       1 to 2 at fast and a gain of 40 dB to 42.5 dB.
     - serious
     - Cascoded output branches; the model is to carry the finite-gain and
       internal-node terms.
     - channel_ac gain_1k_db at fast (exists); preamp_loop prints the
       loaded gain as a note (exists); the model bench's error_pct, row
       model_agreement: 1.52 % / 2.91 % / 2.63 % at slow / tt / fast
       (``signoff sim signoff/lenbandtrim.toml model --corner
       tt,slow,fast``, preamp extracted, doc/model.rst). The model carries
       (Cin + Cpar)/(1 + A), 7.4 fF to 7.9 fF of Ceff's 204 fF to 261 fF, and
       Cint, -4.6 fF to +0.5 fF.
   * - R7
     - The n-well leakage of the pseudo-resistor wells at 70 C is in no
       netlist.
     - serious
     - The kit's n-well diode at each pseudo-resistor well, each well tied
       to a low-impedance net (the main well to the driven end, the far-end
       well to vcm) so that its leakage does not flow through the stack. The
       diodes sit in cells/channel.spice with the drawn well areas (C6).
     - trim at fast with and without the diodes, recorded in doc/preamp.rst;
       the trim bench checks the OTA input levels at every code and prints
       them at codes 0, 32, 63 and the trimmed code (exists, run by CI).
   * - R8
     - About 4,450 code evaluations with a re-parse each take one to two
       hours.
     - serious
     - Codes stepped by alter in one ngspice process in pipe mode,
       bisection in mismatch samples and in the benches other than trim.
     - CI wall time and the time of one code evaluation, recorded in
       doc/ci_time.rst (exists).
   * - L1
     - Flicker budget low for a 200 um2 lvt pair.
     - lesser
     - Input pair of 400 um2 or more per side, long NMOS mirror.
     - The noise and preamp_noise benches print the noise power by device
       group as notes at every corner (exist, run by CI; doc/preamp.rst
       section 6 quotes them).
   * - L2
     - Poly resistors may be silent in .noise.
     - lesser
     - Checked on the kit's card.
     - amp2_block's .noise prints the R1 and R2 contributions (exists);
       every segment contributes thermal noise. The pseudo-resistors are
       nearly silent in the kit's model at zero drain voltage, recorded in
       doc/preamp.rst.
   * - L3
     - The input nodes recover from overload at about 12 mV/s.
     - lesser
     - A settling procedure from the pins (code 0 for 2 s, then the trimmed
       code), stated in the README (finding C4).
     - The settle bench: power-up from a VDD ramp with discharged nodes and
       steps of -100 mV and +100 mV on IN, at every corner (exists, run by
       CI as the project's own rows settle_*).
   * - S1
     - VCOARSE sank a code-dependent DAC current, so that in a 64-channel
       recorder with one coarse source of 100 Ohm, trimming the other
       channels from code 0 to 30 raises VCOARSE by 15 mV and moves a
       trimmed channel to 1.05 Hz.
     - serious
     - The steered-off current returns to VCOARSE through a dump resistor
       equal to the load, so the current out of each channel's VCOARSE pin
       is the same at every code (5.2 uA at typical). VCOARSE is to be set at
       the pin with every channel biased.
     - trim_dac_block prints the current out of VCOARSE and its change over
       the 64 codes; the project's own row vcoarse_current_change holds that
       change to 10 nA at every corner (exists, run by CI; 0.04 nA to
       0.12 nA).

2 Review of the first cut
=========================

The landed first cut was read again as a design review, with four of its
cases simulated in short block decks. The table below gives each finding,
its fix and the test or run that shows it, and says whether that test or
run exists and was run. S2 came up while C1 was repaired; it changed the
trim DAC's reference, so it is listed here with the same columns. C8 is no
circuit finding but a set-up fault of the project, listed for completeness.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - C1
     - The contacted diffusion at the far end of each stack, in the well on
       the driven end, lies across all five devices and caps the stack at
       613 GOhm at fast, so the 1 Hz reach at fast reads 1.55 Hz.
     - serious
     - The far-end device in an n-well of its own on vcm, both diffusions
       contacted (cells/pseudo_resistor.spice, drawn so in
       layout/preamp.tcl). DAC step and VCOARSE placed again (S2).
     - pseudo_resistor gives 1 Hz at fast at vg = 0.676 V, no cap (exists,
       run); trim lowcut_lowest_hz at fast 0.117 Hz, met (exists, run by
       CI); the offset rows and the input-level check at every code, with
       the levels printed at codes 0, 32, 63 and the trimmed code (exist,
       run by CI; doc/trim_dac.rst section 3).
   * - C2
     - The fast corner trims on the junction floor, with about 0.4 K to
       spare before no code brackets 1.6 Hz.
     - serious
     - C1; the fast corner now trims at code 51 on the channel's own
       resistance.
     - The trim bench prints the local step ratio at the trimmed code at
       every corner (exists, run by CI: 1.236, 1.268 and 1.215 at slow, tt
       and fast); the fast corner at 75 C outside CI, in doc/crossings.rst
       (run by make crossings).
   * - C3
     - The pseudo-resistors are nearly silent in .noise (the kit's
       tnoimod = 1 and ngspice's 1 nS floor), so the noise figure leaves
       out about 1.6 uV.
     - serious
     - Every noise bench adds each stack's 4kT Re(Y), Y from a replica stack
       at the trimmed operating point, as a noisy resistor with a noiseless
       negative twin (lenbandtrim/noise.py); the split by device group is
       printed.
     - noise (channel, extracted preamp) and preamp_noise (extracted core)
       at every corner, with the split as notes (exist, run by CI): 4.13 uV
       at tt, of which the stacks' term is 1.72 uV; tests/test_noise.py.
   * - C4
     - After power-up or a negative overload an input node returns at
       about 2.5 mV/s: minutes.
     - serious
     - Settling procedure from the pins: code 0 for 2 s, then the trimmed
       code (lenbandtrim/settle.py, README section 4).
     - settle bench: VDD ramp with discharged nodes, then -100 mV and
       +100 mV steps on IN, at every corner; the project's own rows
       settle_powerup, settle_overload and settle_overload_positive (at
       most 10 s) (exist, run by CI: 0.58 s, 1.32 s and 0.05 s for power-up
       at tt, slow and fast).
   * - C5
     - A complete curve that does not bracket 1.6 Hz stops the trim.
     - serious
     - On a complete, valid curve with no bracket the trim takes the
       measured code nearest 1.6 Hz on a log scale and reports that the
       target lies outside the curve; a bisected trim whose end codes do
       not bracket measures every code first.
     - tests/test_curve.py, five complete curves without a bracket
       (tests/cases/curve_complete_*.txt) and an incomplete one that stays
       an error (exist, run by CI).
   * - C6
     - The n-well diodes in the preamp schematic fail any LVS.
     - lesser
     - The diodes sit in cells/channel.spice on pre_out and vcm, with the
       drawn well areas (65.63 um2 and 10.77 um2).
     - The drawn preamp's LVS match (exists, run by CI in signoff/preamp.toml);
       trim at fast with the diodes and without them, unchanged (code 58,
       1.550 Hz against 1.551 Hz, with the DAC of that time; doc/preamp.rst
       section 7, run once).
   * - C7
     - amp2_block's figures keep an old value when a measure fails.
     - lesser
     - Every measure starts from a sentinel and the deck stops where one is
       left.
     - amp2_block run once with the field-potential measure pointed outside
       the sweep: it stops with "measure gain_20 of the field-potential
       setting failed" (run, scratch copy of the deck in build/).
   * - C8
     - The README needed a third command for set-up, and
       benches/conditions.spice cited a note that did not exist.
     - lesser
     - make channel and make test set up first (build/setup.stamp); the
       comment cites the trim DAC note by title and section.
     - .ci/run calls make test alone (exists, run).
   * - S2
     - With the unit current following IBIAS, the DAC step follows the load
       resistor and is 1.18 times larger at slow than at fast. Holding both
       tuning reaches then puts the slow corner's code 63 at vg of 0.76 V or
       more, where the stacks no longer close the preamp's DC loop: no
       operating point from code 60 up, and 14 of 20 slow mismatch samples
       fail the trim.
     - serious
     - The DAC's reference current is (VDD - VSG)/Rref with Rref of
       res_high_po like the load: the resistor corner cancels, and the step
       grows from slow (6.5 mV) to fast (9.8 mV). VCOARSE 0.150 V; the slow
       top code lies at 0.557 V. The bias block loses its DAC sink.
     - trim_dac_block at every corner (exists, run by CI for
       vcoarse_current_change); trim at slow finds every operating point and
       all 20 slow mismatch samples trim, 1.453 Hz to 1.769 Hz (exists, run
       by CI); doc/failures/slow_top_code_operating_point.rst.

3 Review of the drawn core and the model
========================================

The landed channel (the preamp drawn and extracted, the model, the spread,
the datasheet) was read again as a design review, with the whole channel
simulated in short decks at a fixed trimmed code while the supply or the
temperature moved (D1, D2); D3 to D5 came from arithmetic on recorded runs
and from reading. The table below gives each finding, its fix and the test
or run that shows it, and says whether that test or run exists and was run.
The held mode's rows were first run bench by bench on the nominal circuits
(`signoff sim signoff/lenbandtrim_held.toml BENCH --corner C --samples 0`,
gate_ref at commit e94b739), then in whole runs of both configurations on
commit 8714ec2 (runs S4 and H2 of the datasheet, `signoff run
signoff/lenbandtrim.toml` and `signoff run signoff/lenbandtrim_held.toml`,
preamp extracted, the other blocks schematic), whose figures stand below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - D1
     - The trimmed low cut-off follows the supply: at tt, code 39, it runs
       from 1.51 Hz at 1.70 V to 2.19 Hz at 1.90 V, and at slow a part
       trimmed at 1.70 V leaves 2.0 Hz after +50 mV. The stacks' source
       sits at vcm, which moves 0.5 V/V with VDD, while the gate voltage is
       a ground-referenced VCOARSE plus a step that follows VDD - VSG.
     - serious
     - The held mode (GDRIVE = 1, the architecture, section 9.1): a replica
       of the stack device on vcm, carrying a PTAT current, sets the coarse
       voltage, and the DAC's unit current comes from the same PTAT
       reference. The specification's mode keeps its VCOARSE pin.
     - The held mode's rows lowcut_supply_hold_1v7 and
       lowcut_supply_hold_1v9 (1.3 Hz to 2.0 Hz at every corner, bench
       supply_hold --held, signoff/lenbandtrim_held.toml): exist; run in run
       H2 at slow, tt and fast: 1.675 / 1.648 Hz, 1.759 / 1.739 Hz and
       1.646 / 1.636 Hz at 1.7 V / 1.9 V, met, within 2 % of the trimmed
       value (the first gate_ref missed at tt with 2.10 Hz, failure note
       "Held low cut-off followed VDD through I_P"). The same figures with
       no limit in the specification's mode: exist; run in run S4:
       1.560 / 4.389 Hz (slow), 1.343 / 1.962 Hz (tt), 2.134 / 1.645 Hz
       (fast).
   * - D2
     - The trim holds only at the temperature it was done at: at tt,
       code 39, the low cut-off runs from 0.50 Hz at 0 C to 9.83 Hz at
       70 C, and a channel trimmed to 1.6 Hz at a 27 C test reads about
       2.4 Hz at 37 C on the body.
     - serious
     - The same held gate drive: with the replica's current and the DAC
       step both PTAT, the thermal voltage and the threshold cancel in the
       stack's subthreshold law, leaving the resistor's temperature
       coefficient and the slope-factor ratio.
     - The temperature stretch rows lowcut_temperature_low and
       lowcut_temperature_high at every corner in the held mode (bench
       temperature --held), and the held mode's row lowcut_test_to_body at
       tt (bench test_to_body --held): exist; run in run H2: temperature
       1.552 Hz lowest (slow) to 2.558 Hz highest (fast), all inside
       0.8 Hz to 3.2 Hz; test_to_body 1.636 Hz at 37 C, trimmed at 27 C,
       met. In the specification's mode (run S4) the temperature rows miss
       (0.232 Hz to 7.07 Hz) and test_to_body reads 2.481 Hz.
   * - D3
     - amp2's high cut-offs were not centred in their windows: the
       crossings spanned 10.65 kHz to 19.57 kHz and 213 Hz to 397 Hz,
       2.2 % and 0.8 % under the upper limits.
     - lesser
     - Cs from 0.67 pF to 0.686 pF and Clfp from 27.3 pF to 28.0 pF
       (cells/amp2.spice).
     - ``make crossings`` (tools/crossings.py --jobs 2): exists; run on
       commit e1a82ba, both passives crossings 3.3 % or more inside each
       limit (19.19 kHz, 10.44 kHz, 386.6 Hz, 207.2 Hz), recorded with the
       run before it in doc/crossings.rst, section 3.
   * - D4
     - The settling rows asked only that both OTA inputs come within 5 mV
       of vcm; with about 67 dB of OTA gain that still allows pre_out at a
       rail, and a residual on an input at the trimmed code decays with
       R (Cin + Cf), about 10 s, as a drift of OUT.
     - lesser
     - The settle bench judges pre_out, OUT and both OTA inputs within
       5 mV of their final values, the operating point of the plain bench
       at the trimmed code (with the electrode source where the run leaves
       it), no sooner than the switch to the trimmed code; the time counts
       from the ramp or the step. The inputs stay in the criterion because
       the matched stacks hold pre_out at vcm while both inputs still climb
       (doc/failures/settle_outputs_alone.rst), and the transients run by
       Gear (doc/failures/settle_trap_ringing.rst). The limits (10 s) are
       unchanged. The bench writes the power-up record, and the datasheet
       shows it at slow (section 7, section 11).
     - Rows settle_powerup, settle_overload and settle_overload_positive
       with that criterion (bench settle, both configurations): exist; run
       in the specification's mode at tt and slow on commit c195c28 and at
       fast on d98fd23 (``signoff sim signoff/lenbandtrim.toml settle
       --corner C --samples 0``): 2.000 s, 2.001 s and 2.001 s at each,
       every node within 2.95 mV of its final value after the switch. The held mode
       (settle --held): run in run H2, 2.000 s, 2.001 s and 2.001 s at each
       corner; the specification's mode again in run S4, the same. tests/test_measure.py (the switch as
       the earliest settled time) and tests/test_plots.py (the power-up
       record and plot): exist, run.
   * - D5
     - Supply rejection and the VCOARSE pin at 64 channels were not
       stated: OUT sits at VDD/2, and 64 channels return 0.17 mA to
       0.32 mA into VCOARSE, several codes through 100 Ohm.
     - lesser
     - The datasheet, section 5.1, states both supply rejections, that the
       digitiser is to be referenced to the channel's own mid-supply, the
       current of 64 channels at three corners and the largest coarse
       source resistance that holds the drop within half a code (10.2 Ohm
       over the corners), and that the held mode leaves VCOARSE open.
     - Bench psrr (rows supply_transfer_*, printed with no limit, both
       configurations): exists; run in the specification's mode at tt
       (-6.03 dB and -62.73 dB at 10 Hz, -5.99 dB and -29.51 dB at 1 kHz,
       to OUT and to OUT - vcm), and at slow and fast (``signoff sim
       signoff/lenbandtrim.toml psrr --corner C --samples 0``), and again
       in run S4 (the README's table); the held mode (psrr --held): run in
       run H2, -6.0 dB to OUT and -58.8 dB to -62.9 dB to OUT - vcm at
       10 Hz, -6.0 dB and -27.0 dB to -32.2 dB at 1 kHz.
       trim_dac_block's vcoarse_out_ua: exists; run at tt, slow and fast
       on commit 206fb1d.
   * - M1
     - The Makefile gave PDK_ROOT a default but did not export it; run as a
       new user, with PDK_ROOT unset, `make channel` stopped in Magic's
       start-up file, which then falls back to a path under HOME.
     - lesser
     - The Makefile exports PDK_ROOT (commit db97635), so its default
       reaches Magic and signoff.
     - ``env -u PDK_ROOT make -B layout``: exists; run on commit db97635,
       the preamp drawn and written. No test in CI runs make with
       PDK_ROOT unset (.ci/run sets it).
   * - M2
     - Documents claimed 1 % held-mode supply hold (H3: -1.3 % at slow) and
       labelled the in-window tuning ends codes 63 and 0.
     - lesser
     - Now 1.3 %; rows say inside the trim's window.
     - Runs H3, S5 (exist, run).
