..
   ----------------------------------------------------------------------------
   model_cin_from_electrode_current.rst    Cin read 2 % high, Ceff 8 % high
   ----------------------------------------------------------------------------

Cin read 2 % high from the electrode current, Ceff 8 % high
===========================================================

**Seen.** The first model bench took Cin from the current out of the
electrode with the loop driven at fb, and Cf and Cpar from KCL at the OTA's
inverting input in two runs. `signoff sim signoff/lenbandtrim.toml model
--corner fast` (preamp extracted) gave error_pct 8.38 %: the model's low
cut-off lay 5 % to 8 % below the transistors' at all three codes, with a
Ceff of 225 fF. A first-order fit to the preamp block's own closed-loop
response at code 40 put its pole at 17.39 Hz, a Ceff of 208 fF.

**Cause.** With the loop driven at fb, the OTA input moves by only 0.4 mV
a volt, so the current through Cin is small, and the extraction's 12.4 fF
from IN straight to fb carries a current of the same order; the electrode
current read Cin 1.8 % high, and the solve at the inverting input scaled Cf
and Cpar with it. A third unknown (the OTA output's own coupling to the
input), tried in a probe deck outside the project, changed nothing, since
the error was in the known term.

**Fix.** Cin and Cf are read from the netlist: the MIM units on the
inverting input (a one-unit block run gives the unit at the corner) and
the plain capacitors from IN and from fb and the OTA output to it
(model.preamp_capacitors). Only Cpar and A come from the preamp block's two
runs. At fast the model then gave Ceff 204 fF and errors of 1.1 % to 4.7 %.
