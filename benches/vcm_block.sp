lenbandtrim vcm block run
* ----------------------------------------------------------------------------
* vcm_block.sp    the mid-supply level and its source impedance
* ----------------------------------------------------------------------------
* vcm alone, VDD from {vdd}, corners from the configuration. vcm feeds only
* gates and wells in the channel; its one DC load is the held mode's
* replica current, 0.4 nA at tt (I_c / 896, cells/gate_ref.spice), taken
* here as 1 nA drawn from vcm at every corner.
*
* vcm_error_mv = vcm - VDD/2 at the operating point. Limit +-5 mV: the
* stacks' sources sit at vcm, so in the specification's mode, where vg is
* referred to VSS, an error of vcm moves the stacks' gate drive one for
* one; 5 mV stays under the smallest trim step (7.4 mV at the fast corner),
* so the divider alone moves the low cut-off by less than one code. Both
* halves are the same segment, so what is left is the load's drop across
* the 225 kOhm source and the drawn halves' difference.
* An AC current into vcm gives its source resistance at 1 Hz (rout_kohm)
* and the pole of the divider with its decoupling (pole_khz, where |Z|
* falls to 1/sqrt(2) of its low-frequency value).

.include ../cells/vcm.spice

vdd VDD 0 {vdd}
xvcm vcm VDD 0 vcm
iload vcm 0 dc 1n ac 1

.control
op
let err = (v(vcm) - v(VDD) / 2) * 1e3
let idd = -i(vdd) * 1e6
echo "vcm_error_mv = $&err"
echo "divider_ua = $&idd"
ac dec 50 1 10meg
let z = abs(v(vcm))
let r0 = z[0] / 1e3
echo "rout_kohm = $&r0"
let zc = z[0] / sqrt(2)
meas ac pole_hz when z = zc fall = 1
let p = pole_hz / 1e3
echo "pole_khz = $&p"
.endc
.end
