// pa_stage: behavioural model of cielo-span's power stage, the main path of
// pa_core (nfet_01v8 common source under its g5v0d10v5 cascode, the cascode
// inside), between its gate g, its drain d and ground s. The replica and the
// cascode gate are not ports: the cascode gate is taken at its bias (vcas).
//
// Drain current, flowing from d to s:
//
//   V(gx) + tau dV(gx)/dt = V(g,s)            the gate voltage that the current follows:
//                                             a first-order lag (the cascode's source
//                                             node and the channel), internal node gx
//   v    = V(gx) - Vgq                        gate excursion from the quiescent point
//   x    = gm Ve (exp(v/Ve) - 1)              class AB transfer: slope gm at v = 0,
//                                             rising faster above it (expansion)
//   i_up = x / (1 + (x/Imax)^(2p))^(1/(2p))   x >= 0: Rapp limit, at most Imax above Iq
//   i_dn = x / (1 + (|x|/Iq)^(2q))^(1/(2q))   x <  0: Rapp limit, at most Iq below Iq
//                                             (the stage cuts off at zero current)
//   i_g  = Iq + i_up or Iq + i_dn             the current that the gate asks for
//   u    = V(d,s) - Vsat
//   veff = (u + sqrt(u^2 + Vsm^2)) / 2        smooth max(u, 0)
//   f_d  = tanh(veff / Vk)                    drain limit: 1 well above the floor,
//          (1 + lam (V(d,s) - Vdq))           0 as the drain reaches Vsat; the
//                                             plateau's slope about the quiescent drain
//   I(d,s) = i_g f_d + Cout dV(d,s)/dt
//   I(g,s) = Cin dV(g,s)/dt
//
// The drain limit is the voltage limit of the dual-band LCL network's design
// ("Dual-band impedance transformation networks for integrated power
// amplifiers", Wolf et al., 2016): the drain swings at most V_DC - V_sat
// below its DC level. Below Vsat the cascode, then the common-source device,
// leave saturation and the current folds back.
//
// Continuous-time only (no events, no delays): the model runs in ngspice
// through OpenVAF's OSDI. Parameters default to a first fit of the drawn,
// extracted core at tt, 27 C, vcas 2.26 V; the model bench (benches/model.py)
// fits them again at each corner (model/fit.py on its records of pa_core
// alone) and places the model with that card.
`include "constants.vams"
`include "disciplines.vams"

module pa_stage(g, d, s);
    inout g, d, s;
    electrical g, d, s;
    electrical gx;                                // internal: the lagged gate voltage

    // ---- quiescent point ----
    parameter real Vgq = 0.7301 from (0:1.8);     // V: gate voltage at which the stage carries Iq
    parameter real Iq = 12e-3 from (0:inf);       // A: quiescent drain current (calibrated bias)

    // ---- AM-AM: compressive transconductance ----
    parameter real tau = 26.1e-12 from [0:inf);   // s: lag of the transconductance (8 deg at 868 MHz)
    parameter real gm = 0.1525 from (0:inf);      // S: small-signal transconductance at Iq
    parameter real Ve = 0.141 from (0:inf);       // V: expansion voltage of the class AB transfer
                                                  //    (large: linear; Iq/gm: exponential)
    parameter real Imax = 0.130 from (0:inf);     // A: largest current swing above Iq
    parameter real p = 0.89 from (0:inf);         // 1: Rapp smoothness of the upper limit
    parameter real q = 1.89 from (0:inf);         // 1: Rapp smoothness of the cut-off

    // ---- drain-voltage limit (design review R12) ----
    parameter real Vsat = -0.052 from [-1:inf);   // V: where the folded current reaches zero; the
                                                  //    knee (f_d 0.95) is at Vsat + 1.83 Vk
    parameter real Vk = 0.52 from (0:inf);        // V: width of the fold above Vsat
    parameter real lam = 0.018 from [-1:1];       // 1/V: relative slope of the current's plateau
    parameter real Vdq = 3.162 from (0:inf);      // V: quiescent drain voltage, where f_d is the fold alone
    parameter real Vsm = 0.02 from (0:inf);       // V: smoothing of max(V(d,s) - Vsat, 0)

    // ---- capacitances ----
    parameter real Cin = 2.01e-12 from [0:inf);   // F: gate input capacitance (g to s)
    parameter real Cout = 0.660e-12 from [0:inf); // F: drain output capacitance (d to s)

    real v, ve, x, ig, u, veff, fd;

    analog begin
        // gx: V(gx) - V(g,s) + tau dV(gx)/dt = 0, through a 1 S conductance
        I(gx, s) <+ V(gx, s) - V(g, s);
        I(gx, s) <+ tau * ddt(V(gx, s));
        v = V(gx, s) - Vgq;
        // exp argument limited: 40 is far outside any gate swing of the stage
        ve = v / Ve;
        if (ve > 40.0)
            ve = 40.0;
        x = gm * Ve * (exp(ve) - 1.0);
        if (x >= 0.0)
            ig = Iq + x / pow(1.0 + pow(x / Imax, 2.0 * p), 0.5 / p);
        else
            ig = Iq + x / pow(1.0 + pow(-x / Iq, 2.0 * q), 0.5 / q);
        u = V(d, s) - Vsat;
        veff = 0.5 * (u + sqrt(u * u + Vsm * Vsm));
        fd = tanh(veff / Vk) * (1.0 + lam * (V(d, s) - Vdq));
        I(d, s) <+ ig * fd + Cout * ddt(V(d, s));
        I(g, s) <+ Cin * ddt(V(g, s));
    end
endmodule
