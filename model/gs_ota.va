// gs_ota: behavioural model of the gs_analog OTA (core, gain boost, replica tail, bias, CMFB, power-down)

`include "constants.vams"
`include "disciplines.vams"

module gs_ota(vdda, vddd, vss, inp, inn, outp, outn, vcm, vcmi, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd);
    inout vdda, vddd, vss, inp, inn, outp, outn, vcm, vcmi, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd;
    electrical vdda, vddd, vss, inp, inn, outp, outn, vcm, vcmi, ibias, trim0, trim1, trim2, trim3, trim4, trim5, pd;
    electrical pole, lag, awake;

    // small signal
    parameter real gain_db = 87.0 from (0:200);         // DC differential gain
    parameter real gm = 4.8e-3 from (0:inf);            // transconductance of one input device (A/V)
    parameter real fp2 = 2.5e9 from (0:inf);            // non-dominant pole (Hz)
    parameter real fdoublet_pole = 620e6 from (0:inf);  // gain-boost doublet, pole (Hz)
    parameter real fdoublet_zero = 430e6 from (0:inf);  // gain-boost doublet, zero (Hz)

    // large signal
    parameter real itail = 600e-6 from (0:inf);         // tail current (A)
    parameter real vknee = 0.58 from (0:inf);           // differential output where the incremental gain is 6 dB down (V)
    parameter real knee_order = 3.3 from [1:20];        // sharpness of the gain compression
    parameter real vos = 0.0;                           // input offset at the trim code below (V)
    parameter real trim_center = 32.0;                  // trim code at which vos was taken
    parameter real trim_step = 0.45e-3;                 // offset per trim code (V)

    // ports
    parameter real cin = 100e-15 from [0:inf);          // input capacitance, each input to vss (F)
    parameter real cout = 1.0e-12 from [0:inf);         // output capacitance, each output to vss (F)
    parameter real vcmi_level = 0.42 from [0:inf);      // input common-mode level at the vcmi port (V)
    parameter real rvcmi = 2.7e3 from (0:inf);          // source resistance of vcmi (Ohm)
    parameter real vibias = 0.42 from [0:inf);          // level of the ibias input at 10 uA (V)
    parameter real rcm = 10.0 from (0:inf);             // common-mode hold, resistance of the stiff loop (Ohm)
    parameter real idda = 1.28e-3 from [0:inf);         // analog supply current (A)

    // power-down
    parameter real ipd = 0.1e-6 from [0:inf);           // analog supply current in power-down (A)
    parameter real tau_wake = 0.3e-6 from (0:inf);      // time constant of the recovery after pd falls (s)
    parameter real tau_sleep = 2e-9 from (0:inf);       // time constant of the fall into power-down (s)
    parameter real rrelease = 1e9 from (0:inf);         // pull to vss of the released outputs and bias ports (Ohm)

    real a0, ro, wp2, wdp, wdz, vid, code, idiff, iboost, vod, vocm, asleep, tau, on;

    analog begin
        a0 = pow(10.0, gain_db/20.0);
        ro = 2.0*a0/gm;
        wp2 = `M_TWO_PI*fp2;
        wdp = `M_TWO_PI*fdoublet_pole;
        wdz = `M_TWO_PI*fdoublet_zero;

        // activity, 0 in power-down and 1 when awake
        // A first-order node follows pd: it falls within a few ns and recovers with tau_wake.
        // Every drive of the outputs and bias ports and the supply current above ipd scale with it.
        asleep = 0.5*(1.0 + tanh((V(pd, vss) - 0.5*V(vddd, vss))/0.02));
        tau = asleep*tau_sleep + (1.0 - asleep)*tau_wake;
        I(awake, vss) <+ 1e-9*(V(awake, vss) - (1.0 - asleep))/tau;
        I(awake, vss) <+ 1e-9*ddt(V(awake, vss));

        // The activity is clamped to 0 to 1. Unclamped, the model bench's ac run found no
        // operating point at tt.
        on = min(max(V(awake, vss), 0.0), 1.0);

        // trim code from the digital inputs
        // A smooth threshold at half of vddd keeps the model continuous.
        code = 0.5*(1.0 + tanh((V(trim0, vss) - 0.5*V(vddd, vss))/0.02))
             + 1.0*(1.0 + tanh((V(trim1, vss) - 0.5*V(vddd, vss))/0.02))
             + 2.0*(1.0 + tanh((V(trim2, vss) - 0.5*V(vddd, vss))/0.02))
             + 4.0*(1.0 + tanh((V(trim3, vss) - 0.5*V(vddd, vss))/0.02))
             + 8.0*(1.0 + tanh((V(trim4, vss) - 0.5*V(vddd, vss))/0.02))
             + 16.0*(1.0 + tanh((V(trim5, vss) - 0.5*V(vddd, vss))/0.02));

        // input pair, slew limited by the tail
        // Each output receives half the difference of the pair's currents, at most itail/2.
        vid = V(inp, inn) - vos - trim_step*(code - trim_center);
        idiff = 0.5*itail*tanh(gm*vid/itail);

        // non-dominant pole, as a current of 1 A per volt on the pole node
        I(pole, vss) <+ V(pole, vss) - idiff;
        I(pole, vss) <+ ddt(V(pole, vss))/wp2;

        // gain-boost doublet: (1 + s/wdz)/(1 + s/wdp)
        I(lag, vss) <+ V(lag, vss) - V(pole, vss);
        I(lag, vss) <+ ddt(V(lag, vss))/wdp;
        iboost = V(pole, vss) + (wdp/wdz - 1.0)*(V(pole, vss) - V(lag, vss));

        // differential output: current into the output resistance and the load
        // The incremental output conductance is (1 + (vod/vknee)^(2 knee_order))/ro, so the
        // incremental gain falls to half at vod = vknee.
        vod = V(outp, outn);
        I(outn, outp) <+ on*iboost;
        I(outp, outn) <+ on*vod/ro*(1.0 + pow(vod*vod/(vknee*vknee) + 1e-30, knee_order)/(2.0*knee_order + 1.0));

        // ideal common-mode hold
        // The CMFB, the servo and the load gates are not modelled: a stiff loop holds the output
        // common mode at vcm and moves no differential charge.
        vocm = 0.5*(V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ on*0.5*(vocm - V(vcm, vss))/rcm;
        I(outn, vss) <+ on*0.5*(vocm - V(vcm, vss))/rcm;
        I(outp, vss) <+ V(outp, vss)/rrelease;
        I(outn, vss) <+ V(outn, vss)/rrelease;

        // port loads
        I(inp, vss) <+ cin*ddt(V(inp, vss));
        I(inn, vss) <+ cin*ddt(V(inn, vss));
        I(outp, vss) <+ cout*ddt(V(outp, vss));
        I(outn, vss) <+ cout*ddt(V(outn, vss));

        // bias ports
        I(vcmi, vss) <+ on*(V(vcmi, vss) - vcmi_level)/rvcmi + V(vcmi, vss)/rrelease;
        I(ibias, vss) <+ on*V(ibias, vss)*10e-6/vibias + V(ibias, vss)/rrelease;
        I(vdda, vss) <+ ipd + on*(idda - ipd);
    end
endmodule
