..
   ----------------------------------------------------------------------------
   amp2_cs_line_capacitance.rst    spike cut-off low with Cs of 1 pF
   ----------------------------------------------------------------------------

Spike cut-off low with Cs of 1 pF
=================================

**Seen.** With Cs = 1.0 pF (22 x 22 um), as the plan sized it, the scratch
closed-loop .ac deck of amp2 gave a spike high cut-off of 9.2 kHz at tt
(schematic), below the 10 kHz limit before the preamp is even counted.

**Cause.** The plan took 0.138 fF per um of res_high_po_0p35 to the
substrate, which made R2 a line of 2.5 pF acting as -0.4 pF across Cs. The
kit's model puts 1.06e-4 F/m2 under the effective width of 0.326 um, which
is 0.035 fF/um. A segment of 2009 um measured 34.8 fF at each end in an .ac
run, so R2 carries 0.70 pF in all and acts as about -0.12 pF.

**Fix.** Cs is 18.2 x 18.2 um (0.67 pF). The spike cut-off is now 14.3 kHz at
tt, 12.0 kHz at slow and 17.4 kHz at fast from the same deck.
