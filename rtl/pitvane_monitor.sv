// ------------------------------------------------------------------------------
// pitvane_monitor.sv    FB counter and 64-cycle frequency windows
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_monitor #(
    parameter int WIDTH     = 12,
    parameter int FREQ_TOL  = 2
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             hold,          // sequencer's HOLD, REF domain
    output logic [WIDTH-1:0] fb_count,      // FB edges seen, REF domain
    output logic             window_ready,  // window_count has just been renewed
    output logic [WIDTH-1:0] window_count,
    output logic             freq_flag
);

    // ---------------------------------------------------------------------------
    // Gray counter, FB domain
    // ---------------------------------------------------------------------------

    logic [WIDTH-1:0] fb_binary, fb_binary_next, fb_gray;

    assign fb_binary_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // ---------------------------------------------------------------------------
    // Into the REF domain
    // ---------------------------------------------------------------------------

    // Only one bit of the Gray code moves on each FB edge, so every sampled
    // word is a count that FB really passed through.
    logic [WIDTH-1:0] gray_synced, binary;

    pitvane_sync #(.WIDTH(WIDTH)) u_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (fb_gray),
        .q     (gray_synced)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        for (int i = 0; i < WIDTH; i++)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    assign binary = gray_to_binary(gray_synced);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fb_count <= '0;
        else
            fb_count <= binary;
    end

    // ---------------------------------------------------------------------------
    // Windows
    // ---------------------------------------------------------------------------

    // A window that HOLD overlaps is not judged. The window after HOLD's fall
    // starts three REF edges after the release edge, when fb_count has just
    // caught up with the FB edges before it. DRST leaves no FB edge in the
    // cycle before that edge, so the boundary lies clear of any edge.
    logic [5:0]       tick;
    logic             window_done, hold_last, restart_1, restart_2, judged;
    logic [WIDTH-1:0] window_start, count_now;

    assign window_done = (tick == 6'd63);
    assign count_now   = fb_count - window_start;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            tick         <= '0;
            hold_last    <= 1'b1;
            restart_1    <= 1'b0;
            restart_2    <= 1'b0;
            judged       <= 1'b0;
            window_ready <= 1'b0;
            window_start <= '0;
            window_count <= '0;
            freq_flag    <= 1'b0;
        end else begin
            hold_last    <= hold;
            restart_1    <= hold_last && !hold;
            restart_2    <= restart_1;
            window_ready <= 1'b0;

            if (hold)
                judged <= 1'b0;
            else if (restart_2)
                judged <= 1'b1;

            if (restart_2) begin
                tick         <= '0;
                window_start <= fb_count;
            end else begin
                tick <= tick + 1'b1;
                if (window_done) begin
                    window_start <= fb_count;
                    if (judged && !hold) begin
                        window_ready <= 1'b1;
                        window_count <= count_now;
                        freq_flag    <= (count_now > WIDTH'(64 + FREQ_TOL)) || (count_now < WIDTH'(64 - FREQ_TOL));
                    end
                end
            end
        end
    end

endmodule
