// ------------------------------------------------------------------------------
// pitvane_pump.va    fitted charge pump as switched currents
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "pitvane_fit.vams"

// UP turns on the sinking half and DN the sourcing half, because frequency
// rises as the control voltage falls. Both inputs are 0 to 1 V levels, or
// phases in cycles in the linear loop. EN above VDD/2 turns the pump on, or
// below it with low set. SCALE sizes the instance against the fitted cell.
module pitvane_pump(up, dn, out, vctrl, vdd, en);
    inout up, dn, out, vctrl, vdd, en;
    electrical up, dn, out, vctrl, vdd, en;

    parameter integer low = 0 from [0:1];

    // current as a share of one fitted cell's, set on each instance
    (* type="instance" *) parameter real scale = 1.0 from (0:inf);

    // ln of each half's current against the normalised control
    parameter real vcentre = 0.55;
    parameter real vspan   = 0.3  from (0:inf);
    parameter real vdd0    = 1.2  from (0:inf);
    parameter real s0 = -10.0, s1 = 0.0, s2 = 0.0, s3 = 0.0, s4 = 0.0, s5 = 0.0;
    parameter real k0 = -10.0, k1 = 0.0, k2 = 0.0, k3 = 0.0, k4 = 0.0, k5 = 0.0;

    // Each half's current falls to zero at its own rail, as the transistor
    // pump's does, so that a loop that cannot reach its target leaves VCTRL
    // at a rail. The share is exactly 1 beyond vrail, with no slope, because
    // a tanh within 1e-7 of 1 there stalled a hop run with d_cosim.
    parameter real vrail = 0.1 from (0:inf);

    real u, uc, source, sink, on;

    // 0 at the rail and 1 from vrail on, smooth to the second derivative
    // there, and a steep line past the rail
    analog function real share;
        input x;
        real x;
        begin
            if (x >= 1.0)
                share = 1.0;
            else if (x >= 0.0)
                share = 1.0 - (1.0 - x) * (1.0 - x) * (1.0 - x);
            else
                share = 3.0 * x;
        end
    endfunction

    analog begin
        u = (V(vctrl) - (V(vdd) - vdd0) - vcentre) / vspan;
        uc = min(max(u, -1.0), 1.0);
        source = exp(`FITTED(s0, s1, s2, s3, s4, s5, u, uc));
        sink   = exp(`FITTED(k0, k1, k2, k3, k4, k5, u, uc));

        on = V(en) > V(vdd) / 2 ? 1 : 0;
        if (low)
            on = 1 - on;
        I(out) <+ scale * on * (sink * V(up) * share(V(out) / vrail) - source * V(dn) * share(V(vdd, out) / vrail));
    end
endmodule
