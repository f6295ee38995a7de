// ------------------------------------------------------------------------------
// pitvane_fit.vams    fitted curve shared by the Verilog-A models
// ------------------------------------------------------------------------------

// A quintic in the normalised input x inside the fitted range (xc is x
// clamped to -1..1) and its tangent outside it, so a curve extended past the
// table keeps its value and slope at the ends.
`define FITTED(a0, a1, a2, a3, a4, a5, x, xc) \
    (a0 + xc * (a1 + xc * (a2 + xc * (a3 + xc * (a4 + xc * a5)))) \
     + (a1 + xc * (2 * a2 + xc * (3 * a3 + xc * (4 * a4 + xc * 5 * a5)))) * (x - xc))

// Its slope against x, constant outside the fitted range
`define SLOPE(a0, a1, a2, a3, a4, a5, xc) \
    (a1 + xc * (2 * a2 + xc * (3 * a3 + xc * (4 * a4 + xc * 5 * a5))))

// A septic the same way, for the preset's resistance, which bends sharply
// where its switches turn off
`define FITTED7(a0, a1, a2, a3, a4, a5, a6, a7, x, xc) \
    (a0 + xc * (a1 + xc * (a2 + xc * (a3 + xc * (a4 + xc * (a5 + xc * (a6 + xc * a7)))))) \
     + (a1 + xc * (2 * a2 + xc * (3 * a3 + xc * (4 * a4 + xc * (5 * a5 + xc * (6 * a6 + xc * 7 * a7)))))) * (x - xc))
