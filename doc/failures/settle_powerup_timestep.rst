..
   ----------------------------------------------------------------------------
   settle_powerup_timestep.rst    power-up transient in nanosecond steps
   ----------------------------------------------------------------------------

Power-up transient in nanosecond steps
======================================

**Seen.** The first settle bench (VDD ramp from discharged nodes, then 3 s
of the settling procedure, channel at tt) took 3 min 22 s of a 10 us ramp,
and 9 min 50 s with a 1 ms ramp: 7,771 and 24,751 time points inside the
ramp, against about 1,700 for the rest of the run. The trapezoidal and the
gear method gave the same count.

**Cause.** While VDD passes through 0.1 V to 0.3 V every node of the channel
sits at a few mV and moves by microvolts per step. The default vntol of
1 uV then limits the step. A block-by-block run found the preamp alone
showing it; with vntol at 10 uV the same preamp run took 1,219 points
instead of 11,797 (scratch decks in build/, not kept).

**Fix.** The settle bench sets vntol to 10 uV for its transients, 500 times
finer than the 5 mV band it measures, ramps VDD, IBIAS and VCOARSE over
1 ms and lets the step grow to 10 ms. The bench then takes about 80 s a
corner with the whole trim included.
