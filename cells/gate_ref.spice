* ----------------------------------------------------------------------------
* gate_ref.spice    gate-drive reference of the held mode
* ----------------------------------------------------------------------------
* The held mode (GDRIVE = 1) ties the gate drive of the pseudo-resistor
* stacks to the stack device itself (the architecture, section 9.1):
*
*   VCOARSE = vcm - VSG_rep - V_off,  vg = VCOARSE + code x I_P x Rload / 12
*
* VSG_rep is the source-gate voltage of 48 stack devices in parallel on vcm
* at I_rep, a fixed fraction of a PTAT current, and V_off = I_off x R_off is
* a PTAT offset of about 19 DAC steps. With D = code x step - V_off, a stack
* device then carries (I_rep / 48) exp(-D / (n UT)): UT, |VT| and VDD
* cancel, and the trimmed code sits at D = 0.11 V to 0.17 V.
*
* Four parts:
* - PTAT core: a weak-inversion beta multiplier, I_c = n UT ln 8 / R_P,
*   0.34 uA at tt, with a start-up that takes a few nA once started.
* - Outputs, all unit-device copies of the core: I_P = 2 I_c sunk from the
*   DAC's reference diode (dac_ref), whose Rref the DAC switches off, so the
*   DAC step is I_P x Rload / 12 (7.7 mV at tt, PTAT); I_off = I_c / 2 into
*   R_off; I_rep = I_c / 896 into the replica.
* - Replica of the stack device, diode-connected on vcm, with MIM on its
*   node against noise.
* - Buffer: a PMOS-input OTA whose output drives an NMOS sink from VCOARSE
*   to VSS, Miller-compensated from the sink's gate to VCOARSE. The DAC
*   always returns current into VCOARSE (3.5 uA at tt), so the sink only
*   sinks. Its inverting input is fbk = VCOARSE + V_off, so vcm is not loaded.
*
* NMOS sinks and the cascode of M2 hold their drains still against VDD: an
* error of 1 % in I_P moves D by 1 % of code x step, about 8 % of the low
* cut-off, so the supply reaches I_P and V_off only through the cascodes.
* GDRIVE = 0 (the specification's mode): the core's gates are pulled to
* their rails, so every copy is off, the OTA and the sink are off, and
* VCOARSE and dac_ref see only off devices (26 pA at most, at 70 C).
* Supply 1.7 V to 1.9 V; draw 1.3 uA at tt in the held mode, 0.05 nA or
* less off.
* Sizes and figures: "gate_ref, the held mode's gate drive".
*
* Place the NMOS units of M1, M2 and the dac_ref sink in one common-centroid
* array with dummies, the PMOS units likewise; the replica devices beside
* the stacks, in their orientation; R_P and R_off as segments of one width.

.subckt gate_ref GDRIVE vcm VCOARSE dac_ref VDD VSS

* mode buffer: two inverters, gd = GDRIVE and gd_n its inverse. L = 1 um
* keeps their leakage in the off mode to tens of pA at 70 C (18 nA at
* L = 0.15 um)
xbuf1_n gd_n GDRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1_p gd_n GDRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2_n gd   gd_n   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p gd   gd_n   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- PTAT core -------------------------------------------------------------
* PMOS units W/L 2/8 (long, for output resistance and matching): the diode
* Pa (2 units) on pg and its copy Pb (2 units) into M1, 0.34 uA each at tt,
* moderate inversion

xpa_0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_0 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_1 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS units W/L 4/2: M1 4 units, diode; M2 32 units (K = 8, ln K = 2.08,
* so a mirror error of 1 % moves I_c by 0.5 %), in weak inversion
xm1_0 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_00 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_01 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_02 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_03 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_04 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_05 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_06 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_07 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_08 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_09 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_10 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_11 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_12 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_13 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_14 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_15 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_16 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_17 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_18 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_19 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_20 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_21 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_22 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_23 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_24 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_25 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_26 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_27 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_28 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_29 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_30 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_31 m2x n1 nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode of M2, 8 units on vcas: pg moves with VDD, m2x does not
xm2c_0 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_1 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_2 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_3 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_4 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_5 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_6 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_7 pg vcas m2x VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_P, 2 x 88 um of res_high_po 0.35 um (about 176 kOhm), segments of the
* width of the DAC's load: I_c = n UT ln 8 / R_P
xrp_0 nr rp_1 VSS sky130_fd_pr__res_high_po_0p35 l=88
xrp_1 rp_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=88

* cascode bias: 1 PMOS unit (I_c / 2) into two nfet 1.68/8 in series,
* diode-connected, in moderate inversion: the current density of the former
* I_c / 8 into 0.42/8, so vcas stays about 0.66 V at tt, which leaves 0.1 V
* across M2 and 0.14 V across the dac_ref sink at every corner. One unit and
* no series PMOS chain: vcas and the core close a loop through M2c, and the
* former I_c / 8 chain, three floating nodes deep, let the operating point's
* gmin steps hold vcas and the core at zero current, so every operating point
* of the held channel fell back to slow true gmin stepping (failure note
* "gate_ref's operating point fell back to true gmin stepping")
xcbp_0 vcas pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn_0 vcas vcas cbn_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.68 ps=3.68
xcbn_1 cbn_1 vcas VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.68 ps=3.68

* start-up. At zero current n1 = 0, so xsu_k is off, and 3 long PMOS with
* their gates on vcm pull su up (0.5 nA to 10 nA over the corners); xsu_st
* then pulls pg down, the PMOS copies turn on and the core starts. Once it
* runs, xsu_k (one core NMOS unit, I_c / 4) holds su near VSS and xsu_st is
* off. W/L 0.42/20 has a negative pclm in the kit's ss bin, hence 0.42/10.
xsu_en su_a gd_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_pu0 su_1 vcm su_a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_pu1 su_2 vcm su_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_pu2 su vcm su_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_k  su n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu_st pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off switches of the specification's mode
xoff_pg   pg   gd   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n1   n1   gd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vcas vcas gd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_su   su   gd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- outputs ---------------------------------------------------------------
* I_P = 2 I_c from the DAC's reference diode: 8 core NMOS units, cascoded by
* 8 more on vcas, since dac_ref moves with VDD (0.49 V to 0.74 V)
xsk_0 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_1 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_2 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_3 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_4 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_5 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_6 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_7 skx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_0 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_1 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_2 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_3 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_4 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_5 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_6 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xskc_7 dac_ref vcas skx VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_off = I_c / 2 (one PMOS unit) through R_off, 8 x 99 um of res_high_po 0.35 um,
* from fbk to VCOARSE: V_off about 19 steps of the DAC, PTAT
xioff_0 fbk pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xroff_0 fbk ro_1 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_1 ro_1 ro_2 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_2 ro_2 ro_3 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_3 ro_3 ro_4 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_4 ro_4 ro_5 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_5 ro_5 ro_6 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_6 ro_6 ro_7 VSS sky130_fd_pr__res_high_po_0p35 l=99
xroff_7 ro_7 VCOARSE VSS sky130_fd_pr__res_high_po_0p35 l=99

* I_rep = I_c / 896 by unit ratios only, so that no threshold difference of
* two geometries enters: 8 PMOS units in series (I_c / 16) into an NMOS diode of
* 8 units W/L 2/4 in parallel, copied by 7 such units in series (/ 56):
* 0.37 nA at tt, 7.8 pA a replica device, in deep weak inversion
xdvp_0 dvp_1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_1 dvp_2 pg dvp_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_2 dvp_3 pg dvp_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_3 dvp_4 pg dvp_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_4 dvp_5 pg dvp_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_5 dvp_6 pg dvp_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_6 dvp_7 pg dvp_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvp_7 nd pg dvp_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_0 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_1 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_2 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_3 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_4 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_5 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_6 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvd_7 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_0 vrep nd dvn_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_1 dvn_1 nd dvn_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_2 dvn_2 nd dvn_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_3 dvn_3 nd dvn_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_4 dvn_4 nd dvn_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_5 dvn_5 nd dvn_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvn_6 dvn_6 nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_nd nd gd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- replica -----------------------------------------------------------------
* 48 stack devices (cells/pseudo_resistor.spice: W/L 0.42/10, one contacted
* diffusion each side), diode-connected, source and well on vcm
xrep_00 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_01 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_02 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_03 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_04 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_05 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_06 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_07 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_08 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_09 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_10 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_11 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_12 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_13 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_14 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_15 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_16 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_17 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_18 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_19 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_20 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_21 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_22 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_23 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_24 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_25 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_26 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_27 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_28 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_29 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_30 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_31 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_32 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_33 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_34 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_35 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_36 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_37 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_38 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_39 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_40 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_41 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_42 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_43 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_44 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_45 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_46 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_47 vrep vrep vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.8 pF MIM: the replica node has about 90 MOhm (n UT / I_rep), so the cap
* ends the band of its noise near 1 kHz
xcrep vrep VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- buffer ----------------------------------------------------------------
* OTA: tail of 1 PMOS unit (I_c / 2); PMOS pair of two units W/L 2/4 a
* side, A B B A in the drawing (common centroid), with its well on the
* tail, for inputs near 0.2 V to 0.5 V; NMOS mirror W/L 2/4. fbk on the
* diode side, vrep on the output side: VCOARSE up, out up, the sink sinks
* more. The pair sits in weak inversion (85 nA a side at tt), so its gm does
* not grow with W; the second unit halves the offset's variance, which
* reaches VCOARSE directly. Units of W 1 would fall in another model bin of
* the kit, whose operating point in the off state at slow did not converge
* (failure note "gate_ref's drawn pair in the W 1 bin")
xtail_0 tail pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_f_a od  fbk  tail tail sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_f_b od  fbk  tail tail sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_r_a out vrep tail tail sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_r_b out vrep tail tail sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_f od  od VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_r out od VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_out out gd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink from VCOARSE, W/L 4/1: 3.5 uA at tt, 2.9 uA to 4.6 uA over the
* corners, in weak to moderate inversion with 0.1 V or more across it
xsink VCOARSE out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, 1.8 pF MIM from the sink's gate to VCOARSE: the OTA's
* gm over Cc sets the loop's unity gain well below the pole of the DAC's
* 10 pF on vg behind 138 kOhm
xcc out VCOARSE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drawn (layout/gate_ref.tcl): the extraction gives the wiring, so the
* estimates of the wire loads are gone
.ends gate_ref
