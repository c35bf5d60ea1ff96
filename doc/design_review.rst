=====================================
lenbandtrim design review of the plan
=====================================

1 Findings
==========

The plan was reviewed against the specification before design work, and a
second reading of the plan added case S1. The table below gives each failing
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
     - Step 9.7 mV at typical (559 mV of span at fast), unit cells of
       60 um2, VCOARSE (0.220 V) placed from pseudo_resistor block runs at
       slow and fast and checked with the trim bench. The 1 Hz reach at fast
       is still unmet (pending), because junction leakage caps the stack.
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
       loaded gain as a note (exists); the model bench's error_pct is not
       built yet (pending).
   * - R7
     - The n-well leakage of the pseudo-resistor wells at 70 C is in no
       netlist.
     - serious
     - The kit's n-well diode at each pseudo-resistor well, the well tied to
       the driven end so that its leakage does not flow through the stack.
     - trim at fast with and without the diodes, recorded in doc/preamp.rst
       (run: 1.623 Hz and 1.615 Hz at code 61); the trim bench checks the
       OTA input levels at every code and prints them (exists).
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
     - Noise contributions by device group, recorded in doc/preamp.rst from
       a scratch deck that was not kept (pair 53 %, bleed sinks 25 %,
       mirrors 22 %); not yet a committed run.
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
     - Benches start from a converged operating point; the datasheet is to
       state the recovery time.
     - Not run yet (pending with the datasheet).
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
