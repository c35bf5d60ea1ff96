// ----------------------------------------------------------------------------
// lowcut.va    low cut-off of one channel against trim code and temperature
// ----------------------------------------------------------------------------
// A behavioural model of the preamplifier's low cut-off, after the plan of
// the architecture, section 7:
//
//   f       = 1 / (2 pi R(VG, T) Ceff)
//   VG      = VC(T) + VOFF + D(T) sum_k b_k dV_k
//   VC      = VCOARSE in the specification's mode (HELD = 0), and in the
//             held mode (HELD = 1) VCM - VSG_rep, the gate of a replica of
//             the stack device on VCM carrying the PTAT current IREP T/TNOM,
//             with VSG_rep from the device's own law in weak inversion
//             (I = UT g); gate_ref's PTAT offset below the replica is a
//             factor on that current, so IREP holds it too; KVC (T - TNOM)
//             is added, the drift of gate_ref's node that the law leaves
//   D       = 1 + TCDV (T - TNOM) in the specification's mode, where the
//             DAC's unit current is (VDD - VSG)/Rref; T/TNOM (1 + TCDV
//             (T - TNOM)) in the held mode, where it is gate_ref's PTAT
//             current I_P, and TCDV is the drift left after T/TNOM
//   R       = the transresistance of the five-device pseudo-resistor stack,
//             each device on the subthreshold (EKV) law, with the junction
//             conductances of its inner diffusions as shunts
//   Ceff    = Cf + (Cin + Cpar) / (1 + A) + Cint
//
// Every parameter comes from block simulations at one corner (trim_dac,
// pseudo_resistor, preamp, and gate_ref in the held mode); the model bench (lenbandtrim/model.py) fits them
// and writes the .model card. The defaults below are round numbers near the
// typical corner, for a first look only.
//
// Pins: TRIM5..TRIM0 and VDD are read as voltages against VSS. A pin's bit
// weight is a logistic of its voltage about VDD/2, 10 mV wide, so it is 1 or
// 0 to within exp(-80) at the rails and the model has no threshold, event or
// timer (OpenVAF compiles those, wrongly). FC and VG
// are outputs: V(FC) is the low cut-off in Hz, V(VG) the gate voltage of the
// stacks. IN to OUT is the channel's first-order high-pass at f, with a
// mid-band gain of 1; it draws no current from IN. Where REL and CEL are
// given, IN is the far side of an electrode of REL || CEL in series with
// Cin, which adds the pole and zero
//   (1 + s REL CEL) / (1 + s REL (CEL + Cin))
// in front of the high-pass, as in the benches' electrode; V(FC) stays the
// channel's own pole.
//
// Continuous-time only: ddt is the one operator used.

`include "constants.vams"
`include "disciplines.vams"

