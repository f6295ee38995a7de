// ------------------------------------------------------------------------------
// tb_codes.sv    preset code table of the bench's loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_codes;

`include "tuning_tt.svh"

    logic        fb, cmp;
    logic [65:0] codes;

    pitvane_loop loop (
        .REF     (1'b0),
        .P       (4'd4),
        .EXT     (1'b0),
        .B       (2'd0),
        .C       (6'd32),
        .PRESET  (1'b1),
        .HOLD    (1'b1),
        .DRST    (1'b0),
        .TRACK   (1'b0),
        .TCLK_EN (1'b0),
        .FB      (fb),
        .CMP     (cmp)
    );

    // the code nearest each N's lock point in the band of the tuning table
    initial begin
        #1;
        for (int n = 10; n <= 20; n++)
            codes[6*(n-10) +: 6] = 6'(loop.lock_code(TUNING_BAND_TABLE[2*(n-10) +: 2], n));
        $display("code_table = 66'h%017h", codes);
        $display("bench done");
        $finish;
    end

endmodule
