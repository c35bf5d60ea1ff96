lenbandtrim supply current at code 63
* ----------------------------------------------------------------------------
* supply.sp    supply current, whole channel, code 63
* ----------------------------------------------------------------------------
* Electrodes 10 kOhm + (1 nF || 100 MOhm), IBIAS 1 uA || 100 MOhm, VCOARSE
* through 100 Ohm in the specification's mode and open in the held mode,
* pins through 1 kOhm with 10 ns edges, 2.5 pF on OUT. The mode is .param
* gdrive of the configuration. The current is averaged over a transient
* after the code is applied, because a failed operating point would
* silently turn into a transient one.

.include ../cells/channel.spice
.include conditions.spice

vdd VDD 0 {vdd}

* electrodes
vin  el_in  0 dc 0
cel_in  el_in  el_in_m  1n
rel_in  el_in  el_in_m  100meg
rser_in el_in_m IN 10k
vref el_ref 0 dc 0
cel_ref  el_ref  el_ref_m  1n
rel_ref  el_ref  el_ref_m  100meg
rser_ref el_ref_m REF 10k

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

* trim code 63 applied at 10 us, 10 ns edges
vtrim5 trim5_src 0 pwl(0 0 10u 0 10.01u {vdd})
vtrim4 trim4_src 0 pwl(0 0 10u 0 10.01u {vdd})
vtrim3 trim3_src 0 pwl(0 0 10u 0 10.01u {vdd})
vtrim2 trim2_src 0 pwl(0 0 10u 0 10.01u {vdd})
vtrim1 trim1_src 0 pwl(0 0 10u 0 10.01u {vdd})
vtrim0 trim0_src 0 pwl(0 0 10u 0 10.01u {vdd})
rtrim5 trim5_src TRIM5 1k
rtrim4 trim4_src TRIM4 1k
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k
vband band_src 0 dc 0
rband band_src BAND 1k

* mode pin, GDRIVE = gdrive x {vdd} through 1 kOhm, from .param gdrive of the
* configuration's [spice] include (benches/gdrive_spec.spice or
* benches/gdrive_held.spice)
vgdrive gdrive_src 0 {gdrive * vdd}
rgdrive gdrive_src GDRIVE 1k

cout OUT 0 2.5p

xchan IN REF OUT IBIAS VCOARSE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND GDRIVE VDD 0
+ channel

.control
save i(vdd) v(xchan.vg) v(VCOARSE) v(GDRIVE)
tran 100n 60u
meas tran idd_avg avg i(vdd) from=40u to=60u
meas tran vg_end find v(xchan.vg) at=60u
meas tran vco_end find v(VCOARSE) at=60u
meas tran gdrive_end find v(GDRIVE) at=60u
let idd_ua = -idd_avg * 1e6
echo "# GDRIVE $&gdrive_end V; VCOARSE $&vco_end V, vg at code 63 $&vg_end V"
echo "idd_ua = $&idd_ua"
.endc
.end
