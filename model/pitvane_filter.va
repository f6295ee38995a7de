// ------------------------------------------------------------------------------
// pitvane_filter.va    loop filter with the replica resistor
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "pitvane_fit.vams"

module pitvane_filter(vctrl, vbp, vdd);
    inout vctrl, vbp, vdd;
    electrical vctrl, vbp, vdd;

    parameter real c1 = 80e-12 from (0:inf);
    parameter real cp = 2e-12  from (0:inf);

    // ln(I_D) against the normalised control
    parameter real vcentre = 0.55;
    parameter real vspan   = 0.3  from (0:inf);
    parameter real vdd0    = 1.2  from (0:inf);
    parameter real d0 = -7.0, d1 = 0.0, d2 = 0.0, d3 = 0.0, d4 = 0.0, d5 = 0.0;

    // ln(R) against the normalised ln(I_D)
    parameter real lcentre = -7.0;
    parameter real lspan   = 1.0 from (0:inf);
    parameter real r0 = 8.0, r1 = 0.0, r2 = 0.0, r3 = 0.0, r4 = 0.0, r5 = 0.0;

    // VBP less VCTRL at DC
    parameter real o0 = 0.0, o1 = 0.0, o2 = 0.0;

    real u, uc, w, wc, r, offset;

    analog begin
        // the bias follows VDD - VCTRL
        u = (V(vctrl) - (V(vdd) - vdd0) - vcentre) / vspan;
        uc = min(max(u, -1.0), 1.0);
        w = (`FITTED(d0, d1, d2, d3, d4, d5, u, uc) - lcentre) / lspan;
        wc = min(max(w, -1.0), 1.0);
        r = exp(`FITTED(r0, r1, r2, r3, r4, r5, w, wc));
        offset = o0 + uc * (o1 + uc * o2);

        I(vctrl, vdd) <+ c1 * ddt(V(vctrl, vdd));
        I(vbp, vdd)   <+ cp * ddt(V(vbp, vdd));
        // The replica diode returns the proportional current to VDD, never into C1
        I(vbp, vdd)   <+ (V(vbp, vctrl) - offset) / r;
    end
endmodule
