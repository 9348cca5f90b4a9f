// iserend behavioural model

`include "constants.vams"
`include "disciplines.vams"

module iserend_model(iin, ienv, ibias, vc, outp, outn, vdd, vss);
    inout iin, ienv, ibias, vc, outp, outn, vdd, vss;
    electrical iin, ienv, ibias, vc, outp, outn, vdd, vss;

    // gain law of a preamp half
    parameter real aw = 0.5 from (0:inf);
    parameter real kappa_s = 0.9 from (0:inf);
    parameter real epsilon_0 = 1 from (0:1];
    parameter real epsilon_v = 0 from [0:inf);
    parameter real iknee = 100e-6 from (0:inf);

    // phase splitter and the dominant pole at its input
    parameter real ksplit = 1 from (0:inf);
    parameter real gsplit = 1 from (0:inf);
    parameter real nsplit = 1.3 from (0:inf);
    parameter real cin = 3e-12 from [0:inf);

    // quiescent current processor
    parameter real gain_copy = 0.1 from (0:inf);
    parameter real ilimit = 1.5e-6 from (0:inf);

    // output stage
    parameter real bmirror = 100 from (0:inf);
    parameter real vknee_p = 0.05 from (0:inf);
    parameter real vknee_n = 0.05 from (0:inf);
    parameter real gcm = 1e-3 from (0:inf);

    // current inputs are read across small resistors
    parameter real rsense = 1e3 from (0:inf);

    real gain, envelope, bias, igain, iqui_raw, iqui, idle;
    real x, ip, in, hp, hn, hq, epsilon, wp, wn, op, on, drive_p, drive_n, vcm;

    analog begin
        // gain law A = Aw exp(kappa_s VC/UT)
        gain = aw*limexp(kappa_s*V(vc, vss)/$vt);

        // processor: IQUI = IENV^2/IGAIN, limited, with IGAIN = A IBIAS/10
        I(ienv, vss) <+ V(ienv, vss)/rsense;
        I(ibias, vss) <+ V(ibias, vss)/rsense;
        envelope = max(V(ienv, vss)/rsense, 1e-12);
        bias = max(V(ibias, vss)/rsense, 1e-12);
        igain = gain_copy*gain*bias;
        iqui_raw = envelope*envelope/igain;
        iqui = iqui_raw/pow(1 + pow(iqui_raw/ilimit, 4), 0.25);

        // split: Ip In = ksplit IQUI^2, Ip - In is the input current
        idle = sqrt(ksplit)*iqui;
        x = (V(iin, vss) - V(vdd, vss)/2)/(nsplit*$vt);
        ip = idle*limexp(x);
        in = idle*limexp(-x);
        I(iin, vss) <+ ip - in + cin*ddt(V(iin, vss));

        // each half, slope A at its idle current, then the output device's knee
        hp = gsplit*ip;
        hn = gsplit*in;
        hq = gsplit*idle;
        epsilon = max(epsilon_0 - epsilon_v*V(vc, vss), 0.2);
        wp = gain*hq*pow(hp/hq, epsilon)/epsilon;
        wn = gain*hq*pow(hn/hq, epsilon)/epsilon;
        op = wp/sqrt(1 + (wp/iknee)*(wp/iknee));
        on = wn/sqrt(1 + (wn/iknee)*(wn/iknee));

        // x100 mirrors into the bridge, each driver saturating against its rail
        drive_p = bmirror*op;
        drive_n = bmirror*on;
        I(vdd, outp) <+ drive_p*(1 - limexp(-V(vdd, outp)/vknee_p));
        I(outn, vss) <+ drive_p*(1 - limexp(-V(outn, vss)/vknee_n));
        I(vdd, outn) <+ drive_n*(1 - limexp(-V(vdd, outn)/vknee_p));
        I(outp, vss) <+ drive_n*(1 - limexp(-V(outp, vss)/vknee_n));

        // common-mode loop, a common current at both outputs
        vcm = (V(outp, vss) + V(outn, vss))/2 - V(vdd, vss)/2;
        I(outp, vss) <+ gcm*vcm;
        I(outn, vss) <+ gcm*vcm;
    end
endmodule
