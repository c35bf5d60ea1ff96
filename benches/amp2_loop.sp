amp2 loop gain at the out/fb split, spike and field-potential settings
* ----------------------------------------------------------------------------
* amp2_loop.sp    amp2 loop gain, both settings
* ----------------------------------------------------------------------------
* Conditions: VDD = {vdd}; IBIAS 1 uA from a current source with 100 MOhm in
* parallel, through the bias block; the vcm block; BAND from 0 V or {vdd}
* through 1 kOhm; 2.5 pF on OUT. The preamp output that drives R1 is a
* high-impedance node near its crossover, modelled as 5 MOhm to a bench
* source at VDD/2.
*
* The loop is broken between the OTA output (out) and the feedback network
* (fb) by Tian's method: a series voltage probe and a shunt current probe,
* each driven alone, so that the loading on both sides of the break counts.
* The voltage run gives Tv = -v(out)/v(fb). The current run injects 1 A into
* out, of which i flows on through vt into fb, and gives Ti = (1 - i)/i.
* Then T = (Tv Ti - 1)/(Tv + Ti + 2), and the closed loop goes as 1/(1 + T). T is written as frequency, real, imaginary to
* loop_spike.txt (BAND = 0) and loop_lfp.txt (BAND = 1) in the run folder.
* Each file is written only after the operating point has been checked:
* the summing node within 20 mV of vcm and vcm within 20 mV of VDD/2.
* The channel's mode (GDRIVE) does not reach amp2, which holds no gate_ref
* or trim_dac, so both configurations run this deck alike; the few nA that
* gate_ref's replica draws from vcm in the held mode are left out.

* supply and bias, the sinks for the preamp and the DAC returned to VDD
vdd       VDD      0        {vdd}
iibias    VDD      IBIAS    1u
ribias    VDD      IBIAS    100meg
xbias     IBIAS    VDD      ib_amp2  VDD 0 bias
xvcm      vcm      VDD      0        vcm

* preamp output stand-in
vpre      pre_dc   0        {vdd/2}
rpre      pre_dc   pre_out  5meg

* band select through the pin's source impedance
vband     band_src 0        0
rband     band_src BAND     1k

* device under test
xamp      pre_out  out      fb       BAND vcm ib_amp2 VDD 0 amp2
cload     out      0        2.5p

* loop probes: vt carries v(fb) - v(out), it injects into out
vt        fb       out      dc 0 ac 0
it        0        out      dc 0 ac 0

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
let sum_error = abs(v(xamp.sum) - v(vcm))
let vcm_error = abs(v(vcm) - v(VDD)/2)
echo "spike setting: vcm $&v(vcm) V, summing node $&v(xamp.sum) V, OUT $&v(out) V"
if (sum_error > 0.02) or (vcm_error > 0.02)
  echo "operating point check failed in the spike setting"
  quit 1
end

alter vt acmag = 1
alter it acmag = 0
ac dec 40 1 1g
set voltage_plot = $curplot
let tv = -v(out)/v(fb)

alter vt acmag = 0
alter it acmag = 1
ac dec 40 1 1g
let forward = -i(vt)
let ti = (1 - forward)/forward
let tv = {$voltage_plot}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_spike.txt tloop

* ------------------------------------------------------------------
* field-potential setting
* ------------------------------------------------------------------
alter vt acmag = 0
alter it acmag = 0
alter vband dc = $supply_volts
op
let sum_error = abs(v(xamp.sum) - v(vcm))
let vcm_error = abs(v(vcm) - v(VDD)/2)
echo "field-potential setting: vcm $&v(vcm) V, summing node $&v(xamp.sum) V, OUT $&v(out) V"
if (sum_error > 0.02) or (vcm_error > 0.02)
  echo "operating point check failed in the field-potential setting"
  quit 1
end

alter vt acmag = 1
alter it acmag = 0
ac dec 40 1 1g
set voltage_plot = $curplot
let tv = -v(out)/v(fb)

alter vt acmag = 0
alter it acmag = 1
ac dec 40 1 1g
let forward = -i(vt)
let ti = (1 - forward)/forward
let tv = {$voltage_plot}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_lfp.txt tloop
.endc

.end
