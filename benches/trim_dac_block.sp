lenbandtrim trim DAC block run
* ----------------------------------------------------------------------------
* trim_dac_block.sp    DAC step, DNL and current out of VCOARSE
* ----------------------------------------------------------------------------
* bias, vcm, gate_ref and trim_dac, IBIAS 1 uA || 100 MOhm, pins through
* 1 kOhm. The mode is .param gdrive of the configuration (GDRIVE = gdrive x
* {vdd}). In the specification's mode VCOARSE comes through 100 Ohm and the
* DAC takes its unit current from Rref; in the held mode gate_ref drives
* VCOARSE and sinks the DAC's reference current, and the pin is left open.
* Every code is an operating point of one process, so a mismatch sample
* keeps its draw from code to code. DNL is taken against the end-point
* step.
*
* The current that the DAC returns into the VCOARSE node must not change
* with the code. In the specification's mode it is the pin's current, from
* the shared coarse source (vco). In the held mode the pin carries none, and
* the figure is the current into gate_ref's buffer, metered by vreturn, which
* moves VCOARSE by the buffer's output resistance; the node's own change over
* the codes is printed beside it.

.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/gate_ref.spice
.include ../cells/trim_dac.spice
.include conditions.spice

vdd VDD 0 {vdd}
iib 0 IBIAS {ibias}
rib IBIAS 0 100meg

* coarse gate voltage: 0.150 V through 100 Ohm in the specification's mode;
* in the held mode gate_ref drives the node, and the same source sits behind
* 1 POhm (the gmin of 1e-15 S that every junction carries) so as not to
* fight it, passing under 1 fA
vco vco_src 0 {vcoarse}
rco vco_src VCOARSE {100 + gdrive * 1e15}

* mode pin through 1 kOhm
vgdrive gdrive_src 0 {gdrive * vdd}
rgdrive gdrive_src GDRIVE 1k

* the two sinks load the bias block as the preamp and amp2 do
vpre  VDD ib_pre  0
vamp2 VDD ib_amp2 0

vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 0
rtrim0 trim0_src TRIM0 1k
rtrim1 trim1_src TRIM1 1k
rtrim2 trim2_src TRIM2 1k
rtrim3 trim3_src TRIM3 1k
rtrim4 trim4_src TRIM4 1k
rtrim5 trim5_src TRIM5 1k

xbias IBIAS ib_pre ib_amp2 VDD 0 bias
xvcm  vcm VDD 0 vcm
xgref GDRIVE vcm VCOARSE dac_ref VDD 0 gate_ref
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE vco_dac vg dac_ref VDD 0 trim_dac
* meter of the current that the DAC returns into the VCOARSE node
vreturn vco_dac VCOARSE 0

.control
* vectors made before the first analysis live in the const plot, which
* every later operating point can still reach
let vg_code = vector(64)
let pin_ua = vector(64)
let node_mv = vector(64)
let code = 0
op
let supply_now = v(VDD)
set supply = $&supply_now
* '>' in a control line is ngspice's output redirection, not a comparison:
* gt compares
let half_now = v(VDD) / 2
let held_now = v(GDRIVE) gt half_now
set held = $&held_now
let pin_now = i(vco) * 1e6
echo "# GDRIVE $&v(GDRIVE) V, VCOARSE $&v(VCOARSE) V, dac_ref $&v(dac_ref) V, pin current $&pin_now uA"
while code < 64
  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = (rest - 2*floor(rest/2)) * $supply
    let rest = floor(rest/2)
    alter $source dc = $&level
  end
  op
  let vg_code[code] = v(vg) - v(VCOARSE)
  let pin_ua[code] = ((1 - $held) * i(vco) + $held * i(vreturn)) * 1e6
  let node_mv[code] = v(VCOARSE) * 1e3
  let code = code + 1
end

* step and DNL against the end-point line
setplot const
let step = (vg_code[63] - vg_code[0]) / 63
let dnl = (vg_code[1,63] - vg_code[0,62]) / step - 1
let dnl_max = maximum(abs(dnl))
let step_mv = step * 1e3
let span_mv = (vg_code[63] - vg_code[0]) * 1e3
let dnl_carry = dnl[31]
let pin_spread_na = (maximum(pin_ua) - minimum(pin_ua)) * 1e3
let pin_mean = mean(pin_ua)
let node_spread_uv = (maximum(node_mv) - minimum(node_mv)) * 1e3
echo "dac_step_mv = $&step_mv"
echo "dac_span_mv = $&span_mv"
echo "dac_dnl_max_lsb = $&dnl_max"
echo "dac_dnl_carry_lsb = $&dnl_carry"
echo "vcoarse_out_ua = $&pin_mean"
echo "vcoarse_pin_spread_na = $&pin_spread_na"
echo "vcoarse_node_spread_uv = $&node_spread_uv"
.endc
.end
