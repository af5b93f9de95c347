`include "constants.vams"
`include "disciplines.vams"

module vco_model(OUTP, OUTN, VDD, VSS, VTUNE, B0, B1, B2, PD, IREF, VREF, ENV);
inout OUTP, OUTN, VDD, VSS, VTUNE, B0, B1, B2, PD, IREF, VREF, ENV;
electrical OUTP, OUTN, VDD, VSS, VTUNE, B0, B1, B2, PD, IREF, VREF, ENV;
electrical coil, pdf, hold, gvb, det, dcm, bias, rec, ea1, ea2, gate;

// defaults: the tt fit, typed from the model_parameters.txt that `signoff sim signoff/vco.toml model --corner tt` writes
// coil with its feed lines, as ip/vco_ind.sp and ip/vco_feed.sp at 27 C
parameter real l = 2.09167e-09 from (0:inf);
parameter real rl = 2.964 from [0:inf);

// tank capacitance
parameter real cfix = 1.67169e-12 from (0:inf);
parameter real cvar = 1.94203e-13 from [0:inf);
parameter real vcv = 0.56049;
parameter real wcv = 0.153021 from (0:inf);
parameter real cb0 = 8.54032e-14 from [0:inf);
parameter real cb1 = 1.70548e-13 from [0:inf);
parameter real cb2 = 3.41324e-13 from [0:inf);
parameter real kcdd = 6.36675e-15;
parameter real vddn = 1.2 from (0:inf);
parameter real kci = 3.98596e-11;
parameter real iwork = 0.000805274 from [0:inf);

// tank loss and core
parameter real gloss = 0.000442587 from [0:inf);
parameter real gbank = 4.39158e-05 from [0:inf);
parameter real kgm = 0.648808 from (0:inf);
parameter real pgm = 0.651243 from (0:2];
parameter real klim = 1.37903 from (0:inf);
parameter real vcm = 0.288053;
parameter real gcm = 0.01 from (0:inf);

// varactor bias bypass: closed in power-down and for tbyp after it, when it loads the tank
// with gbyp and brings the gates back from the common-mode step at release over taug
parameter real tbyp = 1.9647e-07 from (0:inf);
parameter real gbyp = 5.93746e-05 from [0:inf);
parameter real kgc = 0.845991 from [0:1];
parameter real taug = 1.33024e-08 from (0:inf);

// tail current and its gate filter
parameter real ispec = 1.61889e-05 from (0:inf);
parameter real vt0 = 0.329793;
parameter real vslope = 0.0524855 from (0:inf);
parameter real istack = 0.00171707 from (0:inf);
parameter real kstack = 0.000947456 from [0:inf);
parameter real tauf = 2.01034e-09 from (0:inf);

// detector output against differential vpp
parameter real d0 = -0.0917403;
parameter real d1 = 0.0828663;
parameter real d2 = 0.0430046;
parameter real vref0 = 0.9 from (0:inf);
parameter real rvref = 30e3 from (0:inf);
parameter real taud = 2.27907e-09 from (0:inf);

// detector common mode: held at vdpd in power-down, lifted by dlift at release as the error
// amplifier's input pair comes on, and slewing down to vdw from tdly after release
parameter real vdpd = 0.880394;
parameter real vdw = 0.279987;
parameter real dslew = 2.14981e+07 from (0:inf);
parameter real dlift = 0.128966;
parameter real tdly = 1.40142e-08 from (0:inf);

// error amplifier, on the tail's source-gate voltage
parameter real uos = 0.000496291;
parameter real a0 = 1828.91 from (0:inf);
parameter real p1 = 6151.52 from (0:inf);
parameter real p2 = 5.80244e+08 from (0:inf);
parameter real slewrate = 3.83082e+06 from (0:inf);
parameter real vsgm = 0.698532;
parameter real vsglo = 0.1;
parameter real vsghi = 1.1;

// release: the input stage lacks headroom until the detector's common mode falls below vhead,
// and recovers over trec, while the output drifts at rdrift from the level that N1 held
parameter real vhead = 0.309987;
parameter real trec = 1.09816e-08 from (0:inf);
parameter real rdrift = 1.54091e+06;
parameter real vsgrel = 0.71652;

// power-down
parameter real vsgpd = 0.862303;
parameter real tpd = 0.2e-9 from (0:inf);
parameter real tpre = 1e-9 from (0:inf);
parameter real ibias = 0.2e-3 from [0:inf);
parameter real ipd = 1e-6 from [0:inf);

// inputs and state scaling
parameter real vlogic = 0.05 from (0:inf);
parameter real riref = 60e3 from (0:inf);
parameter real rs = 1e3 from (0:inf);

real vdd, vd, vc, vt, il, b0, b1, b2, pdin, pdv, ct, z0, env, a, u, h, byp, vg, sb, biased;
real tau1, vsat, e, rate, up, down, x1, x2, vsg, arg, soft, itail, itn, gm, inl, icm, dc, on, r, free, stack;

