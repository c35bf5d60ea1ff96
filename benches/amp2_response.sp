amp2 drawn: closed-loop response of the extraction in both settings
* ----------------------------------------------------------------------------
* amp2_response.sp    amp2 closed-loop response and current, drawn cell
* ----------------------------------------------------------------------------
* Conditions: VDD = {vdd} from three sources of that level, so that amp2 and
* vcm each draw from their own; IBIAS {ibias} from a current source with
* 100 MOhm in parallel, through the bias block; the vcm block; BAND from 0 V
* or {vdd} through 1 kOhm; 2.5 pF on OUT, with out and fb joined as in the
* channel. in is driven through 5 MOhm from a source at VDD/2, the stand-in
* for the preamp output that amp2_loop uses.
*
* The gain is taken from the in pin to OUT, so the stand-in's resistance sets
* the operating point but none of the .ac figures. amp2_highcut_spike_hz is
* where that gain falls 3 dB below its value at 1 kHz (amp2_gain_db),
* amp2_highcut_lfp_hz 3 dB below its value at 20 Hz. amp2_peaking_db is the
* highest gain of the spike setting from the 1 kHz point to 1 MHz, less the
* gain at 1 kHz. amp2_idd_ua and vcm_idd_ua are the currents of amp2's and
* vcm's own sources in the spike setting. amp2_noise_out_uv is the output
* noise from 1 Hz to 10 kHz in the spike setting with the stand-in at 1 Ohm
* and noiseless. This is the block run of amp2_block.sp less its noise
* groups, which name the schematic's resistor segments and OTA devices, so
* that it runs on the extraction of the drawn cell as well.
* Each setting is checked first: vcm within 20 mV of VDD/2, the summing node
* and OUT within 20 mV of vcm, and the switch drive band_p at its rail.
* The channel's mode (GDRIVE) does not reach amp2, which holds no gate_ref
* or trim_dac, so both configurations run this deck alike; the few nA that
* gate_ref's replica draws from vcm in the held mode are left out.

.include conditions.spice

* supplies: bias and bench sources, amp2, vcm
vdd       VDD      0        {vdd}
vdd_amp2  vdd_amp2 0        {vdd}
vdd_vcm   vdd_vcm  0        {vdd}

* bias, the sinks for the preamp and the DAC returned to VDD
iibias    VDD      IBIAS    {ibias}
ribias    VDD      IBIAS    100meg
xbias     IBIAS    VDD      ib_amp2  VDD 0 bias
xvcm      vcm      vdd_vcm  0        vcm

* preamp output stand-in, noiseless
vpre      pre_dc   0        dc {vdd/2} ac 1
rpre      pre_dc   in       5meg noisy=0

* band select through the pin's source impedance
vband     band_src 0        0
rband     band_src BAND     1k

* device under test, out and fb joined
xamp      in       OUT      OUT      BAND vcm ib_amp2 vdd_amp2 0 amp2
cload     OUT      0        2.5p

.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/amp2.spice

.control
* ------------------------------------------------------------------
* spike setting
* ------------------------------------------------------------------
op
let supply = v(VDD)
set supply_volts = $&supply
let vcm_error = abs(v(vcm) - v(VDD)/2)
let sum_error = abs(v(xamp.sum) - v(vcm))
let out_error = abs(v(OUT) - v(vcm))
let band_error = abs(v(xamp.band_p))
echo "spike setting: vcm $&v(vcm) V, summing node $&v(xamp.sum) V, OUT $&v(OUT) V, band_p $&v(xamp.band_p) V"
if (vcm_error > 0.02) or (sum_error > 0.02) or (out_error > 0.02) or (band_error > 0.05)
  echo "operating point check failed in the spike setting"
  quit 1
end
let idd_amp2 = -i(vdd_amp2) * 1e6
let idd_vcm = -i(vdd_vcm) * 1e6
let vcm_level = v(vcm)
echo "amp2_idd_ua = $&idd_amp2"
echo "vcm_idd_ua = $&idd_vcm"
echo "vcm_v = $&vcm_level"

* A failed meas keeps the vector it had, so each one starts from a sentinel
* and the run stops where one is still there.
ac dec 100 1 1meg
let gain_db = db(v(OUT) / v(in))
let gain_1k = -1e30
let cut_spike = -1e30
let gain_top = -1e30
meas ac gain_1k find gain_db at=1k
let limit = gain_1k - 3
meas ac cut_spike when gain_db=$&limit fall=last
meas ac gain_top max gain_db from=999 to=1meg
if (gain_1k < -1e29) or (cut_spike < -1e29) or (gain_top < -1e29)
  echo "a measure of the spike setting failed"
  quit 1
end
let peaking = gain_top - gain_1k
echo "amp2_gain_db = $&gain_1k"
echo "amp2_highcut_spike_hz = $&cut_spike"
echo "amp2_peaking_db = $&peaking"

* ------------------------------------------------------------------
* field-potential setting
* ------------------------------------------------------------------
alter vband dc = $supply_volts
op
let vcm_error = abs(v(vcm) - v(VDD)/2)
let sum_error = abs(v(xamp.sum) - v(vcm))
let out_error = abs(v(OUT) - v(vcm))
let band_error = abs(v(xamp.band_p) - v(VDD))
echo "field-potential setting: vcm $&v(vcm) V, summing node $&v(xamp.sum) V, OUT $&v(OUT) V, band_p $&v(xamp.band_p) V"
if (vcm_error > 0.02) or (sum_error > 0.02) or (out_error > 0.02) or (band_error > 0.05)
  echo "operating point check failed in the field-potential setting"
  quit 1
end

ac dec 100 1 1meg
let gain_db = db(v(OUT) / v(in))
let gain_20 = -1e30
let cut_lfp = -1e30
meas ac gain_20 find gain_db at=20
if gain_20 < -1e29
  echo "measure gain_20 of the field-potential setting failed"
  quit 1
end
let limit = gain_20 - 3
meas ac cut_lfp when gain_db=$&limit fall=last
if cut_lfp < -1e29
  echo "measure cut_lfp of the field-potential setting failed"
  quit 1
end
echo "amp2_highcut_lfp_hz = $&cut_lfp"

* ------------------------------------------------------------------
* output noise, spike setting, in driven from 1 Ohm
* ------------------------------------------------------------------
alter vband dc = 0
alter rpre resistance = 1
noise v(OUT) vpre dec 20 1 10k 1
let noise_out = onoise_total * 1e6
echo "amp2_noise_out_uv = $&noise_out"
.endc

.end
