* ----------------------------------------------------------------------------
* amp2.spice    second amplifier, gain -2, switched band
* ----------------------------------------------------------------------------
* Inverting amplifier around amp2_ota: R1 = 10 MOhm from in to the summing
* node, R2 = 20 MOhm from there to fb, so the mid-band gain is -2 (6 dB).
* Cs across R2 sets the spike high cut-off near 14 kHz. BAND = 1 adds Clfp
* across R2 for the field-potential cut-off near 280 Hz. Clfp is switched on
* both plates, and both plates are held at vcm while it is out, so that in
* the spike setting OUT carries only the switches' off capacitance and no
* signal current reaches vcm. out (the OTA output) and fb (the top of the
* feedback network) are joined at the top level. Sized for 2.5 pF on OUT and
* for the preamp output on in. Supply 1.7 V to 1.9 V, 11 uA.
*
* R1 and R2 are ten equal segments each, so that the resistor's own
* capacitance to the substrate, carried in the kit's end capacitors, is
* spread along the line as in silicon. R2 then acts as an RC line of about
* 0.7 pF, which shows as about -0.1 pF across Cs near 14 kHz. No further
* capacitance is estimated on the resistors.

.include amp2_ota.spice

.subckt amp2 in out fb BAND vcm ib VDD VSS

* OTA, non-inverting input on vcm
xota      sum  vcm  out  ib  VDD VSS amp2_ota

* R1, 10 x 1.0 MOhm: 1004 um each, about 1 kOhm/um
xr1_seg0  in       r1_1     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg1  r1_1     r1_2     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg2  r1_2     r1_3     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg3  r1_3     r1_4     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg4  r1_4     r1_5     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg5  r1_5     r1_6     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg6  r1_6     r1_7     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg7  r1_7     r1_8     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg8  r1_8     r1_9     VSS sky130_fd_pr__res_high_po_0p35 l=1004
xr1_seg9  r1_9     sum      VSS sky130_fd_pr__res_high_po_0p35 l=1004

* R2, 10 x 2.0 MOhm: 2009 um each
xr2_seg0  sum      r2_1     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg1  r2_1     r2_2     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg2  r2_2     r2_3     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg3  r2_3     r2_4     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg4  r2_4     r2_5     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg5  r2_5     r2_6     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg6  r2_6     r2_7     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg7  r2_7     r2_8     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg8  r2_8     r2_9     VSS sky130_fd_pr__res_high_po_0p35 l=2009
xr2_seg9  r2_9     fb       VSS sky130_fd_pr__res_high_po_0p35 l=2009

* Cs, 17.85 um square, 0.651 pF in the kit's model. Magic's extraction of
* the drawn cell adds 47.7 fF from fb to sum (the metal 4 of the top plate
* over the metal 3 of the bottom plate inside the unit, which the model
* already counts, and the sum bus over the fb plate), so the extraction
* carries 0.699 pF. Sized so that the extraction gives the spike cut-off
* that 0.686 pF gave on the schematic (14.0 kHz at tt), where the crossings
* sat 4 % inside 10 kHz to 20 kHz: the schematic alone now reads about 7 %
* higher. Bottom plate on fb, the low-impedance side.
xcs       sum  fb   sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85

* Clfp, 15 x 29.7 um square, 15 x 1.787 pF = 26.8 pF in the kit's model.
* The extraction adds 1.24 pF from clfp_top to clfp_bot (the same metal 4
* over metal 3 inside each unit), 28.0 pF in all: sized so that the
* extraction gives the field cut-off that 28.0 pF gave on the schematic
* (279 Hz at tt), where the crossings sat 3.4 % inside 200 Hz to 400 Hz.
* Bottom plate on the output side.
xclfp_00  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_01  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_02  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_03  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_04  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_05  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_06  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_07  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_08  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_09  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_10  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_11  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_12  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_13  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
xclfp_14  clfp_top clfp_bot sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* series gates, on in the field-potential setting: 4 kOhm at slow, so the
* pole with the 0.8 pF bottom plate stays above 40 MHz; lvt PMOS because
* pfet_01v8 barely conducts at mid-supply and 1.7 V
xsw_sum_n  sum      band_p clfp_top VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_sum_p  sum      band_n clfp_top VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out_n  fb       band_p clfp_bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_out_p  fb       band_n clfp_bot VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold switches, on in the spike setting: both plates to vcm, minimum size,
* they carry no signal
xhold_top_n clfp_top band_n vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_top_p clfp_top band_p vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bot_n clfp_bot band_n vcm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bot_p clfp_bot band_p vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BAND buffer on the block's own supply: band_p follows BAND
xinv1_n   band_n BAND   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p   band_n BAND   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n   band_p band_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p   band_p band_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends amp2
