// ------------------------------------------------------------------------------
// pitvane_sequencer.sv    start-up, band search, lock detection and hops
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_sequencer #(
    parameter logic [21:0] BAND_TABLE      = '0,
    parameter logic [65:0] CODE_TABLE      = {11{6'd32}},
    parameter bit          TABLE_VALID     = 1'b0,
    parameter int          PRESET_CYCLES   = 18,     // 0.36 us of preset before each count and hop release
    parameter int          SEARCH_CYCLES   = 256,
    parameter int          LOCK_TOL        = 1,      // counts from 64 for lock
    parameter int          FREQ_TOL        = 2,      // counts from 64 before lock is lost
    parameter int          LOCK_WINDOWS    = 4,
    parameter int          TIMEOUT_WINDOWS = 16
) (
    input  logic        clk,            // REF
    input  logic        rst_n,
    input  logic        ref_lost,       // held from REF_FLAG until REF has run two cycles

    // requests from the register block
    input  logic        request,
    input  logic [4:0]  request_n,
    input  logic        request_recal,

    // monitor
    input  logic [11:0] fb_count,
    input  logic        window_ready,
    input  logic [11:0] window_count,

    // analog controls
    output logic [3:0]  p,
    output logic        ext,
    output logic [1:0]  band,
    output logic [5:0]  code,
    output logic        preset,
    output logic        hold,
    output logic        drst,
    output logic        tclk_en,

    // status
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        busy,
    output logic [21:0] table_bands,
    output logic [65:0] table_codes,
    output logic        table_valid
);

    // The ladder's codes 0 and 63 lie at the ends of the lock span, and
    // frequency falls as the code rises
    localparam logic [5:0] MID_CODE  = 6'd32;
    localparam logic [5:0] FAST_CODE = 6'd0;
    localparam logic [5:0] SLOW_CODE = 6'd63;

    // ---------------------------------------------------------------------------
    // States
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        FILL,
        CHOOSE,
        PRESETTING,
        WAIT_LOCK,
        LOCKED,
        FAIL,
        REF_LOST
    } state_t;

    state_t state;

    logic [4:0]  target;           // N being acquired or held
    logic [4:0]  divide;           // N on the divider
    logic [1:0]  next_band;
    logic [8:0]  timer;
    logic [2:0]  search_step;
    logic [11:0] search_start;
    logic [16:0] product [4];      // count times N of each band, mid-window
    logic [16:0] reach_fast;       // count times N, fastest band at the fast end of the span
    logic [16:0] reach_slow;       // count times N, slowest band at the slow end
    logic [3:0]  fill_index;
    logic [1:0]  fill_band;
    logic [16:0] best_distance;
    logic [1:0]  best_band;
    logic [10:0] fail_bits;
    logic        after_search;
    logic [2:0]  good_windows;
    logic [4:0]  waited_windows;
    logic        started;
    logic        pending, pending_recal;
    logic [4:0]  pending_n;

    // ---------------------------------------------------------------------------
    // Divider code
    // ---------------------------------------------------------------------------

    always_comb begin
        if (divide >= 5'd16) begin
            ext = 1'b0;
            p   = 4'(divide - 5'd16);
        end else begin
            ext = 1'b1;
            p   = {1'b0, 3'(divide - 5'd8)};
        end
    end

    // ---------------------------------------------------------------------------
    // Band table look-up and search arithmetic
    // ---------------------------------------------------------------------------

    function automatic logic [1:0] table_band(input logic [21:0] bands, input logic [4:0] n);
        logic [3:0] index;
        index = 4'(n - 5'd10);
        return bands[2*index +: 2];
    endfunction

    function automatic logic [5:0] table_code(input logic [65:0] codes, input logic [4:0] n);
        logic [3:0] index;
        index = 4'(n - 5'd10);
        return codes[6*index +: 6];
    endfunction

    function automatic logic table_fail(input logic [10:0] bits, input logic [4:0] n);
        return bits[4'(n - 5'd10)];
    endfunction

    logic [16:0] fill_target, fill_distance;
    logic [11:0] search_total;

    assign search_total  = fb_count - search_start;
    assign fill_target   = (17'(fill_index) + 17'd10) << 8;
    assign fill_distance = (product[fill_band] > fill_target) ? product[fill_band] - fill_target
                                                              : fill_target - product[fill_band];

    logic        fill_fails;
    logic [16:0] fill_best;

    // Neighbouring bands overlap by far more than their spacing inside the
    // lock span, so an N fails only outside the reach of the outer bands.
    assign fill_best  = (fill_band == 2'd0 || fill_distance < best_distance) ? fill_distance : best_distance;
    assign fill_fails = (fill_target > reach_fast) || (fill_target < reach_slow);

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic in_lock_window, in_freq_window;

    assign in_lock_window = (window_count <= 12'(64 + LOCK_TOL)) && (window_count >= 12'(64 - LOCK_TOL));
    assign in_freq_window = (window_count <= 12'(64 + FREQ_TOL)) && (window_count >= 12'(64 - FREQ_TOL));
    assign busy           = !(state == IDLE || state == LOCKED || state == FAIL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            target         <= 5'd20;
            divide         <= 5'd20;
            band           <= 2'd0;
            next_band      <= 2'd0;
            code           <= MID_CODE;
            preset         <= 1'b1;
            hold           <= 1'b1;
            drst           <= 1'b1;
            tclk_en        <= 1'b0;
            lock           <= 1'b0;
            lol            <= 1'b0;
            cal_fail       <= 1'b0;
            timer          <= '0;
            search_step    <= '0;
            search_start   <= '0;
            for (int k = 0; k < 4; k++)
                product[k] <= '0;
            reach_fast     <= '0;
            reach_slow     <= '0;
            fill_index     <= '0;
            fill_band      <= '0;
            best_distance  <= '0;
            best_band      <= '0;
            fail_bits      <= '0;
            table_bands    <= BAND_TABLE;
            table_codes    <= CODE_TABLE;
            table_valid    <= TABLE_VALID;
            after_search   <= 1'b0;
            good_windows   <= '0;
            waited_windows <= '0;
            started        <= 1'b0;
            pending        <= 1'b0;
            pending_recal  <= 1'b0;
            pending_n      <= 5'd20;
        end else begin
            drst <= 1'b0;

            // a request is held until the reference is back
            if (request) begin
                pending       <= 1'b1;
                pending_n     <= request_n;
                pending_recal <= request_recal;
            end

            // REF_FLAG has forced the outputs already; this ends a hop or search
            if (ref_lost) begin
                state   <= REF_LOST;
                preset  <= 1'b1;
                hold    <= 1'b1;
                tclk_en <= 1'b0;
                lock    <= 1'b0;

            end else if (pending && !request && state != REF_LOST) begin
                pending  <= 1'b0;
                started  <= 1'b1;
                target   <= pending_n;
                lol      <= 1'b0;
                cal_fail <= 1'b0;
                lock     <= 1'b0;

                if (state == LOCKED && !pending_recal && pending_n == target) begin
                    // a write of the held N only clears LOL
                    lock <= 1'b1;
                end else if (pending_recal || !table_valid) begin
                    start_search(pending_n);
                end else if (table_fail(fail_bits, pending_n)) begin
                    enter_fail();
                end else begin
                    // a hop from the table, in one band or across bands; TCLK_EN is kept
                    start_preset(pending_n, 1'b0);
                end

            end else begin
                case (state)

                    IDLE: ;

                    REF_LOST: begin
                        if (!started)
                            state <= IDLE;
                        else if (cal_fail)
                            enter_fail();
                        else if (table_valid)
                            start_preset(target, 1'b0);
                        else
                            start_search(target);
                    end

                    SEARCH_SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(PRESET_CYCLES - 1)) begin
                            timer        <= '0;
                            search_start <= fb_count;
                            state        <= SEARCH_COUNT;
                        end
                    end

                    // Every band at mid-window, then the fastest band at
                    // FAST_CODE and the slowest at SLOW_CODE. The fast end is
                    // counted at N = 20, which keeps FB inside its 5 ns clock,
                    // and the slow end at N = 10; each then resolves 0.4 % at
                    // the end of the range that it judges.
                    SEARCH_COUNT: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(SEARCH_CYCLES - 1)) begin
                            timer       <= '0;
                            search_step <= search_step + 1'b1;
                            state       <= SEARCH_SETTLE;
                            case (search_step)
                                3'd4: reach_fast <= 17'(search_total) * 17'(divide);
                                3'd5: reach_slow <= 17'(search_total) * 17'(divide);
                                default: product[search_step[1:0]] <= 17'(search_total) * 17'(divide);
                            endcase
                            case (search_step)
                                3'd3: begin
                                    band   <= 2'd3;
                                    code   <= FAST_CODE;
                                    divide <= 5'd20;
                                end
                                3'd4: begin
                                    band   <= 2'd0;
                                    code   <= SLOW_CODE;
                                    divide <= 5'd10;
                                end
                                3'd5: begin
                                    code       <= MID_CODE;
                                    divide     <= target;
                                    fill_index <= '0;
                                    fill_band  <= '0;
                                    state      <= FILL;
                                end
                                default: band <= search_step[1:0] + 1'b1;
                            endcase
                        end
                    end

                    // one band of one N a cycle; ties keep the slower band
                    FILL: begin
                        best_distance <= fill_best;
                        if (fill_band == 2'd0 || fill_distance < best_distance)
                            best_band <= fill_band;
                        fill_band <= fill_band + 1'b1;
                        if (fill_band == 2'd3) begin
                            table_bands[2*fill_index +: 2] <= (fill_distance < best_distance) ? fill_band : best_band;
                            table_codes[6*fill_index +: 6] <= MID_CODE;
                            fail_bits[fill_index]          <= fill_fails;
                            fill_index                     <= fill_index + 1'b1;
                            if (fill_index == 4'd10) begin
                                table_valid <= 1'b1;
                                state       <= CHOOSE;
                            end
                        end
                    end

                    // the table has just been filled
                    CHOOSE: begin
                        if (table_fail(fail_bits, target))
                            enter_fail();
                        else
                            start_preset(target, 1'b1);
                    end

                    // DRST holds the divider in the last cycle only, so FB runs
                    // for the watchdog through the rest of the preset
                    PRESETTING: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(PRESET_CYCLES - 2)) begin
                            drst <= 1'b1;
                            band <= next_band;
                        end
                        if (timer == 9'(PRESET_CYCLES - 1)) begin
                            preset <= 1'b0;
                            hold   <= 1'b0;
                            wait_for_lock(after_search);
                        end
                    end

                    // the monitor gives whole windows from HOLD's fall only
                    WAIT_LOCK: begin
                        if (window_ready && window_count == '0) begin
                            start_search(target);
                        end else if (window_ready) begin
                            if (waited_windows != 5'(TIMEOUT_WINDOWS - 1))
                                waited_windows <= waited_windows + 1'b1;
                            if (in_lock_window) begin
                                good_windows <= good_windows + 1'b1;
                                if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                                    lock    <= 1'b1;
                                    tclk_en <= 1'b1;
                                    state   <= LOCKED;
                                end
                            end else begin
                                good_windows <= '0;
                            end
                            if (!in_lock_window && waited_windows == 5'(TIMEOUT_WINDOWS - 1)) begin
                                if (after_search)
                                    enter_fail();
                                else
                                    start_search(target);
                            end
                        end
                    end

                    // a window with no FB edge at all is out of it too
                    LOCKED: begin
                        if (window_ready && !in_freq_window) begin
                            lol <= 1'b1;
                            start_search(target);
                        end
                    end

                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Steps shared by several states
    // ---------------------------------------------------------------------------

    task automatic start_search(input logic [4:0] n);
        state        <= SEARCH_SETTLE;
        target       <= n;
        divide       <= n;
        tclk_en      <= 1'b0;
        lock         <= 1'b0;
        code         <= MID_CODE;
        preset       <= 1'b1;
        hold         <= 1'b1;
        drst         <= 1'b1;
        table_valid  <= 1'b0;
        search_step  <= '0;
        band         <= 2'd0;
        timer        <= '0;
        after_search <= 1'b1;
    endtask

    // A slower band is taken at once and a faster one with DRST, so the ring
    // never runs in the faster band from the old VCTRL.
    task automatic start_preset(input logic [4:0] n, input logic searched);
        state        <= PRESETTING;
        divide       <= n;
        code         <= table_code(table_codes, n);
        next_band    <= table_band(table_bands, n);
        if (table_band(table_bands, n) < band)
            band <= table_band(table_bands, n);
        preset       <= 1'b1;
        hold         <= 1'b1;
        lock         <= 1'b0;
        timer        <= '0;
        after_search <= searched;
    endtask

    task automatic wait_for_lock(input logic searched);
        state          <= WAIT_LOCK;
        lock           <= 1'b0;
        good_windows   <= '0;
        waited_windows <= '0;
        after_search   <= searched;
    endtask

    task automatic enter_fail();
        state    <= FAIL;
        cal_fail <= 1'b1;
        preset   <= 1'b1;
        hold     <= 1'b1;
        tclk_en  <= 1'b0;
        lock     <= 1'b0;
    endtask

endmodule
