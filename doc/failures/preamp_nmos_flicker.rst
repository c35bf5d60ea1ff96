..
   ----------------------------------------------------------------------------
   preamp_nmos_flicker.rst    OTA noise led by NMOS flicker noise
   ----------------------------------------------------------------------------

OTA noise led by NMOS flicker noise
===================================

**Seen.** With bleed units of W/L 2/20 and mirror units of 2/12, the OTA
alone in a scratch open-loop .noise deck at tt (schematic) gave 5.3 uV rms
input-referred from 1 Hz to 10 kHz. The bleed sinks gave 35 % of the noise
power, the mirror diodes 29 % and the input pair only 25 %, nearly all of it
flicker noise.

**Cause.** A current source on the pair drain adds its noise current
directly to the pair's, so it reaches the input as (gm/gm1)^2 times its own
gate noise. In strong inversion gm^2/(W L) goes as I/L^2, and the kit's NMOS
flicker coefficient is high, so a short device costs much more than its
area suggests.

**Fix.** The bleed sinks, their reference and the mirror diodes are a long
unit of two W/L 2/20 in series (L = 40 um). The same deck gives 3.6 uV for
the final OTA with the pair at 53 %, and the closed-loop preamp 3.78 uV at
tt (doc/preamp.rst, section 6).
