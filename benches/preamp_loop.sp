lenbandtrim preamp loop gain at the out/fb split
* ----------------------------------------------------------------------------
* preamp_loop.sp    preamp loop gain by double injection
* ----------------------------------------------------------------------------
* The preamp with its real neighbours: bias, vcm, gate_ref, trim_dac at
* code 32 and amp2, whose input resistor R1 loads the OTA output.
* Electrodes 10 kOhm + (1 nF || 100 MOhm) on IN and REF, IBIAS 1 uA ||
* 100 MOhm, VCOARSE through 100 Ohm in the specification's mode and open in
* the held mode (.param gdrive of the configuration), pins through 1 kOhm,
* 2.5 pF on OUT, spike setting.
*
* The loop is broken between the OTA output (pre_out, with R1 on it) and the
* feedback network (pre_fb) by vprobe, with iprobe injecting at the break.
* One run drives vprobe, one drives iprobe, and the return ratio T follows
* from both, so the finite impedances on either side count. T > 0 at mid
* band: the closed loop goes as 1/(1 + T), and the phase margin is
* 180 deg + phase(T) where |T| falls through 1. T is written to
* loop_preamp.txt (frequency, real, imaginary) and the margin is taken from
* that file by the post script.

.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/trim_dac.spice
.include ../cells/gate_ref.spice
.include ../cells/preamp.spice
.include ../cells/amp2.spice
.include conditions.spice

vdd VDD 0 {vdd}

* preamp supply current is read here
vdd_pre VDD vdd_pre 0

* electrodes
vin  el_in  0 dc 0 ac 0
cel_in   el_in   el_in_m  1n
rel_in   el_in   el_in_m  100meg
rser_in  el_in_m IN       10k
vref el_ref 0 dc 0
cel_ref  el_ref  el_ref_m 1n
rel_ref  el_ref  el_ref_m 100meg
rser_ref el_ref_m REF     10k

* bias current
iib 0 IBIAS {ibias}
rib IBIAS 0 100meg

* coarse gate voltage. In the specification's mode (gdrive = 0) it comes
* from 0.150 V through 100 Ohm. In the held mode (gdrive = 1) gate_ref drives
* the node and the pin is a monitor left open: a 100 Ohm source would fight
* gate_ref's buffer, so the same source then sits behind 1 POhm (the gmin
* of 1e-15 S that every junction carries) and passes under 1 fA.
vco vco_src 0 {vcoarse}
rco vco_src VCOARSE {100 + gdrive * 1e15}

* trim code 32 (mid code), spike setting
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
vband band_src 0 0
rband band_src BAND 1k

* mode pin, GDRIVE = gdrive x {vdd} through 1 kOhm, from .param gdrive of the
* configuration's [spice] include (benches/gdrive_spec.spice or
* benches/gdrive_held.spice)
vgdrive gdrive_src 0 {gdrive * vdd}
rgdrive gdrive_src GDRIVE 1k

* digitiser load
cout OUT 0 2.5p

* blocks
xbias IBIAS ib_pre ib_amp2 VDD 0 bias
xvcm  vcm VDD 0 vcm
xgref GDRIVE vcm VCOARSE dac_ref VDD 0 gate_ref
xdac  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg dac_ref VDD 0 trim_dac
xpre  IN REF vg vcm pre_out pre_fb ib_pre vdd_pre 0 preamp
xamp2 pre_out OUT OUT BAND vcm ib_amp2 VDD 0 amp2

* loop break: v(pre_fb) - v(pre_out) = vprobe, iprobe into pre_out
vprobe pre_fb pre_out dc 0 ac 1
iprobe 0 pre_out dc 0 ac 0

.control
save all
op

* operating point: both OTA inputs must sit at vcm
let dc_inn_mv = (v(xpre.inn) - v(vcm)) * 1e3
let dc_inp_mv = (v(xpre.inp) - v(vcm)) * 1e3
let dc_out_mv = (v(pre_out) - v(vcm)) * 1e3
let dc_vcm = v(vcm)
let dc_vg = v(vg)
let dc_vco = v(VCOARSE)
let dc_gdrive = v(GDRIVE)
let idd_pre_ua = i(vdd_pre) * 1e6
echo "# GDRIVE $&dc_gdrive V, VCOARSE $&dc_vco V"
echo "# vcm $&dc_vcm V, vg $&dc_vg V, preamp supply $&idd_pre_ua uA"
echo "# OTA inputs from vcm: inn $&dc_inn_mv mV, inp $&dc_inp_mv mV; out $&dc_out_mv mV"
let hr_tail = v(xpre.xota.tail)
let hr_drain = v(xpre.xota.drain_b)
let hr_nmir = v(xpre.xota.mout_b)
let hr_pmir = v(vdd_pre) - v(xpre.xota.pout_s)
echo "# OTA headroom: tail $&hr_tail V, pair drain $&hr_drain V, NMOS mirror VDS $&hr_nmir V, PMOS mirror VSD $&hr_pmir V"
let dc_worst = maximum(abs(dc_inn_mv) + abs(dc_out_mv))
if dc_worst > 50
  echo "# operating point off: OTA input or output more than 50 mV from vcm"
  quit 1
end

* run 1: voltage injection
ac dec 40 100 100meg
let t_v = -v(pre_out) / v(pre_fb)
let a_ota = v(pre_out) / (v(xpre.inp) - v(xpre.inn))

* run 2: current injection; -i(vprobe) flows into the feedback side
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 100meg
let i_fb = -i(vprobe)
let i_ota = 1 - i_fb
let t_i = i_ota / i_fb

* return ratio, Middlebrook's combination of the two
let tloop = (ac1.t_v * t_i - 1) / (ac1.t_v + t_i + 2)
set wr_singlescale
wrdata loop_preamp.txt tloop

* figures for the reader; 1 kHz is point 40 of the first two sweeps
let t_1k_db = db(tloop[40])
let a_1k_db = db(ac1.a_ota[40])
echo "# OTA loaded open-loop gain at 1 kHz: $&a_1k_db dB (amp2 R1 on out)"
echo "# loop gain at 1 kHz: $&t_1k_db dB"

* closed loop from IN, loop joined; 1 kHz is point 80
alter iprobe acmag = 0
alter vin acmag = 1
ac dec 40 10 10meg
let g_db = db(v(pre_out) / v(IN))
let g_1k_db = g_db[80]
let k = 80
let n = length(g_db)
while k < n - 1
  if g_db[k] < g_1k_db - 3
    break
  end
  let k = k + 1
end
let bw_hz = frequency[k]
echo "# closed-loop gain IN to pre_out at 1 kHz: $&g_1k_db dB, upper -3 dB near $&bw_hz Hz"
.endc
.end
