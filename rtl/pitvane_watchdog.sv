// ------------------------------------------------------------------------------
// pitvane_watchdog.sv    missing-reference detector clocked by FB
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_watchdog #(
    parameter int QUIET_CYCLES = 8,
    parameter int START_CYCLES = 64
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic ref_flag       // FB domain
);

    // ---------------------------------------------------------------------------
    // Reference cycle counter, REF domain
    // ---------------------------------------------------------------------------

    // A Gray count of four bits is sampled rather than REF itself, because FB
    // at lock samples REF right on its edges, and a plain toggle aliases when
    // FB runs near half the reference during a search.
    logic [3:0] ref_binary, ref_binary_next, ref_gray;

    assign ref_binary_next = ref_binary + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_binary <= '0;
            ref_gray   <= '0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray   <= ref_binary_next ^ (ref_binary_next >> 1);
        end
    end

    // ---------------------------------------------------------------------------
    // Quiet counter, FB domain
    // ---------------------------------------------------------------------------

    logic [3:0] gray_synced, gray_last;
    logic [6:0] quiet;
    logic       armed, moved;

    pitvane_sync #(.WIDTH(4)) u_sync (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .d     (ref_gray),
        .q     (gray_synced)
    );

    assign moved = (gray_synced != gray_last);

    // Until the first reference edge is seen after reset, the limit is
    // START_CYCLES, so the reset release of the REF domain, which may lag FB's
    // by several FB cycles, raises no flag.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_last <= '0;
            quiet     <= '0;
            armed     <= 1'b0;
            ref_flag  <= 1'b0;
        end else begin
            gray_last <= gray_synced;
            if (moved) begin
                quiet    <= '0;
                armed    <= 1'b1;
                ref_flag <= 1'b0;
            end else if (quiet == 7'(armed ? QUIET_CYCLES - 1 : START_CYCLES - 1)) begin
                ref_flag <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