analog begin
    vdd = V(VDD, VSS);
    vd = V(OUTP, OUTN);
    vc = 0.5 * (V(OUTP, VSS) + V(OUTN, VSS));
    vt = V(VTUNE, VSS);
    il = V(coil) / rs;

    // inputs as smooth logic levels
    b0 = 0.5 * (1 + tanh((V(B0, VSS) - 0.5 * vdd) / vlogic));
    b1 = 0.5 * (1 + tanh((V(B1, VSS) - 0.5 * vdd) / vlogic));
    b2 = 0.5 * (1 + tanh((V(B2, VSS) - 0.5 * vdd) / vlogic));
    pdin = 0.5 * (1 + tanh((V(PD, VSS) - 0.5 * vdd) / vlogic));
    I(pdf) <+ V(pdf) - pdin + tpd * ddt(V(pdf));
    pdv = min(max(V(pdf), 0), 1);

    // bypass release delay: an RC from release that opens the bypass at half way, tbyp after it
    h = V(hold);
    I(hold) <+ 1e-9 * (ddt(h) - (1 - pdv) * (1 - h) * `M_LN2 / tbyp + pdv * h / tpre);
    byp = 0.5 * (1 - tanh((h - 0.5) / 0.005));

    // varactor gates against VREF, moved by the tank's common mode through the coupling
    vg = V(gvb);
    I(gvb) <+ 1e-9 * (ddt(vg) - kgc * ddt(vc) + byp * vg / taug);

    // envelope, from the tank's energy at the working capacitance
    z0 = sqrt(l / (cfix + 0.5 * cvar + cb0 * b0 + cb1 * b1 + cb2 * b2));
    env = 2 * sqrt(vd * vd + z0 * z0 * il * il + 1e-12);

    // tail filter and current, limited by the pair's stack at small swing
    I(gate) <+ V(gate) - V(ea2) + tauf * ddt(V(gate));
    vsg = V(gate);
    arg = (vsg - vt0) / vslope;
    soft = (arg > 40) ? arg : ln(1 + exp(arg));
    free = ispec * soft * soft;
    stack = istack + kstack * env;
    itail = (1 - pdv) * free / pow(1 + pow(free / stack, 3), 1.0 / 3);

    // tank: the varactor sees its gate bias from VREF against VTUNE
    ct = cfix + 0.5 * cvar * (1 - tanh((vt - vg - V(VREF, VSS) + vref0 - vcv) / wcv))
        + cb0 * b0 + cb1 * b1 + cb2 * b2 + kcdd * (vdd - vddn) + kci * (itail - iwork);
    I(coil) <+ (l * ddt(il) + rl * il - vd) / rs;

    // core: loss and negative conductance limited by the tail current
    itn = itail + 1e-9;
    gm = kgm * pow(itn, pgm);
    inl = -klim * itn * tanh(gm * vd / (klim * itn));
    I(OUTP, OUTN) <+ ct * ddt(vd) + il + (gloss + gbank * (b0 + 2 * b1 + 4 * b2) + byp * gbyp) * vd + inl;

    // common mode, near VSS in power-down
    icm = gcm * (vc - (1 - pdv) * vcm);
    I(OUTP, VSS) <+ 0.5 * icm;
    I(OUTN, VSS) <+ 0.5 * icm;

    // loop states are written as currents scaled by 1 ns, to keep their residuals near the circuit's
    // detector
    a = env * vref0 / max(V(VREF, VSS), 0.1);
    I(det) <+ V(det) - (d0 + d1 * a + d2 * a * a) + taud * ddt(V(det));
    u = V(det);

    // detector common mode, held until the detector's bias is up tdly after release
    sb = V(bias);
    I(bias) <+ 1e-9 * (ddt(sb) - (1 - pdv) * (1 - sb) * `M_LN2 / tdly + pdv * sb / tpre);
    biased = 0.5 * (1 + tanh((sb - 0.5) / 0.005));
    dc = V(dcm);
    I(dcm) <+ 1e-9 * (ddt(dc) + (1 - pdv) * biased * dslew * tanh((dc - vdw) / 0.02)
        - (1 - (1 - pdv) * biased) * (vdpd + (1 - pdv) * dlift - dc) / tpre);

    // error amplifier on the tail's source-gate voltage, held at the preset in power-down
    tau1 = 1 / (2 * `M_PI * p1);
    vsat = slewrate * tau1 / a0;
    x1 = V(ea1);
    x2 = V(ea2);
    e = u - uos;
    rate = -slewrate * tanh(e / vsat) - (x1 - vsgm) / tau1;
    up = 0.5 * (rate + sqrt(rate * rate + 1e6));
    down = rate - up;
    rate = up * 0.5 * (1 - tanh((x1 - vsghi) / 0.01)) + down * 0.5 * (1 + tanh((x1 - vsglo) / 0.01));
    on = 0.5 * (1 - tanh((dc - vhead) / 0.02));
    r = V(rec);
    I(rec) <+ 1e-9 * (ddt(r) + (1 - pdv) * on * r / trec - pdv * (1 - r) / tpre);
    rate = (1 - r) * rate + r * rdrift;
    I(ea1) <+ 1e-9 * (ddt(x1) - (1 - pdv) * rate - pdv * (vsgrel - x1) / tpre);
    I(ea2) <+ 1e-9 * (ddt(x2) - (1 - pdv) * 2 * `M_PI * p2 * (x1 - x2) - pdv * (vsgpd - x2) / tpre);

    // supply, references and envelope
    I(VDD, VSS) <+ itail + (1 - pdv) * ibias + pdv * ipd;
    I(IREF, VSS) <+ V(IREF, VSS) / riref;
    I(VREF, VSS) <+ V(VREF, VSS) / rvref;
    V(ENV, VSS) <+ env;
end
endmodule
