lenbandtrim bias block run
* ----------------------------------------------------------------------------
* bias_block.sp    the two bias currents into the amplifiers' references
* ----------------------------------------------------------------------------
* bias alone: IBIAS 1 uA || 100 MOhm (the specification's source), each sink
* loaded by the diode that takes its current in the amplifier, so that its
* drain sits where it sits in the channel: ib_pre by the preamp OTA's
* reference diode (pfet_01v8_lvt W/L 10/10, xref_p of cells/preamp_ota.spice),
* ib_amp2 by amp2's (pfet_01v8 W/L 4/2, xbias_diode of
* cells/amp2_ota.spice). Zero-volt meters in both drains. Corners from the
* configuration; one operating point.
*
* ib_out_ua is the sink current farther from the 1 uA that both amplifiers
* were sized for. Each amplifier copies it to its tail and loads (the
* preamp's tail 10 x, amp2's 2 x), so its noise, bandwidth and phase margin
* scale with it. The row holds it within 5 % of 1 uA: the block's own
* error, beside the bench's 1 % shunt loss in the 100 MOhm.

.include ../cells/bias.spice
.include conditions.spice

vdd VDD 0 {vdd}
iib 0 IBIAS {ibias}
rib IBIAS 0 100meg

xbias IBIAS ib_pre ib_amp2 VDD 0 bias

* the amplifiers' reference diodes, each behind a meter
vm_pre  ib_pre  pre_d  0
vm_amp2 ib_amp2 amp2_d 0
xref_pre  pre_d  pre_d  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_amp2 amp2_d amp2_d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
* the meters carry the current from the diodes into the sinks
let i_pre  = -i(vm_pre) * 1e6
let i_amp2 = -i(vm_amp2) * 1e6
let d_pre  = abs(i_pre - 1)
let d_amp2 = abs(i_amp2 - 1)
let i_out  = i_pre
if d_amp2 gt d_pre
  let i_out = i_amp2
end
let v_ibias = v(IBIAS)
let v_pre   = v(ib_pre)
let v_amp2  = v(ib_amp2)
echo "ib_pre_ua = $&i_pre"
echo "ib_amp2_ua = $&i_amp2"
echo "ib_out_ua = $&i_out"
echo "v_ibias_v = $&v_ibias"
echo "v_ib_pre_v = $&v_pre"
echo "v_ib_amp2_v = $&v_amp2"
.endc
.end