module lowcut(TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS, IN, OUT, FC, VG);
    inout TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS, IN, OUT, FC, VG;
    electrical TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS, IN, OUT, FC, VG;
    electrical el, lp;

    // coarse gate voltage: the pin's source, or the held mode's replica
    parameter integer held = 0;         // 1: the held mode
    parameter real vcoarse = 0.150;     // V, at the VCOARSE pin's source
    parameter real irep    = 5.0e-12;   // A, replica current a device at TNOM
    parameter real kvc     = 0.0;       // V/K, held mode: VC drift beyond the law

    // trim DAC: offset at code 0, the step of each bit
    parameter real voff    = 0.0;       // V, vg - VCOARSE at code 0
    parameter real dv0     = 8.0e-3;    // V, bit 0 (1 unit)
    parameter real dv1     = 16.0e-3;   // V, bit 1 (2 units)
    parameter real dv2     = 32.0e-3;   // V, bit 2 (4 units)
    parameter real dv3     = 64.0e-3;   // V, bit 3 (8 units)
    parameter real dv4     = 128.0e-3;  // V, bit 4 (16 units)
    parameter real dv5     = 256.0e-3;  // V, bit 5 (32 units)
    parameter real tcdv    = 0.0;       // 1/K, relative drift of every step
                                        // (held mode: beyond T/TNOM)

    // pseudo-resistor device: EKV conductance at zero drain-source voltage
    parameter real vcm  = 0.9;          // V, the stacks' DC level
    parameter real g0   = 2.0e-9;       // S, specific conductance at TNOM
    parameter real xg   = 1.5;          // temperature exponent of g0
    parameter real vt0  = 0.60;         // V, |threshold| at TNOM
    parameter real kvt  = 0.5e-3;       // V/K, fall of |threshold| with T
    parameter real n    = 1.27;         // subthreshold slope factor

    // junctions of the inner diffusions: conductance per um2 at zero bias
    parameter real gj0       = 1.2e-13; // S/um2 at TNOM
    parameter real ea        = 0.9;     // eV, activation energy of gj
    parameter real aj_inner  = 0.0882;  // um2, mid1..mid3, to the main well
    parameter real aj_well4  = 0.1218;  // um2, mid4 to the main well
    parameter real aj_far4   = 0.1218;  // um2, mid4 to the far-end well (vcm)

    // effective feedback capacitance
    parameter real cf   = 200e-15;      // F, Cf with its wiring
    parameter real cin  = 20e-12;       // F, Cin
    parameter real cpar = 1.0e-12;      // F, rest of the OTA input node
    parameter real a    = 2500;         // OTA loaded gain at low frequency
    parameter real cint = 0.0;          // F, stack's feedthrough capacitance

    // electrode in front of Cin, as in the benches; 0 leaves it out
    parameter real rel  = 0.0;          // Ohm
    parameter real cel  = 0.0;          // F

    parameter real tnom = 27;           // C, where the parameters hold

    parameter real wbit = 10e-3;        // V, width of a pin's logistic

    real tk, tn, ut, dt, drift, half, b0, b1, b2, b3, b4, b5, vc, vgate, vsg;
    real g0t, vtt, x, g1, gjt, ga_in, ga4, gc4;
    real al, be, ga, de, ytrans, r, ceff, f, tau;

    analog begin
        tk = $temperature;
        tn = tnom + `P_CELSIUS0;
        dt = tk - tn;
        ut = `P_K * tk / `P_Q;

        // VG(code): each bit's own step, so that a DNL shows
        half = V(VDD, VSS) / 2;
        b0 = 1 / (1 + exp((half - V(TRIM0, VSS)) / wbit));
        b1 = 1 / (1 + exp((half - V(TRIM1, VSS)) / wbit));
        b2 = 1 / (1 + exp((half - V(TRIM2, VSS)) / wbit));
        b3 = 1 / (1 + exp((half - V(TRIM3, VSS)) / wbit));
        b4 = 1 / (1 + exp((half - V(TRIM4, VSS)) / wbit));
        b5 = 1 / (1 + exp((half - V(TRIM5, VSS)) / wbit));
        // one device: g = g0 (T/TNOM)^xg ln^2(1 + exp((VSG - VT)/(2 n UT)))
        g0t = g0 * pow(tk / tn, xg);
        vtt = vt0 - kvt * dt;

        // coarse voltage; the replica's VSG solves IREP T/TNOM = UT g
        if (held)
            vc = vcm - vtt - 2 * n * ut * ln(exp(sqrt(irep * tk / tn / (ut * g0t))) - 1)
                 + kvc * dt;
        else
            vc = vcoarse;

        // the steps' drift: PTAT in the held mode, times 1 + TCDV dT
        if (held)
            drift = tk / tn * (1 + tcdv * dt);
        else
            drift = 1 + tcdv * dt;

        vgate = vc + voff + drift *
                (b0 * dv0 + b1 * dv1 + b2 * dv2 + b3 * dv3 + b4 * dv4 + b5 * dv5);
        vsg = vcm - vgate;
        x = (vsg - vtt) / (2 * n * ut);
        g1 = g0t * pow(ln(1 + exp(x)), 2);

        // junction shunts, gj = gj0 exp(Ea/k (1/TNOM - 1/T)) per um2
        gjt = gj0 * exp(ea / (`P_K / `P_Q) * (1 / tn - 1 / tk));
        ga_in = gjt * aj_inner;
        ga4 = gjt * aj_well4;
        gc4 = gjt * aj_far4;

        // transadmittance of the ladder a - 1 - mid1 - 2 - mid2 - 3 - mid3 -
        // 4 - mid4 - 5 - b, with b held: walk up from b, keeping each node
        // voltage as al Ib + be Va and the current toward b as ga Ib + de Va
        al = 0; be = 0; ga = 1; de = 0;
        // device 5, then mid4: shunts to the main well (a) and to vcm
        al = al + ga / g1;  be = be + de / g1;
        ga = ga + (ga4 + gc4) * al;  de = de + (ga4 + gc4) * be - ga4;
        // device 4, then mid3
        al = al + ga / g1;  be = be + de / g1;
        ga = ga + ga_in * al;  de = de + ga_in * be - ga_in;
        // device 3, then mid2
        al = al + ga / g1;  be = be + de / g1;
        ga = ga + ga_in * al;  de = de + ga_in * be - ga_in;
        // device 2, then mid1
        al = al + ga / g1;  be = be + de / g1;
        ga = ga + ga_in * al;  de = de + ga_in * be - ga_in;
        // device 1 reaches a: al Ib + be Va = Va
        al = al + ga / g1;  be = be + de / g1;
        ytrans = (1 - be) / al;
        r = 1 / ytrans;

        ceff = cf + (cin + cpar) / (1 + a) + cint;
        f = 1 / (2 * `M_PI * r * ceff);
        tau = r * ceff;

        V(FC, VSS) <+ f;
        V(VG, VSS) <+ vgate;

        // electrode pole and zero, in 1 Ohm units: el = IN (1 + s rel cel) /
        // (1 + s rel (cel + cin))
        I(el, VSS) <+ V(el, VSS) - V(IN, VSS) + rel * (cel + cin) * ddt(V(el, VSS))
                      - rel * cel * ddt(V(IN, VSS));

        // first-order high-pass at f, in 1 Ohm units: lp is the low-passed
        // signal, OUT = el - lp
        I(lp, VSS) <+ V(lp, VSS) - V(el, VSS) + tau * ddt(V(lp, VSS));
        V(OUT, VSS) <+ V(el, VSS) - V(lp, VSS);
    end
endmodule
