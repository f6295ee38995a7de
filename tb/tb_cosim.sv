// ------------------------------------------------------------------------------
// tb_cosim.sv    start to lock through the d_cosim wrapper
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cosim;

    parameter int N = 20;

`include "tuning_tt.svh"

    logic        resetn, ref_clock, pclk, write, recal;
    logic [4:0]  n;
    logic [23:0] out;
    logic        fb, cmp;

    initial begin
        ref_clock = 1'b0;
        pclk      = 1'b0;
    end

    always #10 ref_clock = !ref_clock;
    always #12 pclk      = !pclk;

    pitvane_cosim #(
        .BAND_TABLE  (TUNING_BAND_TABLE),
        .TABLE_VALID (1'b1)
    ) wrapper (
        .in  ({resetn, ref_clock, fb, pclk, write, recal, n, cmp}),
        .out (out)
    );

    pitvane_loop loop (
        .REF     (ref_clock),
        .P       (out[23:20]),
        .EXT     (out[19]),
        .B       (out[18:17]),
        .C       (out[7:2]),
        .PRESET  (out[16]),
        .HOLD    (out[15]),
        .DRST    (out[1]),
        .TRACK   (out[0]),
        .TCLK_EN (out[14]),
        .FB      (fb),
        .CMP     (cmp)
    );

    // ---------------------------------------------------------------------------
    // One start, checked
    // ---------------------------------------------------------------------------

    integer failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $display("check fail: cosim_start: %s (at %0.3f us)", what, $realtime / 1000.0);
        end
    endtask

    initial begin
        $display("plan cosim_start");
        $display("begin cosim_start (at 0.000 us)");
        resetn = 1'b0;
        write  = 1'b0;
        recal  = 1'b0;
        n      = 5'(N);
        #100;
        check(out[16] === 1'b1 && out[15] === 1'b1 && out[14] === 1'b0 && out[13] === 1'b0,
              "PRESET, HOLD, TCLK_EN or LOCK wrong in reset");
        resetn = 1'b1;
        #300;
        write = 1'b1;
        #500;
        write = 1'b0;
        fork
            wait (out[13] === 1'b1);
            #40000;
        join_any
        disable fork;
        #1;
        check(out[13] === 1'b1, "no LOCK within 40 us");
        check(out[14] === 1'b1 && out[16] === 1'b0 && out[15] === 1'b0, "TCLK_EN, PRESET or HOLD wrong in lock");
        check(out[18:17] == TUNING_BAND_TABLE[2*(N-10) +: 2], "band not taken from the table");
        check(out[12:8] == 5'd0, $sformatf("flags 0x%0h in lock", out[12:8]));
        $display("case cosim_start failures = %0d", failures);
        $display("bench done");
        $finish;
    end

endmodule
