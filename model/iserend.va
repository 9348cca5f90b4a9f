// iserend behavioural model

`include "constants.vams"
`include "disciplines.vams"

module iserend_model(iin, ienv, ibias, vc, outp, outn, vdd, vss);
    inout iin, ienv, ibias, vc, outp, outn, vdd, vss;
    electrical iin, ienv, ibias, vc, outp, outn, vdd, vss;

    // gain law of each preamp half, positive and negative
    parameter real aw_p = 0.5 from (0:inf);
    parameter real kappa_p = 0.9 from [0:inf);
    parameter real epsilon_0_p = 1 from (0:1];
    parameter real epsilon_v_p = 0 from [0:inf);
    parameter real iknee_p = 100e-6 from (0:inf);
    parameter real aw_n = 0.5 from (0:inf);
    parameter real kappa_n = 0.9 from [0:inf);
    parameter real epsilon_0_n = 1 from (0:1];
    parameter real epsilon_v_n = 0 from [0:inf);
    parameter real iknee_n = 100e-6 from (0:inf);

    // envelope at which the gain law is taken
    parameter real ienv_ref = 60e-9 from (0:inf);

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

    // One half: slope A at the reference idle, a power of its current about it, then the knee
    analog function real half;
        input current, reference, gain, epsilon, knee;
        real current, reference, gain, epsilon, knee, ideal;
        begin
            ideal = gain*reference*pow(current/reference, epsilon)/epsilon;
            half = ideal/sqrt(1 + (ideal/knee)*(ideal/knee));
        end
    endfunction

    // IQUI = IENV^2/IGAIN with IGAIN = A IBIAS/10, limited
    analog function real quiescent;
        input envelope, gain, bias, copy, limit;
        real envelope, gain, bias, copy, limit, raw;
        begin
            raw = envelope*envelope/(copy*gain*bias);
            quiescent = raw/pow(1 + pow(raw/limit, 4), 0.25);
        end
    endfunction

    real gain_p, gain_n, envelope, bias, iqui, idle, reference;
    real x, ip, in, op, on, drive_p, drive_n, vcm;

    analog begin
        // gain law A = Aw exp(kappa_s VC/UT) of each half
        gain_p = aw_p*limexp(kappa_p*V(vc, vss)/$vt);
        gain_n = aw_n*limexp(kappa_n*V(vc, vss)/$vt);

        // processor, its gain simulator a copy of the positive half
        I(ienv, vss) <+ V(ienv, vss)/rsense;
        I(ibias, vss) <+ V(ibias, vss)/rsense;
        envelope = max(V(ienv, vss)/rsense, 1e-12);
        bias = max(V(ibias, vss)/rsense, 1e-12);
        iqui = quiescent(envelope, gain_p, bias, gain_copy, ilimit);

        // split: Ip In = ksplit IQUI^2, Ip - In is the input current
        idle = sqrt(ksplit)*iqui;
        x = (V(iin, vss) - V(vdd, vss)/2)/(nsplit*$vt);
        ip = idle*limexp(x);
        in = idle*limexp(-x);
        I(iin, vss) <+ ip - in + cin*ddt(V(iin, vss));

        // halves, their law taken at the idle that the reference envelope gives
        reference = gsplit*sqrt(ksplit)*quiescent(ienv_ref, gain_p, bias, gain_copy, ilimit);
        op = half(gsplit*ip, reference, gain_p, max(epsilon_0_p - epsilon_v_p*V(vc, vss), 0.2), iknee_p);
        on = half(gsplit*in, reference, gain_n, max(epsilon_0_n - epsilon_v_n*V(vc, vss), 0.2), iknee_n);

        // x100 mirrors into the bridge, each driver saturating against its rail
        drive_p = bmirror*op;
        drive_n = bmirror*on;
        I(vdd, outp) <+ drive_p*(1 - limexp(-max(V(vdd, outp), 0)/vknee_p));
        I(outn, vss) <+ drive_p*(1 - limexp(-max(V(outn, vss), 0)/vknee_n));
        I(vdd, outn) <+ drive_n*(1 - limexp(-max(V(vdd, outn), 0)/vknee_p));
        I(outp, vss) <+ drive_n*(1 - limexp(-max(V(outp, vss), 0)/vknee_n));

        // common-mode loop, a common current at both outputs
        // Its conductance is the model's own, stiff enough to hold VDD/2.
        vcm = (V(outp, vss) + V(outn, vss))/2 - V(vdd, vss)/2;
        I(outp, vss) <+ gcm*vcm;
        I(outn, vss) <+ gcm*vcm;
    end
endmodule
