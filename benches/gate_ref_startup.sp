lenbandtrim gate_ref start-up
* ----------------------------------------------------------------------------
* gate_ref_startup.sp    PTAT core start-up from a VDD ramp, discharged nodes
* ----------------------------------------------------------------------------
* The beta multiplier of gate_ref has a state with no current, which an
* operating point can find, so the start-up is shown by a transient: VDD
* ramps from 0 V to the corner's supply in 100 us, every node starts
* discharged (uic, no operating point), and GDRIVE is tied to VDD through
* 1 kOhm (held mode). gate_ref's neighbours are those that set its pins:
* vcm, and trim_dac at code 32, whose reference diode gate_ref sinks from.
* startup_iptat_ua is the PTAT current that gate_ref sinks from dac_ref
* 1 ms after the end of the ramp (t = 1.1 ms); the block run
* (benches/gate_ref_block.sp) gives its DC value.

.include ../cells/vcm.spice
.include ../cells/gate_ref.spice
.include ../cells/trim_dac.spice
.include conditions.spice

vdd VDD 0 pwl(0 0 100u {vdd})

* coarse source behind 1 POhm, as in the held mode of the other decks
vco vco_src 0 {vcoarse}
rco vco_src VCOARSE 1e15

* GDRIVE follows VDD
rgdrive VDD GDRIVE 1k

* code 32: TRIM5 follows VDD, the others low
rtrim5 VDD TRIM5 1k
rtrim4 0 TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xvcm  vcm VDD 0 vcm
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg dac_ref VDD 0 trim_dac
xgref GDRIVE vcm VCOARSE gref_ref VDD 0 gate_ref
* meter: current from the DAC's reference diode into gate_ref
vm_ref dac_ref gref_ref 0

.control
save v(VDD) v(vcm) v(VCOARSE) v(dac_ref) i(vm_ref)
tran 0.5u 1.1m 0 1u uic
meas tran iptat_end find i(vm_ref) at=1.1m
meas tran vdd_end find v(VDD) at=1.1m
let startup = iptat_end * 1e6
echo "# VDD $&vdd_end V at 1.1 ms"
echo "startup_iptat_ua = $&startup"
.endc
.end
