..
   ----------------------------------------------------------------------------
   bias_mim_via_spacing.rst    vias and tracks too near the bias MIM
   ----------------------------------------------------------------------------

Vias and a track too near the bias block's MIM
===============================================

**Seen.** The first DRC of the drawn bias block failed in both decks: via2
inside the MIM's capm (capm.8), metal 3 of IBIAS 0.8 um from the MIM
(capm.11, 1.34 um) and from its bottom plate (capm.2b, 1.2 um).

**Cause.** The VSS lines (metal 2) met the bottom plate through via2 just
inside its left edge, which is under capm, and the IBIAS track (metal 3)
ran on to a via3 0.8 um short of the bottom plate before climbing to the
top plate.

**Fix.** The VSS lines stop short of the capacitor, and a metal 3 tab of
the bottom plate reaches out to their via2, 0.8 um outside capm. The IBIAS
track ends inside the guard ring, where its via3 is 5 um from the
capacitor, and metal 4 carries it to the top plate.
