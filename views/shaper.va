// Written by `qushape views` from spec/design.yaml (setting 1); do not edit.
// qushape behavioural shaper: Verilog-A twin of qushape/model/behav.py.
// OpenVAF has no analog events or $random: the trigger is a parameter and
// the envelope is a continuous function of $abstime (tanh-edged tap
// intervals).  Mismatch enters as the per-cell errors e1..e5.
`include "disciplines.vams"

module shaper_beh(lop, lon, outp, outn, env);
    inout lop, lon, outp, outn, env;
    electrical lop, lon, outp, outn, env;
    electrical xp;   // quad drain (differential, referred to outn)

    parameter real tau = 1.2e-10 from (0:inf);     // tap delay
    parameter real w1 = 1.0, w2 = 2.0, w3 = 4.0, w4 = 2.0, w5 = 1.0; // weights (units)
    parameter real e1 = 0.0, e2 = 0.0, e3 = 0.0, e4 = 0.0, e5 = 0.0; // cell errors
    parameter real iunit = 0.0005 from (0:inf);     // DAC unit current
    parameter real t0 = 2.73072e-11 from (0:inf);       // tanh edge constant
    parameter real t_trig = 2e-10;                // trigger edge
    parameter real t_first = 1.5e-10;              // trigger to T0
    parameter real i_tail = 0.00645 from (0:inf);     // mixer tail
    parameter real eta = 0.93;                      // tail fraction at nominal peak
    parameter real peak_units = 4.0 from (0:inf);  // nominal envelope peak
    parameter real r_load = 299.0 from (0:inf);    // load per side
    parameter real c_side = 3e-13 from [0:inf);  // capacitance per side at the quad
    parameter real c_couple = 3.64e-12 from (0:inf); // output coupling MIM per side
    parameter real vsw = 0.15 from (0:inf);        // switching softness
    parameter real lo_leak = 0.00136814;                  // LO feed-through / i_tail
    parameter real tstep = 0.5e-12 from (0:inf);

    real t, tk, e, sw, id;

    analog begin
        $bound_step(tstep);
        t = $abstime;
        tk = t_trig + t_first;
        e = w1 * (1 + e1) * 0.5 * (tanh((t - tk) / t0) - tanh((t - tk - tau) / t0));
        tk = tk + tau;
        e = e + w2 * (1 + e2) * 0.5 * (tanh((t - tk) / t0) - tanh((t - tk - tau) / t0));
        tk = tk + tau;
        e = e + w3 * (1 + e3) * 0.5 * (tanh((t - tk) / t0) - tanh((t - tk - tau) / t0));
        tk = tk + tau;
        e = e + w4 * (1 + e4) * 0.5 * (tanh((t - tk) / t0) - tanh((t - tk - tau) / t0));
        tk = tk + tau;
        e = e + w5 * (1 + e5) * 0.5 * (tanh((t - tk) / t0) - tanh((t - tk - tau) / t0));
        e = e * iunit;
        sw = tanh(V(lop, lon) / vsw);
        id = (eta * i_tail * e / (peak_units * iunit) + lo_leak * i_tail) * sw;
        // differential Norton source id/2 into 2*r_load || c_side/2 at the quad,
        // then the coupling MIMs (c_couple/2 in the loop) to the outputs
        I(xp, outn) <+ V(xp, outn) / (2 * r_load) + 0.5 * c_side * ddt(V(xp, outn)) - 0.5 * id;
        I(xp, outp) <+ 0.5 * c_couple * ddt(V(xp, outp));
        V(env) <+ 1e3 * e;   // envelope current in mA, as volts
    end
endmodule
