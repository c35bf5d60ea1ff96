..
   ----------------------------------------------------------------------------
   trim_dac_ss_bin.rst    DAC unit cell stops ngspice at slow
   ----------------------------------------------------------------------------

DAC unit cell stops ngspice at slow
===================================

**Seen.** The first unit cell, pfet_01v8 of W/L 1/40, was refused at every
corner ("could not find a valid modelname"), and its replacement of two
W/L 1/20 halves in series stopped ngspice at slow with "Pclm = -0.0088 is not
positive" (scratch operating-point decks of bias and trim_dac).

**Cause.** The kit's pfet_01v8 bins end at L = 20 um, and the ss bin that
covers W = 1 um with L of 10 um to 20 um has a negative pclm. A sweep of
sizes at the three corners showed the same fault for W = 0.42 um at L = 20 um.

**Fix.** Each unit cell is two W/L 1.5/20 devices in series (60 um2 a cell),
which every corner accepts. trim_dac_block now runs at tt, slow and fast.
