..
   ----------------------------------------------------------------------------
   trim_dac_strip_poly_contact.rst    gate contact too near the p+ strip
   ----------------------------------------------------------------------------

Gate contact too near the p+ unit strip
=======================================

**Seen.** The first drawing of the trim DAC (layout/trim_dac.tcl) failed
Magic's full DRC with 30 516 errors "poly contact spacing to P-diffusion
< 0.235um (licon.9 + psdm.5a)", along every unit and dummy strip (run:
`signoff run signoff/trim_dac.toml --only drc`). The KLayout deck did not
report them. LVS had matched.

**Cause.** The unit strip copies the preamp's long NMOS unit, whose poly
contact strip on the gate bridge lies 0.19 um from the diffusion: enough
for n+ (licon.14), but a poly contact next to p+ must keep 0.235 um, since
the p+ implant around the diffusion must not reach the contact.

**Fix.** The contact strip moved out by 0.05 um, to 0.24 um from the strip
(x = 0.99 to 1.16 um from the strip's centre), and the bridge grew by
0.02 um to keep 0.05 um of poly around it. The n-tap strip beside it keeps
0.23 um to the contact and 0.18 um to the bridge. The same run then passed.
