// ----------------------------------------------------------------------------
// ldo_model.va          behavioural model of the LDO150 blocks
// ----------------------------------------------------------------------------

`include "disciplines.vams"

`define SOFTPLUS(x) ((x) > 0 ? (x) + ln(1 + exp(-(x))) : ln(1 + exp(x)))
`define SIGMOID(x)  ((x) > 0 ? 1 / (1 + exp(-(x))) : exp(x) / (1 + exp(x)))

// Share of its current that an output keeps with headroom v above its knee
`define HEADROOM(v) (0.5 * (1 + tanh(((v) - 0.1) / 0.03)))

// Current into a node from an output that loses its pull-up near one rail
// and its pull-down near the other
`define LIMITED(i, up, down) (0.5 * (i) * ((up) + (down)) \
                             + 0.5 * sqrt((i) * (i) + 1e-18) * ((up) - (down)))

// ----------------------------------------------------------------------------
// Core: pass device, gate capacitance, current amplifier, Cf and the release
// and dip paths
// ----------------------------------------------------------------------------
// The pass device follows the EKV interpolation from weak inversion to
// triode, with mobility reduction. Channel-length modulation takes |vsd|,
// so the law keeps its sign in reverse.
//
// The current amplifier is a shunt-feedback stage. Cf feeds node ca, Mf1
// (gm1) sinks from n1, and Mf2 drives the gate against the cascoded source
// ib2. x1 and x2 are lagged copies of the ca and n1 voltages, which carry
// the cascode poles of the two stages. The feedback resistance between n1
// and ca falls as the scheduled current i_sched rises, and i_sched follows
// the pass current with a time constant of q_sched / i_sched, as the
// schedule's diode node does. The shunt is a device in weak inversion
// whose source is ca, so its conductance also grows e-fold for every
// n_sh * Vt that ca falls below its rest level vq. n_sh is the slope factor
// of the kit's LVT NMOS, not a fitted value.
//
// The release and dip paths are mirror images. Each has an RC coupling from
// cf_top (time constant tau, capacitance c) whose coupled voltage v is held
// on xr or xd, zero at rest. v drives a common-source stage, whose output y
// (yr, yd, in volts from its rest rail) is slewed at rate by the input
// device's current, exp((v - v_dead) / (n_path * Vt)) times the load's,
// against the load's own. Each fades within 0.1 V of its rail, so the output
// rests near its rail, and the output conductance adds y / v_early to the
// load. The output drives the gate through a source-degenerated device,
// (y - v_on) / r above its threshold. n_path is the slope factor of the
// paths' input devices, not a fitted value.
//
// The gate drives keep their currents only inside the rails, so that no
// operating point can put the gate outside them, and the cascoded sources
// on the gate fade near vin (i_knee, v_knee).

module ldo_core_model(vin, vss, gate, vout, cf_top);
    inout vin, vss, gate, vout, cf_top;
    electrical vin, vss, gate, vout, cf_top;
    electrical ca, n1, x1, x2, xs, xr, xd, yr, yd;

    // pass device
    parameter real is      = 1e-3   from (0:inf);
    parameter real vth     = 0.8;
    parameter real n       = 1.5    from (0:inf);
    parameter real lambda  = 0      from [0:inf);
    parameter real theta   = 0      from [0:inf);
    parameter real i_out   = 0;

    // gate and drain capacitance
    parameter real cgs0    = 1e-12  from [0:inf);
    parameter real cgs1    = 0;
    parameter real cgd     = 0      from [0:inf);
    parameter real cdb     = 0      from [0:inf);
    parameter real g_gate  = 0;
    parameter real i_knee  = 0      from [0:inf);
    parameter real v_knee  = 0.1    from (0:inf);

    // current amplifier
    parameter real cf      = 0.55e-12 from (0:inf);
    parameter real c1      = 50e-15   from (0:inf);
    parameter real c2      = 100e-15  from (0:inf);
    parameter real gm1     = 0.3e-3   from (0:inf);
    parameter real gm2     = 0.4e-3   from (0:inf);
    parameter real tau1    = 0.1e-9   from (0:inf);
    parameter real tau2    = 0.1e-9   from (0:inf);
    parameter real vq      = 0.6;

    // gain schedule: Rf shunted by rsh plus a conductance of i_sched / vsh
    parameter real rf      = 40e3     from (0:inf);
    parameter real rsh     = 5e3      from [0:inf);
    parameter real vsh     = 1        from (0:inf);
    parameter real q_sched = 0        from [0:inf);
    parameter real n_sh    = 1.5      from (0:inf);

    // output stage: Mf2 in moderate inversion against the source ib2
    parameter real ib2     = 40e-6    from (0:inf);
    parameter real inv     = 0        from (-20:20);
    parameter real idn_max = 1e-3     from (0:inf);

    // release path
    parameter real tau_rel     = 0.3e-6 from (0:inf);
    parameter real c_rel       = 0      from [0:inf);
    parameter real v_dead_rel  = 0.02;
    parameter real rate_rel    = 1e8    from (0:inf);
    parameter real v_early_rel = 2      from (0:inf);
    parameter real v_on_rel    = 0.4;
    parameter real r_rel       = 1e9    from (0:inf);

    // dip path
    parameter real tau_dip     = 0.3e-6 from (0:inf);
    parameter real c_dip       = 0      from [0:inf);
    parameter real v_dead_dip  = 0.02;
    parameter real rate_dip    = 1e8    from (0:inf);
    parameter real v_early_dip = 2      from (0:inf);
    parameter real v_on_dip    = 0.4;
    parameter real r_dip       = 1e9    from (0:inf);
    parameter real n_path      = 1.5    from (0:inf);

    real vsg, vsd, phi, uf, ur, veff, i_pass, i_sense, i_sched, g_fb, vslope, vn, i_mf2;
    real up, down, span, width, v_rel, v_dip, i_rel, i_dip;

    analog begin
        phi = $vt;

        // pass device
        vsg  = V(vin, gate);
        vsd  = V(vin, vout);
        uf   = (vsg - vth) / (2 * n * phi);
        ur   = (vsg - vth - n * vsd) / (2 * n * phi);
        veff = 2 * n * phi * `SOFTPLUS(uf);
        i_pass = is * (pow(`SOFTPLUS(uf), 2) - pow(`SOFTPLUS(ur), 2))
                 * (1 + lambda * sqrt(vsd * vsd + 1e-4)) / (1 + theta * veff);
        I(vin, vout) <+ i_pass;
        I(vout, vss) <+ i_out;

        // gate and drain capacitance
        I(vin, gate) <+ ddt(cgs0 * vsg + 0.5 * cgs1 * vsg * vsg);
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(vout, vss) <+ cdb * ddt(V(vout, vss));
        I(gate, vss) <+ g_gate * V(gate, vss) + i_knee * limexp(-V(vin, gate) / v_knee);

        // input stage and feedback
        I(cf_top, ca) <+ cf * ddt(V(cf_top, ca));
        I(ca, vss) <+ c1 * ddt(V(ca, vss));
        I(n1, vss) <+ c2 * ddt(V(n1, vss));

        // xs holds ln(i_sched / 1 mA)
        i_sense = 0.5 * (i_pass + sqrt(i_pass * i_pass + 1e-14));
        i_sched = 1e-3 * limexp(V(xs));
        I(xs) <+ i_sched / 1e-3 - i_sense / 1e-3;
        I(xs) <+ q_sched / 1e-3 * ddt(V(xs));
        g_fb    = 1 / rf + 1 / (rsh + vsh / (i_sched * limexp((vq - V(ca, vss)) / (n_sh * phi))));
        I(n1, ca) <+ g_fb * V(n1, ca);

        I(x1) <+ V(x1) - (V(ca, vss) - vq);
        I(x1) <+ tau1 * ddt(V(x1));
        I(n1, vss) <+ gm1 * V(x1);

        // output stage
        I(x2) <+ V(x2) - (V(n1, vss) - vq);
        I(x2) <+ tau2 * ddt(V(x2));
        vslope = 2 * ib2 * `SIGMOID(inv) / (gm2 * `SOFTPLUS(inv));
        vn     = inv + V(x2) / vslope;
        i_mf2  = ib2 * pow(`SOFTPLUS(vn) / `SOFTPLUS(inv), 2);
        i_mf2  = i_mf2 / pow(1 + pow(i_mf2 / idn_max, 4), 0.25);
        up     = `HEADROOM(V(vin, gate));
        down   = `HEADROOM(V(gate, vss));
        I(vss, gate) <+ ib2 * up - i_mf2 * down;

        // release and dip couplings
        I(xr) <+ V(xr) + tau_rel * ddt(V(xr) - V(cf_top, vss));
        I(xd) <+ V(xd) + tau_dip * ddt(V(xd) - V(cf_top, vss));
        I(cf_top, vss) <+ c_rel * ddt(V(cf_top, vss) - V(xr)) + c_dip * ddt(V(cf_top, vss) - V(xd));
        v_rel = V(xr);
        v_dip = -V(xd);

        // release and dip stages
        span  = V(vin, vss);
        width = n_path * phi;
        I(yr) <+ ddt(V(yr)) / rate_rel + `HEADROOM(V(yr)) + V(yr) / v_early_rel
                 - limexp((v_rel - v_dead_rel) / width) * `HEADROOM(span - V(yr));
        I(yd) <+ ddt(V(yd)) / rate_dip + `HEADROOM(V(yd)) + V(yd) / v_early_dip
                 - limexp((v_dip - v_dead_dip) / width) * `HEADROOM(span - V(yd));

        // release pull-up and dip pull-down
        i_rel = width * `SOFTPLUS((V(yr) - v_on_rel) / width) / r_rel;
        i_dip = width * `SOFTPLUS((V(yd) - v_on_dip) / width) / r_dip;
        I(vss, gate) <+ i_rel * up - i_dip * down;
    end
