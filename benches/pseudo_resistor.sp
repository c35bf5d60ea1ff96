lenbandtrim pseudo-resistor block run
* ----------------------------------------------------------------------------
* pseudo_resistor.sp    stack resistance against vg, vg for the cut-offs
* ----------------------------------------------------------------------------
* One pseudo_resistor stack with its driven end a at vcm level (VDD/2), its
* main well tied to a and its far-end well to vcm, as in the preamp. The
* far end b is held at VDD/2, as the OTA input is, and a is moved 1 mV above
* and 1 mV below it. The transresistance is 2 mV over the difference of the
* two currents that leave b, against vg from 0.2 V to 1.0 V. Only that
* current reaches the virtual ground in the preamp: current that the inner
* junctions shunt to vcm or to the well does not. A second stack, the same
* but without the n-well diodes, shows that the well leakage does not reach
* the stack. From R(vg) the run prints the vg at which
* 1/(2 pi R Cf) with Cf = 200 fF is 1 Hz, 1.6 Hz and 60 Hz. Models,
* temperature and vdd come from the corner header. The stack's law does not
* depend on the channel's mode (GDRIVE), which only sets where vg comes
* from, so both configurations run this deck alike.

.include ../cells/pseudo_resistor.spice

* driven end and vcm, both at VDD/2
vmid a 0 {vdd/2}
vvcm vcm 0 {vdd/2}
vg   vg 0 0.5

* stack as in the preamp, with the n-well diodes of both wells
vb_well b_well 0 {vdd/2}
xpr_well a b_well vg a vcm pseudo_resistor
dwell     0 a   sky130_fd_pr__model__parasitic__diode_ps2nw area=70 pj=90
dwell_far 0 vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=20 pj=26

* the same stack without the diodes, from its own sources
vmid_bare a_bare 0 {vdd/2}
vvcm_bare vcm_bare 0 {vdd/2}
vb_bare b_bare 0 {vdd/2}
xpr_bare a_bare b_bare vg a_bare vcm_bare pseudo_resistor

.control
let cf = 200f
op
let up = v(a) + 1m
let down = v(a) - 1m
set up = $&up
set down = $&down

* currents out of b with a at +1 mV and -1 mV, vg from 0.2 V to 1.0 V in
* 5 mV steps
alter vmid dc = $up
alter vmid_bare dc = $up
dc vg 0.2 1.0 5m
alter vmid dc = $down
alter vmid_bare dc = $down
dc vg 0.2 1.0 5m

* 1e-24 A keeps a stack that is wholly off (both currents equal to the last
* bit) from dividing by zero; it is a millionth of the current at 1 POhm
let r_well = 2m / (abs(dc1.i(vb_well) - dc2.i(vb_well)) + 1e-24)
let r_bare = 2m / (abs(dc1.i(vb_bare) - dc2.i(vb_bare)) + 1e-24)
let vgate = dc1.v(vg)
set wr_singlescale
wrdata pseudo_resistor.txt r_well r_bare

* vg where log R crosses each target, linear in log R between 5 mV points
let n = length(vgate)
let r_max_gohm = maximum(r_well) / 1e9
echo "# stack resistance at vg = 0.2 V ... 1.0 V, largest $&r_max_gohm GOhm"
let hz_list = vector(3)
let hz_list[0] = 1
let hz_list[1] = 1.6
let hz_list[2] = 60
foreach stack well bare
  let i = 0
  foreach label 1hz 1p6hz 60hz
    let target = 1 / (2 * pi * hz_list[i] * cf)
    let r = r_{$stack}
    let k = 1
    let found = 0
    while k < n
      if (r[k - 1] < target) & (r[k] >= target)
        let share = (ln(target) - ln(r[k - 1])) / (ln(r[k]) - ln(r[k - 1]))
        let found = vgate[k - 1] + share * (vgate[k] - vgate[k - 1])
        break
      end
      let k = k + 1
    end
    if found > 0
      echo "vg_{$stack}_$label = $&found"
    else
      echo "# $stack: R does not reach the $label value between 0.2 V and 1.0 V"
    end
    let i = i + 1
  end
end
.endc
.end
