..
   ----------------------------------------------------------------------------
   model_stack_fit_start.rst    stack law fitted 20 % off from one start
   ----------------------------------------------------------------------------

Stack law fitted 20 % off from one start
========================================

**Seen.** The first fit of the stack's law (five EKV devices in series with
the junction shunts of their inner diffusions) to 1/R of the
pseudo_resistor block, started from one junction conductance, 1e-13 S/um2
to 1e-17 S/um2 (ln -30 to -40), missed 1/R by up to 23 % over vg 0.15 V to
0.95 V at every corner and temperature, with a wave in the error about the
kink near vg 0.6 V at 27 C. The fitted junction conductance had run to
zero. Fitted on a throw-away copy of the stack block at tt, slow and fast,
0 C, 27 C and 70 C, outside the project.

**Cause.** The kink is the junctions: at high vg the shunts of mid1 to mid3
to the main well bypass the first devices, and the shunt of mid4 to vcm
raises the rest as a T network. Started far below the conductance that
makes the kink, the junction term has no gradient, and the
Levenberg-Marquardt steps leave it there; the channel terms then bend to
fit the kink and miss both ends.

**Fix.** lenbandtrim/model.py (fit_stack) starts the fit from nine junction
conductances, ln -24 to -40 in steps of 2, and keeps the best. The same
copy then fitted 1/R to within 1.2 % to 5.1 % at every corner and
temperature, and the model bench prints the worst error of the law in the
span that the trim uses (0.01 Hz to 500 Hz at the corner's Cf).
