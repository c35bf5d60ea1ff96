..
   ----------------------------------------------------------------------------
   amp2_mirror_flicker.rst    amp2 noise led by a small NMOS mirror
   ----------------------------------------------------------------------------

amp2 noise led by a small NMOS mirror
=====================================

**Seen.** A scratch .noise run at tt in the spike setting (schematic) gave
196 uV rms at OUT from 1 Hz to 10 kHz, 1.0 uV referred to the channel input
against the plan's 0.5 uV for amp2. The two mirror devices of the first stage
gave 167 uV of it, nearly all flicker noise.

**Cause.** The NMOS units were 2/2 um (4 um2). At 1 uA their gm is about that
of the input pair, so their flicker noise reaches the input unattenuated,
and the kit's NMOS flicker coefficient is high.

**Fix.** The NMOS unit is 4/4 um (16 um2), for the mirror and the second stage
alike, so that out1 still sits at the second stage's gate voltage. The mirror
now gives 86 uV and the total is 135 uV at OUT, 0.68 uV at the input. It is
still above the plan's 0.5 uV, but adds 0.07 uV to a channel total of about
3.5 uV. The larger second-stage gates lowered the phase margin in the
field-potential setting from 85.4 deg to 82.2 deg at tt (amp2_loop).
