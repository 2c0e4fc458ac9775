`include "disciplines.vams"
`include "constants.vams"

// logic level of a control input, smooth around half the supply
`define on(node) (0.5*(1.0 + tanh((V(node, vss) - 0.5*V(vdd, vss))/vlogic)))

// output swing: linear between the rails, bent over 20 mV at each
`define rail(v) ((v) - softplus((v) - out_high) + softplus(out_low - (v)))

module akagate_model(vdd, vss, inp, inn, ref, out, pd, hold, gr, pr, ps, bal, rdy);
    inout vdd, vss, inp, inn, ref, out, pd, hold, gr, pr, ps, bal, rdy;
    electrical vdd, vss, inp, inn, ref, out, pd, hold, gr, pr, ps, bal, rdy;

    // bias state (0 off, 1 running), ready timer (1 at bias-ready), vfg
    electrical bias, ready, vfg;

    // input buffers: plates, floating gates, first-stage integrator, second pole, output
    electrical xs1, xa1, xc1, fgp1, fgn1, m1, q1, o1;
    electrical xs2, xa2, xc2, fgp2, fgn2, m2, q2, o2;

    // difference stage: network nodes, integrator, second pole
    electrical p, n, ret, m3, q3;

    // bias and ready delay
    parameter real t_start = 0.5e-6 from (0:inf);
    parameter real t_ready = 2.3e-6 from (0:inf);
    parameter real t_clear = 20e-9 from (0:inf);
    parameter real vfg_ratio = 0.64 from (0:1);
    parameter real r_vfg = 2e3 from (0:inf);

    // capacitor array of each buffer
    parameter real cs = 40e-12 from (0:inf);
    parameter real ca = 24e-12 from (0:inf);
    parameter real cc = 16e-12 from (0:inf);
    parameter real cb = 20e-12 from (0:inf);
    parameter real cg = 1e-12 from [0:inf);
    parameter real c_plate = 0.2e-12 from (0:inf);

    // switches: gate reset, plate transmission gates, network return
    parameter real r_gate = 2e3 from (0:inf);
    parameter real r_plate = 300 from (0:inf);
    parameter real r_ret = 2e3 from (0:inf);

    // input buffers: gate-referred dc gain, unity-gain frequency, second pole, slew, balance
    parameter real a0_buf = 3000 from (1:inf);
    parameter real ugf_buf = 5e6 from (0:inf);
    parameter real p2_buf = 20e6 from (0:inf);
    parameter real slew_buf = 5e6 from (0:inf);
    parameter real cm_buf = 3e-12 from (0:inf);
    parameter real v_bal = 0.65;
    parameter real t_bal = 2e-9 from (0:inf);
    parameter real r_bal = 5e3 from (0:inf);

    // difference stage and its network
    parameter real a0_diff = 3000 from (1:inf);
    parameter real ugf_diff = 5e6 from (0:inf);
    parameter real p2_diff = 20e6 from (0:inf);
    parameter real slew_diff = 2e6 from (0:inf);
    parameter real cm_diff = 3e-12 from (0:inf);
    parameter real r3 = 120e3 from (0:inf);
    parameter real r4 = 480e3 from (0:inf);
    parameter real r5 = 80e3 from (0:inf);

    // outputs and supply
    parameter real r_out = 100 from (0:inf);
    parameter real out_low = 0.1;
    parameter real out_high = 1.0;
    parameter real i_active = 120e-6 from [0:inf);
    parameter real i_down = 120e-9 from [0:inf);
    parameter real vlogic = 0.03 from (0:inf);
    parameter real g_leak = 1e-15 from (0:inf);

    analog function real softplus;
        input x;
        real x;
        begin
            if (x/0.02 > 40.0)
                softplus = x;
            else
                softplus = 0.02*ln(1.0 + exp(x/0.02));
        end
    endfunction

    real enable, held, gates, plates_ref, plates_signal, balance, running;
    real tail1, tail3, gm1, gm3, drive1, drive2, drive3;

    analog begin
        enable = 1.0 - `on(pd);
        held = `on(hold);
        gates = `on(gr);
        plates_ref = `on(pr);
        plates_signal = `on(ps);
        balance = `on(bal);

        // bias current, first order from EN
        I(bias) <+ ddt(t_start/ln(10.0)*V(bias)) - (enable - V(bias));
        running = max(V(bias), 0.0);

        // ready timer: charged by the bias while HOLD is low, cleared by HOLD
        I(ready) <+ ddt(V(ready)) - (1.0 - held)*running/t_ready + held*V(ready)/t_clear;
        I(rdy, vss) <+ (V(rdy, vss) - V(vdd, vss)*(1.0 - held)*0.5*(1.0 + tanh((V(ready) - 1.0)/0.01)))/1e3;

        // vfg follows REF through its driver
        I(vfg, vss) <+ (V(vfg, vss) - running*vfg_ratio*V(ref, vss))/r_vfg;

        // plates of buffer 1: REF during reset, then INP, own output, other output
        I(xs1, ref) <+ plates_ref*V(xs1, ref)/r_plate;
        I(xa1, ref) <+ plates_ref*V(xa1, ref)/r_plate;
        I(xc1, ref) <+ plates_ref*V(xc1, ref)/r_plate;
        I(xs1, inp) <+ plates_signal*V(xs1, inp)/r_plate;
        I(xa1, o1) <+ plates_signal*V(xa1, o1)/r_plate;
        I(xc1, o2) <+ plates_signal*V(xc1, o2)/r_plate;

        // plates of buffer 2
        I(xs2, ref) <+ plates_ref*V(xs2, ref)/r_plate;
        I(xa2, ref) <+ plates_ref*V(xa2, ref)/r_plate;
        I(xc2, ref) <+ plates_ref*V(xc2, ref)/r_plate;
        I(xs2, inn) <+ plates_signal*V(xs2, inn)/r_plate;
        I(xa2, o2) <+ plates_signal*V(xa2, o2)/r_plate;
        I(xc2, o1) <+ plates_signal*V(xc2, o1)/r_plate;

        // bottom-plate parasitics
        I(xs1, vss) <+ ddt(c_plate*V(xs1, vss)) + g_leak*V(xs1, vss);
        I(xa1, vss) <+ ddt(c_plate*V(xa1, vss)) + g_leak*V(xa1, vss);
        I(xc1, vss) <+ ddt(c_plate*V(xc1, vss)) + g_leak*V(xc1, vss);
        I(xs2, vss) <+ ddt(c_plate*V(xs2, vss)) + g_leak*V(xs2, vss);
        I(xa2, vss) <+ ddt(c_plate*V(xa2, vss)) + g_leak*V(xa2, vss);
        I(xc2, vss) <+ ddt(c_plate*V(xc2, vss)) + g_leak*V(xc2, vss);

        // floating gates: Cs, Ca, Cc and Cb, the pair's gate capacitance between the
        // gates, and the reset switch to vfg
        I(fgp1, xs1) <+ ddt(cs*V(fgp1, xs1));
        I(fgp1, ref) <+ ddt(cb*V(fgp1, ref));
        I(fgn1, xa1) <+ ddt(ca*V(fgn1, xa1));
        I(fgn1, xc1) <+ ddt(cc*V(fgn1, xc1));
        I(fgn1, ref) <+ ddt(cb*V(fgn1, ref));
        I(fgp1, fgn1) <+ ddt(0.5*cg*V(fgp1, fgn1));
        I(fgp1, vfg) <+ (gates/r_gate + g_leak)*V(fgp1, vfg);
        I(fgn1, vfg) <+ (gates/r_gate + g_leak)*V(fgn1, vfg);

        I(fgp2, xs2) <+ ddt(cs*V(fgp2, xs2));
        I(fgp2, ref) <+ ddt(cb*V(fgp2, ref));
        I(fgn2, xa2) <+ ddt(ca*V(fgn2, xa2));
        I(fgn2, xc2) <+ ddt(cc*V(fgn2, xc2));
        I(fgn2, ref) <+ ddt(cb*V(fgn2, ref));
        I(fgp2, fgn2) <+ ddt(0.5*cg*V(fgp2, fgn2));
        I(fgp2, vfg) <+ (gates/r_gate + g_leak)*V(fgp2, vfg);
        I(fgn2, vfg) <+ (gates/r_gate + g_leak)*V(fgn2, vfg);

        // buffers: slew-limited first stage into the Miller integrator, which follows the
        // output while BAL is high
        tail1 = running*slew_buf*cm_buf;
        gm1 = running*`M_TWO_PI*ugf_buf*cm_buf;
        drive1 = (1.0 - balance)*tail1*tanh(gm1*V(fgp1, fgn1)/max(tail1, 1e-15));
        drive2 = (1.0 - balance)*tail1*tanh(gm1*V(fgp2, fgn2)/max(tail1, 1e-15));
        I(m1, vss) <+ ddt(cm_buf*V(m1, vss)) - drive1 + (gm1/a0_buf + g_leak)*(V(m1, vss) - v_bal)
            + balance*cm_buf/t_bal*(V(m1, vss) - V(o1, vss));
        I(m2, vss) <+ ddt(cm_buf*V(m2, vss)) - drive2 + (gm1/a0_buf + g_leak)*(V(m2, vss) - v_bal)
            + balance*cm_buf/t_bal*(V(m2, vss) - V(o2, vss));

        // second pole and output stage; while BAL is high the stage is off and the output
        // rests at the balance level through r_bal, so that the plates share their charge
        // with it at the release
        I(q1, vss) <+ ddt(V(q1, vss)/(`M_TWO_PI*p2_buf)) + (1.0 - balance)*(V(q1, vss) - `rail(V(m1, vss)))
            + balance*(V(q1, vss) - V(o1, vss))*1e3;
        I(q2, vss) <+ ddt(V(q2, vss)/(`M_TWO_PI*p2_buf)) + (1.0 - balance)*(V(q2, vss) - `rail(V(m2, vss)))
            + balance*(V(q2, vss) - V(o2, vss))*1e3;
        I(o1, vss) <+ (running*(1.0 - balance)/r_out + g_leak)*(V(o1, vss) - V(q1, vss))
            + running*balance/r_bal*(V(o1, vss) - v_bal) + ddt(cm_buf*V(o1, vss));
        I(o2, vss) <+ (running*(1.0 - balance)/r_out + g_leak)*(V(o2, vss) - V(q2, vss))
            + running*balance/r_bal*(V(o2, vss) - v_bal) + ddt(cm_buf*V(o2, vss));

        // difference network: R3 from each buffer, R4 to REF and OUT, R5 to the return switch
        I(o1, p) <+ V(o1, p)/r3;
        I(o2, n) <+ V(o2, n)/r3;
        I(p, ref) <+ V(p, ref)/r4;
        I(n, out) <+ V(n, out)/r4;
        I(p, ret) <+ V(p, ret)/r5;
        I(n, ret) <+ V(n, ret)/r5;
        I(ret, vss) <+ (enable/r_ret + g_leak)*V(ret, vss);

        // difference stage
        tail3 = running*slew_diff*cm_diff;
        gm3 = running*`M_TWO_PI*ugf_diff*cm_diff;
        drive3 = tail3*tanh(gm3*V(p, n)/max(tail3, 1e-15));
        I(m3, vss) <+ ddt(cm_diff*V(m3, vss)) - drive3 + (gm3/a0_diff + g_leak)*(V(m3, vss) - V(ref, vss));
        I(q3, vss) <+ ddt(V(q3, vss)/(`M_TWO_PI*p2_diff)) + V(q3, vss) - `rail(V(m3, vss));
        I(out, vss) <+ (running/r_out + g_leak)*(V(out, vss) - V(q3, vss));

        // supply current
        I(vdd, vss) <+ i_down + (i_active - i_down)*running;
    end
endmodule
