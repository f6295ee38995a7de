// ------------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the logic after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    logic        RESETN, REF, FB, PCLK;
    logic        PSEL, PENABLE, PWRITE;
    logic [3:0]  PADDR;
    logic [31:0] PWDATA;
    bit          clocks_on;

    // ---------------------------------------------------------------------------
    // Both table settings
    // ---------------------------------------------------------------------------

    logic [31:0] prdata   [2];
    logic        pready   [2];
    logic        pslverr  [2];
    logic [3:0]  p        [2];
    logic        ext      [2];
    logic [1:0]  b        [2];
    logic [5:0]  c        [2];
    logic        preset   [2];
    logic        hold     [2];
    logic        drst     [2];
    logic        track    [2];
    logic        tclk_en  [2];
    logic        lock     [2];

    for (genvar k = 0; k < 2; k++) begin : g_dut
        pitvane_logic #(
            .BAND_TABLE  (22'h3ea950),
            .CODE_TABLE  (66'h2_0928_a3c8_0517_3a2c),
            .TABLE_VALID (k)
        ) dut (
            .RESETN  (RESETN),
            .REF     (REF),
            .FB      (FB),
            .PCLK    (PCLK),
            .PSEL    (PSEL),
            .PENABLE (PENABLE),
            .PWRITE  (PWRITE),
            .PADDR   (PADDR),
            .PWDATA  (PWDATA),
            .PRDATA  (prdata[k]),
            .PREADY  (pready[k]),
            .PSLVERR (pslverr[k]),
            .P       (p[k]),
            .EXT     (ext[k]),
            .B       (b[k]),
            .C       (c[k]),
            .PRESET  (preset[k]),
            .HOLD    (hold[k]),
            .DRST    (drst[k]),
            .TRACK   (track[k]),
            .CMP     (1'b0),
            .TCLK_EN (tclk_en[k]),
            .LOCK    (lock[k])
        );
    end

    // ---------------------------------------------------------------------------
    // Clocks, off at first
    // ---------------------------------------------------------------------------

    initial begin
        REF       = 1'b0;
        FB        = 1'b0;
        PCLK      = 1'b0;
        clocks_on = 1'b0;
    end

    always #10   if (clocks_on) REF  = !REF;
    always #10.7 if (clocks_on) FB   = !FB;
    always #15   if (clocks_on) PCLK = !PCLK;

    // ---------------------------------------------------------------------------
    // Sampling
    // ---------------------------------------------------------------------------

    // An output bit counts once however often it is seen unknown
    localparam int BITS = 32 + 1 + 1 + 4 + 1 + 2 + 6 + 1 + 1 + 1 + 1 + 1 + 1;

    logic [BITS-1:0] unknown [2];
    integer          samples;

    function automatic logic [BITS-1:0] outputs(input int k);
        return {prdata[k], pready[k], pslverr[k], p[k], ext[k], b[k], c[k], preset[k], hold[k], drst[k], track[k],
                tclk_en[k], lock[k]};
    endfunction

    task automatic sample();
        logic [BITS-1:0] value;
        for (int k = 0; k < 2; k++) begin
            value = outputs(k);
            for (int i = 0; i < BITS; i++)
                if (value[i] === 1'bx || value[i] === 1'bz)
                    unknown[k][i] = 1'b1;
        end
        samples = samples + 1;
    endtask

    integer count;

    initial begin
        unknown[0] = '0;
        unknown[1] = '0;
        samples    = 0;
        PSEL       = 1'b0;
        PENABLE    = 1'b0;
        PWRITE     = 1'b0;
        PADDR      = '0;
        PWDATA     = '0;

        // reset with no clock at all, then with clocks running
        RESETN = 1'b0;
        #5;
        sample();
        clocks_on = 1'b1;
        repeat (20) begin
            #10;
            sample();
        end

        // after release, idle and through a read of every register
        RESETN = 1'b1;
        repeat (200) begin
            #10;
            sample();
        end
        for (int a = 0; a < 8; a++) begin
            @(posedge PCLK);
            PSEL  <= 1'b1;
            PADDR <= 4'(a);
            @(posedge PCLK);
            PENABLE <= 1'b1;
            @(posedge PCLK);
            #1;
            sample();
            PSEL    <= 1'b0;
            PENABLE <= 1'b0;
        end

        count = 0;
        for (int k = 0; k < 2; k++)
            for (int i = 0; i < BITS; i++)
                count = count + unknown[k][i];
        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $display("bench done");
        $finish;
    end

endmodule
