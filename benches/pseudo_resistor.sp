lenbandtrim pseudo-resistor block run
* ----------------------------------------------------------------------------
* pseudo_resistor.sp    stack resistance against vg, vg for the cut-offs
* ----------------------------------------------------------------------------
* One pseudo_resistor stack with its driven end a at vcm level (VDD/2) and
* its well tied to a, as in the preamp. The far end b is held 1 mV above and
* 1 mV below a, and the small-signal resistance is 2 mV over the difference
* of the two currents, against vg from 0.2 V to 1.0 V. A second stack, the
* same but without the n-well diode, shows that the well leakage does not
* reach the stack. From R(vg) the run prints the vg at which
* 1/(2 pi R Cf) with Cf = 200 fF is 1 Hz, 1.6 Hz and 60 Hz. Models,
* temperature and vdd come from the corner header.

.include ../cells/pseudo_resistor.spice

* driven end at vcm level
vmid a 0 {vdd/2}
vg   vg 0 0.5

* stack as in the preamp, n-well diode at the driven end (estimate of the well)
vb_well b_well 0 {vdd/2 + 1m}
xpr_well a b_well vg a pseudo_resistor
dwell 0 a sky130_fd_pr__model__parasitic__diode_ps2nw area=85 pj=109

* the same stack without the diode, from its own source
vmid_bare a_bare 0 {vdd/2}
vb_bare b_bare 0 {vdd/2 + 1m}
xpr_bare a_bare b_bare vg a_bare pseudo_resistor

.control
let cf = 200f
op
let up = v(a) + 1m
let down = v(a) - 1m
set up = $&up
set down = $&down

* currents into b at +1 mV and -1 mV, vg from 0.2 V to 1.0 V in 5 mV steps
alter vb_well dc = $up
alter vb_bare dc = $up
dc vg 0.2 1.0 5m
alter vb_well dc = $down
alter vb_bare dc = $down
dc vg 0.2 1.0 5m

let r_well = 2m / (dc1.i(vb_well) - dc2.i(vb_well))
let r_bare = 2m / (dc1.i(vb_bare) - dc2.i(vb_bare))
let r_well = abs(r_well)
let r_bare = abs(r_bare)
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
