// ============================================================================
// sikloop_loop.va        baseband model of the Costas loop
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module sikloop_loop(envelope, released, arm_i_p, arm_i_n, arm_q_p, arm_q_n, vctrl);
    input envelope, released;
    output arm_i_p, arm_i_n, arm_q_p, arm_q_n, vctrl;
    electrical envelope, released, arm_i_p, arm_i_n, arm_q_p, arm_q_n, vctrl;

    // states: phase error (rad), arms (V), capacitor and amplifier output
    // (V), control as the VCO's tuning sees it (V), VCO settling after
    // release (MHz, carried as volts)
    electrical theta, arm_i, arm_q, integral, control, tuning, settle;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // carrier and VCO
    parameter real f0             = 2.0e9   from (0:inf);    // Hz at vctrl = vmid
    (*type="instance"*)
    parameter real offset         = 0.0;                     // carrier minus f0, Hz
    (*type="instance"*)
    parameter real theta0         = 0.0;                     // LO I minus carrier at time 0, deg
    (*type="instance"*)
    parameter real start_error    = 0.0;                     // VCO minus f0 until released, Hz
    parameter real kv             = 580e6;                   // Hz/V
    parameter real kv_pole        = 1e12    from (0:inf);    // Hz, tuning lag
    parameter real settle_step    = 0.0;                     // VCO minus its final frequency at release, Hz
    parameter real settle_tau     = 10e-9   from (0:inf);    // s
    parameter real vmid           = 0.6;

    // arms
    parameter real amplitude      = 0.16    from (0:inf);    // V peak, differential
    parameter real pole_i         = 30e6    from (0:inf);    // Hz
    parameter real pole_q         = 30e6    from (0:inf);    // Hz
    parameter real arm_cm         = 1.0;

    // multiplier
    parameter real kd             = 10e-6   from (0:inf);    // A/rad at the arm amplitude
    parameter real limit_ratio    = 0.45    from [0.25:0.5]; // K_d at A/2 over K_d at A
    parameter real offset_current = 0.0;                     // A, in the sense of the error

    // loop filter
    parameter real r2             = 2.2e3   from (0:inf);
    parameter real c              = 50e-12  from (0:inf);
    parameter real gain           = 1e3     from (1:inf);    // amplifier DC gain
    parameter real unity          = 180e6   from (0:inf);    // amplifier unity-gain frequency, Hz
    parameter real amp_offset     = 0.0;                     // V, amplifier output against vmid

    real hold, start, data, shape, vlimit, scale, error, carrier, vco;

    analog begin
        // Until released rises past vmid, C is held empty and the VCO runs
        // at f0 + start_error, as the core holds its filter until RELEASE.
        // Once released it runs settle_step off its final frequency, which
        // decays with settle_tau.
        // The phase error has no DC solution, so the operating point pins
        // it at theta0.
        hold  = (V(released) > vmid) ? 0.0 : 1.0;
        start = ($abstime > 0) ? 0.0 : 1.0;
        data = V(envelope);

        // limiting I port, scale tanh(I / vlimit) Q
        // With x = A / (2 vlimit), limit_ratio = (1 + tanh(x)^2) / 4, which
        // runs from 0.25 (linear port) to 0.5 (hard limit).
        shape  = atanh(sqrt(min(max(4.0 * limit_ratio - 1.0, 1e-6), 0.9999)));
        vlimit = amplitude / (2.0 * shape);
        scale  = kd / (amplitude * tanh(2.0 * shape));

        // arm filters, one pole each
        I(arm_i) <+ V(arm_i) - amplitude * data * cos(V(theta));
        I(arm_i) <+ ddt(V(arm_i)) / (`M_TWO_PI * pole_i);
        I(arm_q) <+ V(arm_q) - amplitude * data * sin(V(theta));
        I(arm_q) <+ ddt(V(arm_q)) / (`M_TWO_PI * pole_q);

        // multiplier
        // The error current raises vctrl, so a LO that leads the carrier
        // (Q of the same sign as I) draws it down.
        error = offset_current - scale * tanh(V(arm_i) / vlimit) * V(arm_q);

        // filter: C integrates the error, the amplifier drives R2 and C
        // from vmid plus its own offset
        I(integral) <+ ddt(r2 * c * V(integral)) - (1.0 - hold) * r2 * error + hold * V(integral);
        I(control)  <+ ddt(V(control)) / (`M_TWO_PI * unity);
        I(control)  <+ V(control) * (1.0 + 1.0 / gain) - r2 * error - V(integral) - amp_offset;

        // tuning lag, one pole
        I(tuning) <+ V(tuning) - V(control);
        I(tuning) <+ ddt(V(tuning)) / (`M_TWO_PI * kv_pole);

        // VCO settling, held at its step until release
        I(settle) <+ ddt(settle_tau * V(settle)) + V(settle) - hold * settle_step / 1e6;

        // LO against the carrier; the phase equation is scaled by 1 ns to
        // keep its residual near those of the others
        carrier = f0 + offset;
        vco     = f0 + hold * start_error + (1.0 - hold) * (1e6 * V(settle) + kv * V(tuning));
        I(theta) <+ 1e-9 * ddt(V(theta));
        I(theta) <+ -1e-9 * (1.0 - start) * `M_TWO_PI * (vco - carrier);
        I(theta) <+ start * (V(theta) - theta0 * `M_PI / 180.0);

        // outputs
        V(arm_i_p) <+ arm_cm + V(arm_i) / 2.0;
        V(arm_i_n) <+ arm_cm - V(arm_i) / 2.0;
        V(arm_q_p) <+ arm_cm + V(arm_q) / 2.0;
        V(arm_q_n) <+ arm_cm - V(arm_q) / 2.0;
        V(vctrl)   <+ vmid + (1.0 - hold) * V(control);
    end
endmodule
