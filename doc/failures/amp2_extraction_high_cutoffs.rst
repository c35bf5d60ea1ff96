..
   ----------------------------------------------------------------------------
   amp2_extraction_high_cutoffs.rst    high cut-offs low on the extraction
   ----------------------------------------------------------------------------

amp2's high cut-offs low on the extraction
==========================================

**Seen.** The first drawn amp2 (commit a37d75e), simulated from its
extraction (benches/amp2_response.sp, ``signoff sim signoff/amp2.toml
amp2_response --corner C``), gave high cut-offs 6 % to 7 % (spike) and 4 %
to 5 % (field potential) below the schematic's: 13.09 kHz against
14.02 kHz and 266.0 Hz against 279.2 Hz at tt. The channel's crossings had
put both passives crossings only 3.3 % to 4.4 % inside the limits on the
schematic, so with amp2 extracted ff_passives_high would have come near or
under 10 kHz and 200 Hz.

**Cause.** Magic's extraction counts the metal 4 of each MIM unit's top
plate over the metal 3 of its bottom plate as wiring capacitance, on top of
the kit's MIM model, which already holds it: 49.4 fF from fb to sum on Cs
(7.2 %, with the sum bus over the fb plate) and 1.30 pF from clfp_top to
clfp_bot on Clfp (4.6 %). The channel simulates that extraction, so the
sign-off sees the larger capacitors. The silicon's cut-offs lie between the
schematic's and the extraction's.

**Fix.** Cs and Clfp were sized on the extraction, so that it gives the
cut-offs that the schematic had before: Cs from 18.35 um to 17.85 um square
(0.686 pF to 0.651 pF in the model, 0.699 pF with the extracted 47.7 fF)
and the 15 Clfp units from 30.4 um to 29.7 um square (28.0 pF to 26.8 pF,
28.0 pF with the extracted 1.24 pF), layout/amp2.tcl drawing both from the
unit size. The extraction now gives 13.98 kHz and 278.6 Hz at tt, and the
schematic alone reads higher by the same few per cent. A first try at
17.7 um for Cs, from the capacitances alone, gave 14.27 kHz: R2's line
acts as about -0.1 pF across Cs, so the spike cut-off moves more than in
proportion to Cs and its wiring, and the last step was taken from the
simulation. The crossings with amp2 extracted are in Crossings of the
specification ranges, section 4. Not settled: the schematic alone now
reads 7 % and 5 % higher, and at the crossing ss_passives_low it gives
20.5 kHz and 405 Hz, past the limits; if the silicon follows the kit's
model rather than Magic's count, the centring has to be taken back (Layout
of the second amplifier, section 6).
