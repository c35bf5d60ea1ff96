lenbandtrim trim DAC block run
* ----------------------------------------------------------------------------
* trim_dac_block.sp    DAC step, DNL and current out of VCOARSE
* ----------------------------------------------------------------------------
* bias and trim_dac alone, IBIAS 1 uA || 100 MOhm, VCOARSE through 100 Ohm,
* pins through 1 kOhm. Every code is an operating point of one process, so a
* mismatch sample keeps its draw from code to code. DNL is taken against the
* end-point step.

.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include conditions.spice

vdd VDD 0 {vdd}
iib 0 IBIAS {ibias}
rib IBIAS 0 100meg
vco vco_src 0 {vcoarse}
rco vco_src VCOARSE 100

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
xdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCOARSE vg VDD 0 trim_dac

.control
* vectors made before the first analysis live in the const plot, which
* every later operating point can still reach
let vg_code = vector(64)
let pin_ua = vector(64)
let code = 0
op
let supply_now = v(VDD)
set supply = $&supply_now
while code < 64
  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = (rest - 2*floor(rest/2)) * $supply
    let rest = floor(rest/2)
    alter $source dc = $&level
  end
  op
  let vg_code[code] = v(vg) - v(VCOARSE)
  let pin_ua[code] = i(vco) * 1e6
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
echo "dac_step_mv = $&step_mv"
echo "dac_span_mv = $&span_mv"
echo "dac_dnl_max_lsb = $&dnl_max"
echo "dac_dnl_carry_lsb = $&dnl_carry"
echo "vcoarse_out_ua = $&pin_mean"
echo "vcoarse_pin_spread_na = $&pin_spread_na"
.endc
.end
