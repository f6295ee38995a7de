// ------------------------------------------------------------------------------
// pitvane_osc.va    fitted ring oscillator and behavioural divider
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

`include "pitvane_fit.vams"

module pitvane_osc(vctrl, vbp, vdd, vss, b0, b1, p0, p1, p2, p3, ext, drst, ph, dph, fb);
    inout vctrl, vbp, vdd, vss, b0, b1, p0, p1, p2, p3, ext, drst, ph, dph, fb;
    electrical vctrl, vbp, vdd, vss, b0, b1, p0, p1, p2, p3, ext, drst, ph, dph, fb;

    // 1 while the divider is held, decaying to -1 over its first count after
    electrical blank;

    // ln(f) of each band at DC against the normalised VCTRL
    parameter real vcentre = 0.55;
    parameter real vspan   = 0.35 from (0:inf);
    parameter real vdd0    = 1.2  from (0:inf);
    parameter real sens    = 0.0;
    parameter real c00 = 20.0, c01 = 0.0, c02 = 0.0, c03 = 0.0, c04 = 0.0, c05 = 0.0;
    parameter real c10 = 20.0, c11 = 0.0, c12 = 0.0, c13 = 0.0, c14 = 0.0, c15 = 0.0;
    parameter real c20 = 20.0, c21 = 0.0, c22 = 0.0, c23 = 0.0, c24 = 0.0, c25 = 0.0;
    parameter real c30 = 20.0, c31 = 0.0, c32 = 0.0, c33 = 0.0, c34 = 0.0, c35 = 0.0;

    // Gain to VBP with VBN held as a share of the gain to VCTRL, each band,
    // and VBP less VCTRL at DC
    parameter real g00 = 0.0, g01 = 0.0, g02 = 0.0;
    parameter real g10 = 0.0, g11 = 0.0, g12 = 0.0;
    parameter real g20 = 0.0, g21 = 0.0, g22 = 0.0;
    parameter real g30 = 0.0, g31 = 0.0, g32 = 0.0;
    parameter real o0 = 0.0, o1 = 0.0, o2 = 0.0;

    // Bend of each band's answer to VBP (1/V): steeper below its DC value,
    // flat and then turning above it, where the loads turn off
    parameter real k0 = 0.0, k1 = 0.0, k2 = 0.0, k3 = 0.0;

    // phase references and the FB edge
    parameter real fnom  = 1e9  from (0:inf);
    parameter real fref  = 50e6 from (0:inf);
    parameter real sharp = 140  from (0:inf);
    parameter real edgestep = 0.5e-12 from (0:inf);

    // Restart: the first CLK rise setup or more after DRST falls takes the
    // fall, and FB rises delay after the CLK rise n - 1 later
    parameter real setup = 0.1e-9  from [-1e-9:1e-9];
    parameter real delay = 0.55e-9 from [0:inf);
    parameter real rate  = 5e10    from (0:inf);
    parameter real holdstep = 10e-12 from (0:inf);

    // Phases are counted in cycles, 1 V a cycle, less the reference ramps
    // fnom*t and fref*t, so the integrators hold small numbers. The 1 pF
    // scale keeps their currents near those of a circuit node.
    parameter real scale = 1e-12 from (0:inf);

    real supply, u, uc, kick, logf, slope, share, bend, f, n, half, divided, before;
    real held, clock, start, pulled, high, open;
    integer band;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;

        // divider ratio from the P and EXT codes
        n = (V(p0, vss) > half ? 1 : 0) + (V(p1, vss) > half ? 2 : 0) + (V(p2, vss) > half ? 4 : 0);
        if (V(ext, vss) > half)
            n = n + 8;
        else
            n = n + 16 + (V(p3, vss) > half ? 8 : 0);

        // The tail current follows VCTRL through the bias generator's servo,
        // while the proportional pumps move VBP alone, which the ring sees
        // through its loads only. The offset of VBP is held to 0.1 V either
        // way, beyond which no run has measured the ring.
        band = (V(b0, vss) > half ? 1 : 0) + (V(b1, vss) > half ? 2 : 0);
        u = (V(vctrl, vss) - (supply - vdd0) - vcentre) / vspan;
        uc = min(max(u, -1.0), 1.0);
        kick = min(max(V(vbp, vctrl) - (o0 + uc * (o1 + uc * o2)), -0.1), 0.1);
        case (band)
            0: begin
                logf  = `FITTED(c00, c01, c02, c03, c04, c05, u, uc);
                slope = `SLOPE(c00, c01, c02, c03, c04, c05, uc) / vspan;
                share = g00 + uc * (g01 + uc * g02);
                bend  = k0;
            end
            1: begin
                logf  = `FITTED(c10, c11, c12, c13, c14, c15, u, uc);
                slope = `SLOPE(c10, c11, c12, c13, c14, c15, uc) / vspan;
                share = g10 + uc * (g11 + uc * g12);
                bend  = k1;
            end
            2: begin
                logf  = `FITTED(c20, c21, c22, c23, c24, c25, u, uc);
                slope = `SLOPE(c20, c21, c22, c23, c24, c25, uc) / vspan;
                share = g20 + uc * (g21 + uc * g22);
                bend  = k2;
            end
            default: begin
                logf  = `FITTED(c30, c31, c32, c33, c34, c35, u, uc);
                slope = `SLOPE(c30, c31, c32, c33, c34, c35, uc) / vspan;
                share = g30 + uc * (g31 + uc * g32);
                bend  = k3;
            end
        endcase
        logf = logf + share * slope * kick * (1 + bend * kick);
        f = exp(logf) * (1 + sens * (supply - vdd0) / vdd0);

        I(ph) <+ scale * (ddt(V(ph)) - (f - fnom));

        // While DRST holds the divider, its phase is pulled to where the
        // count would start from the present CLK phase, so that after the
        // fall FB rises as the transistor divider's does.
        held = V(drst, vss) > half ? 1 : 0;
        divided = fref * $abstime + V(dph);
        clock = fnom * $abstime + V(ph) + f * setup;
        start = (clock - floor(clock) - f * (setup + delay)) / n;
        pulled = rate * sin(`M_TWO_PI * (divided - start)) / `M_TWO_PI;
        I(dph) <+ scale * (ddt(V(dph)) - (f / n - fref) + held * pulled);
        I(blank) <+ scale * (ddt(V(blank)) - held * rate * (1 - V(blank)) + (1 - held) * (f / n) * (1 + V(blank)));

        // FB rises where the divided phase passes a whole cycle. It is high
        // while the divider is held, as the transistor divider's, then low
        // for about 0.7 of the first count, which hides the whole cycle
        // that the pull above can leave just before the real first edge.
        high = 0.5 * (1 + tanh(40 * (V(blank) - 0.9)));
        open = 0.5 * (1 - tanh(40 * V(blank)));
        V(fb, vss) <+ supply * (high + (1 - high) * open * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * divided))));

        // A logic input sees an edge only at a time point, so the steps close
        // in on each rising edge of FB, to avoid up to one step of false
        // phase error at the detector.
        // The pull has an unstable balance half a cycle from its target,
        // which large implicit steps would hold, so the steps stay short
        // while the divider is held.
        before = (1 - (divided - floor(divided))) / max(f / n, 1.0);
        if (held > 0)
            $bound_step(holdstep);
        else
            $bound_step(max(edgestep, before / 4));
    end
endmodule
