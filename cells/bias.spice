* ----------------------------------------------------------------------------
* bias.spice    bias current distribution
* ----------------------------------------------------------------------------
* IBIAS (1 uA from the bench, 100 MOhm source) flows into one NMOS diode and is
* copied 1:1 to two sinks, one for each amplifier, which builds its own PMOS
* and cascode references. The trim DAC sets its own reference with a
* resistor. No loop, so no start-up circuit is needed. Supply 1.7 V to
* 1.9 V; the sinks need 0.25 V at their drains. Draw from VDD: 2 uA.
* Devices xdiode and xsink_* match: each is drawn as two units of W/L 2/8 in
* a common-centroid 2 x 3 array with a dummy at each row's end.

.subckt bias IBIAS ib_pre ib_amp2 VDD VSS

* reference diode, 1 uA: W/L 4/8 puts it in moderate inversion (VGS about
* 0.62 V at tt), long for matching and output resistance
xdiode   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, 1 uA each
xsink_pre  ib_pre  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_amp2 ib_amp2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate line decoupling against the 100 MOhm source: 2 pF MIM
xcdec IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* drawn (layout/bias.tcl): the extraction gives the wiring, so the
* estimates of the wire loads are gone
.ends bias
