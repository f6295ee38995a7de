// ------------------------------------------------------------------------------
// pitvane_preset.va    fitted preset ladder of the control voltage
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "pitvane_fit.vams"

// The tap of code C5..C0 behind the fitted resistance to VCTRL, and the weak
// switch to VBP, on while PRESET is high
module pitvane_preset(preset, vctrl, vbp, vdd, vss, c0, c1, c2, c3, c4, c5);
    inout preset, vctrl, vbp, vdd, vss, c0, c1, c2, c3, c4, c5;
    electrical preset, vctrl, vbp, vdd, vss, c0, c1, c2, c3, c4, c5;

    // tap as a share of VDD against the code over 63
    parameter real t0 = 0.333, t1 = 0.208, t2 = 0.0, t3 = 0.0;

    // ln R against the normalised VCTRL, at codes 0 (a) and 63 (b)
    parameter real vcentre = 0.5;
    parameter real vspan   = 0.2  from (0:inf);
    parameter real vdd0    = 1.2  from (0:inf);
    parameter real a0 = 5.5, a1 = 0.0, a2 = 0.0, a3 = 0.0, a4 = 0.0, a5 = 0.0, a6 = 0.0, a7 = 0.0;
    parameter real b0 = 5.5, b1 = 0.0, b2 = 0.0, b3 = 0.0, b4 = 0.0, b5 = 0.0, b6 = 0.0, b7 = 0.0;

    parameter real rbp  = 1e6   from (0:inf);
    parameter real roff = 1e12  from (0:inf);

    real supply, half, on, code, share, tap, u, uc, r;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;
        on = V(preset, vss) > half ? 1 : 0;

        code = (V(c0, vss) > half ? 1 : 0) + (V(c1, vss) > half ? 2 : 0) + (V(c2, vss) > half ? 4 : 0)
             + (V(c3, vss) > half ? 8 : 0) + (V(c4, vss) > half ? 16 : 0) + (V(c5, vss) > half ? 32 : 0);
        share = code / 63;
        tap = supply * (t0 + share * (t1 + share * (t2 + share * t3)));

        // the switches' drive follows VDD
        u = (V(vctrl, vss) - (supply - vdd0) - vcentre) / vspan;
        uc = min(max(u, -1.0), 1.0);
        r = exp((1 - share) * `FITTED7(a0, a1, a2, a3, a4, a5, a6, a7, u, uc)
              + share * `FITTED7(b0, b1, b2, b3, b4, b5, b6, b7, u, uc));

        I(vctrl, vss) <+ V(vctrl, vss) / roff + on * (V(vctrl, vss) - tap) / r;
        I(vbp, vss)   <+ on * (V(vbp, vss) - tap) / rbp;
    end
endmodule
