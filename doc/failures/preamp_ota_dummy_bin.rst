..
   ----------------------------------------------------------------------------
   preamp_ota_dummy_bin.rst    dummy long unit with no model bin
   ----------------------------------------------------------------------------

Dummy long unit with no model bin
=================================

**Seen.** The first drawn preamp_ota passed DRC and LVS, but its extracted
netlist did not simulate: ngspice stopped with 'could not find a valid
modelname' on an nfet_01v8 of W/L 2/40.21 (scratch operating-point deck,
tt).

**Cause.** The dummies at the ends of the long-unit row had one gate over
the whole strip, so that with every terminal on VSS they were a single
shorted device for LVS. The kit's continuous nfet_01v8 model ends at
L = 20.2 um, so that device had no bin. LVS drops shorted dummies, so it
never saw the device.

**Fix.** A dummy now has the two L = 20 um gates of a real unit, with a
middle diffusion of 0.34 um instead of 0.21 um, contacted and tied to VSS.
Both halves are shorted devices that LVS still drops, and each has a model
bin. The extracted netlist gives 26.00 uA at tt (schematic 26.41 uA).
