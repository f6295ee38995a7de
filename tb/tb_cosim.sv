// ------------------------------------------------------------------------------
// tb_cosim.sv    start to lock through the d_cosim wrapper
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cosim;

    parameter int N = 20;

`include "tuning_tt.svh"

    logic        resetn, ref_clock, pclk, write, recal;
    logic [4:0]  n;
    logic [15:0] out;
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
        .in  ({resetn, ref_clock, fb, pclk, write, recal, n}),
        .out (out)
    );

    // The wrapper does not bring C and DRST out yet, so the loop presets to
    // code 32, which the logic's default table holds for every N.
    pitvane_loop loop (
        .REF     (ref_clock),
        .P       (out[15:12]),
        .EXT     (out[11]),
        .B       (out[10:9]),
        .C       (6'd32),
        .PRESET  (out[8]),
        .HOLD    (out[7]),
        .DRST    (1'b0),
        .TRACK   (1'b0),
        .TCLK_EN (out[6]),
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
        check(out[8] === 1'b1 && out[7] === 1'b1 && out[6] === 1'b0 && out[5] === 1'b0,
              "PRESET, HOLD, TCLK_EN or LOCK wrong in reset");
        resetn = 1'b1;
        #300;
        write = 1'b1;
        #500;
        write = 1'b0;
        fork
            wait (out[5] === 1'b1);
            #40000;
        join_any
        disable fork;
        #1;
        check(out[5] === 1'b1, "no LOCK within 40 us");
        check(out[6] === 1'b1 && out[8] === 1'b0 && out[7] === 1'b0, "TCLK_EN, PRESET or HOLD wrong in lock");
        check(out[10:9] == TUNING_BAND_TABLE[2*(N-10) +: 2], "band not taken from the table");
        check(out[4:0] == 5'd0, $sformatf("flags 0x%0h in lock", out[4:0]));
        $display("case cosim_start failures = %0d", failures);
        $display("bench done");
        $finish;
    end

endmodule
