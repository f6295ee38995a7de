// ------------------------------------------------------------------------------
// pitvane_cosim.sv    pitvane_logic wrapped for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module pitvane_cosim #(
    parameter logic [21:0] BAND_TABLE  = '0,
    parameter logic [65:0] CODE_TABLE  = {11{6'd32}},
    parameter bit          TABLE_VALID = 1'b0
) (
    input  logic [11:0] in,
    output logic [23:0] out
);

    // ---------------------------------------------------------------------------
    // Inputs
    // ---------------------------------------------------------------------------

    logic       resetn, ref_clock, fb, pclk, write, recal, cmp;
    logic [4:0] n;

    assign {resetn, ref_clock, fb, pclk, write, recal, n, cmp} = in;

    // ---------------------------------------------------------------------------
    // Logic
    // ---------------------------------------------------------------------------

    logic        psel, penable;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr;
    logic [3:0]  p;
    logic        ext, preset, hold, tclk_en, lock;
    logic [1:0]  b;
    logic [5:0]  code;
    logic        drst, track;

    pitvane_logic #(
        .BAND_TABLE  (BAND_TABLE),
        .CODE_TABLE  (CODE_TABLE),
        .TABLE_VALID (TABLE_VALID)
    ) u_logic (
        .RESETN  (resetn),
        .REF     (ref_clock),
        .FB      (fb),
        .PCLK    (pclk),
        .PSEL    (psel),
        .PENABLE (penable),
        .PWRITE  (1'b1),
        .PADDR   (4'h0),
        .PWDATA  (pwdata),
        .PRDATA  (prdata),
        .PREADY  (pready),
        .PSLVERR (pslverr),
        .P       (p),
        .EXT     (ext),
        .B       (b),
        .C       (code),
        .PRESET  (preset),
        .HOLD    (hold),
        .DRST    (drst),
        .TRACK   (track),
        .CMP     (cmp),
        .TCLK_EN (tclk_en),
        .LOCK    (lock)
    );

    // ---------------------------------------------------------------------------
    // One CTRL write for each rising edge of WRITE
    // ---------------------------------------------------------------------------

    // A write refused because the last request is still crossing into the
    // REF domain is repeated until it is taken. One with N outside 10 to 20 is
    // dropped.
    logic write_synced, write_last;

    pitvane_sync u_write_sync (.clk(pclk), .rst_n(resetn), .d(write), .q(write_synced));

    always_ff @(posedge pclk or negedge resetn) begin
        if (!resetn) begin
            write_last <= 1'b0;
            psel       <= 1'b0;
            penable    <= 1'b0;
            pwdata     <= '0;
        end else begin
            write_last <= write_synced;
            if (write_synced && !write_last) begin
                psel    <= 1'b1;
                penable <= 1'b0;
                pwdata  <= {22'd0, recal, 1'b1, 3'd0, n};
            end else if (psel && !penable) begin
                penable <= 1'b1;
            end else if (psel && penable && pready) begin
                penable <= 1'b0;
                psel    <= pslverr && n >= 5'd10 && n <= 5'd20;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Search verdicts
    // ---------------------------------------------------------------------------

    // One line each time a band search fills the table: the fail bit and the
    // band of N = 20 down to 10, read by the model's start rows
    integer verdicts;

    initial verdicts = $fopen("search.txt", "w");

    always @(posedge u_logic.u_sequencer.table_valid)
        if (u_logic.u_sequencer.after_search) begin
            #1;
            $fdisplay(verdicts, "%0t %b %b", $time, u_logic.u_sequencer.fail_bits, u_logic.u_sequencer.table_bands);
            $fflush(verdicts);
        end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign out = {p, ext, b, preset, hold, tclk_en, lock,
                  u_logic.ref_flag, u_logic.freq_flag, u_logic.cal_fail, u_logic.busy, u_logic.lol,
                  code, drst, track};

endmodule