endmodule

// ----------------------------------------------------------------------------
// Error amplifier with its DC servo
// ----------------------------------------------------------------------------
// The folded cascode is a transconductance with one pole and tanh limits on
// each side. The servo adds a transconductance behind a slow pole, so the
// DC gain is the sum of both. The output fades as the gate nears vin, where
// the PMOS cascodes lose their headroom.

module ldo_error_amp_model(vin, vss, vref, vfb, gate);
    inout vin, vss, vref, vfb, gate;
    electrical vin, vss, vref, vfb, gate;
    electrical xe, xs, sv;

    parameter real gm        = 0.2e-3  from (0:inf);
    parameter real tau       = 2e-9    from (0:inf);
    parameter real i_source  = 20e-6   from (0:inf);
    parameter real i_sink    = 20e-6   from (0:inf);
    parameter real gm_servo  = 10e-3   from [0:inf);
    parameter real tau_servo = 100e-6  from (0:inf);
    parameter real g_out     = 1e-6;
    parameter real i_knee    = 0       from [0:inf);
    parameter real v_knee    = 0.1     from (0:inf);
    parameter real c_out     = 0       from [0:inf);
    parameter real c_in      = 0.15e-12 from [0:inf);
    parameter real r_servo   = 64e3    from (0:inf);
    parameter real c_servo   = 0.2e-12 from [0:inf);

    real x, i_main, i_out;

    analog begin
        // folded cascode
        I(xe) <+ V(xe) - V(vfb, vref);
        I(xe) <+ tau * ddt(V(xe));
        x = V(xe);
        if (x > 0)
            i_main = i_source * tanh(gm * x / i_source);
        else
            i_main = i_sink * tanh(gm * x / i_sink);

        // servo
        I(xs) <+ V(xs) - V(vfb, vref);
        I(xs) <+ tau_servo * ddt(V(xs));

        // current into the gate
        i_out = i_main + gm_servo * V(xs);
        I(vss, gate) <+ `LIMITED(i_out, `HEADROOM(V(vin, gate)), `HEADROOM(V(gate, vss)));
        I(gate, vss) <+ g_out * V(gate, vss) + i_knee * limexp(-V(vin, gate) / v_knee);
        I(gate, vss) <+ c_out * ddt(V(gate, vss));

        // input load
        I(vfb, vss) <+ c_in * ddt(V(vfb, vss));
        I(vfb, sv)  <+ V(vfb, sv) / r_servo;
        I(sv, vss)  <+ c_servo * ddt(V(sv, vss));
    end
endmodule

// ----------------------------------------------------------------------------
// Feedback divider and output capacitor
// ----------------------------------------------------------------------------

module ldo_divider_model(vout, vfb, vss);
    inout vout, vfb, vss;
    electrical vout, vfb, vss;

    parameter real r_top = 50e3   from (0:inf);
    parameter real r_bot = 200e3  from (0:inf);
    parameter real c_ff  = 1e-12  from [0:inf);

    analog begin
        I(vout, vfb) <+ V(vout, vfb) / r_top + c_ff * ddt(V(vout, vfb));
        I(vfb, vss)  <+ V(vfb, vss) / r_bot;
    end
endmodule

module ldo_cout_model(vout, vss);
    inout vout, vss;
    electrical vout, vss;

    parameter real c = 100e-12 from (0:inf);

    analog begin
        I(vout, vss) <+ c * ddt(V(vout, vss));
    end
endmodule
