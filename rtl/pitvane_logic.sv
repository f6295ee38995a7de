// ------------------------------------------------------------------------------
// pitvane_logic.sv    Pitvane control logic, top level
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_logic #(
    parameter logic [21:0] BAND_TABLE        = '0,            // bits [2k+1:2k] hold the band for N = 10 + k
    parameter logic [65:0] CODE_TABLE        = {11{6'd32}},   // bits [6k+5:6k] hold the preset code for N = 10 + k
    parameter bit          TABLE_VALID       = 1'b0,          // 1: the first start needs no search
    parameter int          HOP_PRESET_CYCLES = 18             // REF cycles of PRESET in a hop
) (
    input  logic        RESETN,
    input  logic        REF,
    input  logic        FB,

    input  logic        PCLK,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [3:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    output logic [3:0]  P,
    output logic        EXT,
    output logic [1:0]  B,
    output logic [5:0]  C,
    output logic        PRESET,
    output logic        HOLD,
    output logic        DRST,
    output logic        TRACK,
    input  logic        CMP,
    output logic        TCLK_EN,
    output logic        LOCK
);

    // ---------------------------------------------------------------------------
    // Resets
    // ---------------------------------------------------------------------------

    logic ref_rst_n, fb_rst_n, pclk_rst_n;

    pitvane_reset_sync u_ref_reset  (.clk(REF),  .arst_n(RESETN), .rst_n(ref_rst_n));
    pitvane_reset_sync u_fb_reset   (.clk(FB),   .arst_n(RESETN), .rst_n(fb_rst_n));
    pitvane_reset_sync u_pclk_reset (.clk(PCLK), .arst_n(RESETN), .rst_n(pclk_rst_n));

    // ---------------------------------------------------------------------------
    // Monitor and watchdog
    // ---------------------------------------------------------------------------

    logic [11:0] fb_count, window_count;
    logic        window_ready, freq_flag, ref_flag;
    logic        preset, hold, drst, tclk_en, lock, lol, cal_fail, busy, table_valid;

    // counts of a 64-cycle window that FREQ_FLAG and loss of lock allow either side
    localparam int FREQ_TOL = 2;

    pitvane_monitor #(.FREQ_TOL(FREQ_TOL)) u_monitor (
        .fb           (FB),
        .fb_rst_n     (fb_rst_n),
        .ref_clk      (REF),
        .ref_rst_n    (ref_rst_n),
        .hold         (hold),
        .fb_count     (fb_count),
        .window_ready (window_ready),
        .window_count (window_count),
        .freq_flag    (freq_flag)
    );

    pitvane_watchdog u_watchdog (
        .ref_clk   (REF),
        .ref_rst_n (ref_rst_n),
        .fb        (FB),
        .fb_rst_n  (fb_rst_n),
        .ref_flag  (ref_flag)
    );

    // REF_FLAG sets ref_lost at once and it clears two REF cycles after the
    // flag does, so the sequencer sees the loss even though REF has stopped.
    logic ref_found, ref_lost;

    pitvane_reset_sync u_ref_lost (.clk(REF), .arst_n(RESETN && !ref_flag), .rst_n(ref_found));
    assign ref_lost = !ref_found;

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic        request, request_recal;
    logic [4:0]  request_n;
    logic [21:0] table_bands;
    logic [65:0] table_codes;

    pitvane_sequencer #(
        .BAND_TABLE    (BAND_TABLE),
        .CODE_TABLE    (CODE_TABLE),
        .TABLE_VALID   (TABLE_VALID),
        .PRESET_CYCLES (HOP_PRESET_CYCLES),
        .FREQ_TOL      (FREQ_TOL)
    ) u_sequencer (
        .clk           (REF),
        .rst_n         (ref_rst_n),
        .ref_lost      (ref_lost),
        .request       (request),
        .request_n     (request_n),
        .request_recal (request_recal),
        .fb_count      (fb_count),
        .window_ready  (window_ready),
        .window_count  (window_count),
        .p             (P),
        .ext           (EXT),
        .band          (B),
        .code          (C),
        .preset        (preset),
        .hold          (hold),
        .drst          (drst),
        .tclk_en       (tclk_en),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .busy          (busy),
        .table_bands   (table_bands),
        .table_codes   (table_codes),
        .table_valid   (table_valid)
    );

    // REF_FLAG acts on these without a REF edge, since none may come
    assign PRESET  = preset  || ref_flag;
    assign HOLD    = hold    || ref_flag;
    assign DRST    = drst    && !ref_flag;
    assign TCLK_EN = tclk_en && !ref_flag;
    assign LOCK    = lock    && !ref_flag;

    // Tracking is not built yet, so the ladder is never powered for it and
    // the comparator's result is not read.
    assign TRACK = 1'b0;

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------

    pitvane_registers u_registers (
        .pclk          (PCLK),
        .pclk_rst_n    (pclk_rst_n),
        .psel          (PSEL),
        .penable       (PENABLE),
        .pwrite        (PWRITE),
        .paddr         (PADDR),
        .pwdata        (PWDATA),
        .prdata        (PRDATA),
        .pready        (PREADY),
        .pslverr       (PSLVERR),
        .ref_clk       (REF),
        .ref_rst_n     (ref_rst_n),
        .request       (request),
        .request_n     (request_n),
        .request_recal (request_recal),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .freq_flag     (freq_flag),
        .busy          (busy),
        .band          (B),
        .code          (C),
        .count         (window_count),
        .table_bands   (table_bands),
        .table_codes   (table_codes),
        .table_valid   (table_valid),
        .ref_flag      (ref_flag)
    );

endmodule
