lenbandtrim gate_ref block run
* ----------------------------------------------------------------------------
* gate_ref_block.sp    the held gate drive at its operating point, both modes
* ----------------------------------------------------------------------------
* bias, vcm, trim_dac at code 32 and gate_ref, wired as in cells/channel.spice
* and benches/trim_dac_block.sp: IBIAS 1 uA || 100 MOhm, pins through 1 kOhm,
* the DAC's VCOARSE pin on gate_ref's VCOARSE node and its reference diode
* on dac_ref. Zero-volt meters sit in gate_ref's VDD, VCOARSE and dac_ref
* pins. This deck sets GDRIVE itself and runs two operating points, so it
* prints the same figures in either configuration:
* - held mode (GDRIVE = VDD): the VCOARSE pin is left open (the source behind
*   1 POhm, as in the other decks). iptat_ua is the PTAT current that gate_ref
*   sinks from dac_ref, vcoarse_v the node it holds, vrep_v its replica node.
* - specification's mode (GDRIVE = 0): VCOARSE from 0.150 V through 100 Ohm.
*   gate_ref must be off: the magnitudes of its currents into the VCOARSE
*   node, from dac_ref and from VDD are printed in nA.
* In the held mode two more runs look at the buffer's loop, which the DAC
* loads with its 10 pF on vg behind 138 kOhm:
* - a transient with a step of 0.3 uA (8 % of the DAC's return at tt)
*   pulled from the VCOARSE node: the dip, the ringing past the final value
*   and the settling time (see the .control block);
* - the noise on vg from 1 Hz to 10 kHz, the band where the stacks' gate
*   capacitance couples it to the preamp's input, vg_noise_uvrms.

.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/gate_ref.spice
.include ../cells/trim_dac.spice
.include conditions.spice

vdd VDD 0 {vdd}
iib 0 IBIAS {ibias}
rib IBIAS 0 100meg

* coarse source: behind 1 POhm in the held mode, 100 Ohm in the
* specification's mode (altered between the two operating points)
vco vco_src 0 {vcoarse} ac 1
rco vco_src VCOARSE 1e15

* mode pin through 1 kOhm, held mode first
vgdrive gdrive_src 0 {vdd}
rgdrive gdrive_src GDRIVE 1k

* the two sinks load the bias block as the preamp and amp2 do
vpre  VDD ib_pre  0
vamp2 VDD ib_amp2 0

* code 32: TRIM5 high, the others low
vtrim5 trim5_src 0 {vdd}
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim5 trim5_src TRIM5 1k
rtrim4 trim4_src TRIM4 1k
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k

xbias IBIAS ib_pre ib_amp2 VDD 0 bias
xvcm  vcm VDD 0 vcm
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg dac_ref VDD 0 trim_dac
xgref GDRIVE vcm gref_vc gref_ref gref_vdd 0 gate_ref
* meters: current from VDD into gate_ref, from gate_ref into the VCOARSE
* node, and from the DAC's reference diode into gate_ref
vm_vdd VDD gref_vdd 0
vm_vc  gref_vc VCOARSE 0
vm_ref dac_ref gref_ref 0
* load step for the loop's transient, zero at the operating point
istep VCOARSE 0 pulse(0 0.3u 50u 100n 100n 1 1)

.control
op
let iptat = i(vm_ref) * 1e6
let vco_now = v(VCOARSE)
let vrep_now = v(xgref.vrep)
let voff = (v(xgref.fbk) - v(VCOARSE)) * 1e3
let step = (v(vg) - v(VCOARSE)) / 32 * 1e3
let voff_steps = voff / step
let sink = -i(vm_vc) * 1e6
let idd = i(vm_vdd) * 1e6
echo "# held mode: GDRIVE $&v(GDRIVE) V, vcm $&v(vcm) V, fbk $&v(xgref.fbk) V, dac_ref $&v(dac_ref) V, vg $&v(vg) V"
echo "iptat_ua = $&iptat"
echo "vcoarse_v = $&vco_now"
echo "vrep_v = $&vrep_now"
echo "voff_mv = $&voff"
echo "dac_step_mv = $&step"
echo "voff_steps = $&voff_steps"
echo "gate_ref_sink_ua = $&sink"
echo "gate_ref_idd_ua = $&idd"

* noise on vg, held mode. The noise analysis's own operating point does not
* fall back to gmin stepping, which this circuit needs from a cold start (as
* the channel's do), so noopiter sends it there at once
option noopiter
noise v(vg) vco dec 20 1 10k
setplot noise2
let vg_noise = onoise_total * 1e6
echo "vg_noise_uvrms = $&vg_noise"

* the buffer's loop: step response, held mode. VCOARSE dips as the step
* comes, and the loop pulls it back to within tens of uV of where it was; a
* loop short of phase margin would overshoot that final value on the way
* back and ring. Ringing is the largest excursion past the final value from
* 1 us after the step on, against the dip; settling is the last time the
* node lies 2 % of the dip or more from its final value.
tran 0.05u 250u
meas tran vc_before find v(VCOARSE) at=49u
meas tran vc_final find v(VCOARSE) at=250u
meas tran vc_low min v(VCOARSE) from=50u to=250u
meas tran vc_high max v(VCOARSE) from=51u to=250u
let dip = vc_before - vc_low
let dip_mv = dip * 1e3
let ringing = 100 * (vc_high - vc_final) / dip
let vc_err = abs(v(VCOARSE) - vc_final) / dip
meas tran t_settle when vc_err = 0.02 cross=last from=50u
let settle = (t_settle - 50u) * 1e6
let shift_uv = (vc_before - vc_final) * 1e6
echo "# step of 0.3 uA: VCOARSE moves by $&shift_uv uV at the end"
echo "vcoarse_step_dip_mv = $&dip_mv"
echo "vcoarse_step_ringing_pct = $&ringing"
echo "vcoarse_step_settle_us = $&settle"

* specification's mode
alter vgdrive dc = 0
alter rco 100
op
let vc_off = abs(i(vm_vc)) * 1e9
let ref_off = abs(i(vm_ref)) * 1e9
let idd_off = abs(i(vm_vdd)) * 1e9
echo "# specification's mode: GDRIVE $&v(GDRIVE) V, VCOARSE $&v(VCOARSE) V, dac_ref $&v(dac_ref) V"
echo "gate_ref_vcoarse_off_na = $&vc_off"
echo "gate_ref_dac_ref_off_na = $&ref_off"
echo "gate_ref_idd_off_na = $&idd_off"
.endc
.end
