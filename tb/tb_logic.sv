// ------------------------------------------------------------------------------
// tb_logic.sv    self-checking bench of the logic around its loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic;

    // 0: cases that start with a band search; 1: cases on the table from the parameter
    parameter bit          TABLE_VALID = 1'b0;
    parameter logic [65:0] CODE_TABLE  = {11{6'd32}};

    localparam int HOP_CYCLES = 18;

`include "tuning_tt.svh"

    localparam logic [3:0] CTRL      = 4'h0;
    localparam logic [3:0] STATUS    = 4'h1;
    localparam logic [3:0] COUNT     = 4'h2;
    localparam logic [3:0] BANDS     = 4'h3;
    localparam logic [3:0] CODES0    = 4'h4;
    localparam logic [3:0] TRACK_REG = 4'h7;

    localparam int START = 8;
    localparam int RECAL = 9;

    localparam int ST_LOCK      = 0;
    localparam int ST_LOL       = 1;
    localparam int ST_CAL_FAIL  = 2;
    localparam int ST_FREQ_FLAG = 3;
    localparam int ST_REF_FLAG  = 4;
    localparam int ST_BUSY      = 5;

    localparam real LOCK_TIMEOUT_US = 80.0;

    // ---------------------------------------------------------------------------
    // Clocks and the design
    // ---------------------------------------------------------------------------

    logic        RESETN, REF, PCLK, FB;
    logic        PSEL, PENABLE, PWRITE, PREADY, PSLVERR;
    logic [3:0]  PADDR, P;
    logic [31:0] PWDATA, PRDATA;
    logic        EXT, PRESET, HOLD, DRST, TRACK, CMP, TCLK_EN, LOCK;
    logic [1:0]  B;
    logic [5:0]  C;
    bit          ref_running;

    initial begin
        REF         = 1'b0;
        PCLK        = 1'b0;
        ref_running = 1'b1;
    end

    always #10 if (ref_running) REF = !REF;     // 50 MHz
    always #15 PCLK = !PCLK;                    // 33 MHz, unrelated to REF

    pitvane_logic #(
        .BAND_TABLE        (TUNING_BAND_TABLE),
        .CODE_TABLE        (CODE_TABLE),
        .TABLE_VALID       (TABLE_VALID),
        .HOP_PRESET_CYCLES (HOP_CYCLES)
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
        .PRDATA  (PRDATA),
        .PREADY  (PREADY),
        .PSLVERR (PSLVERR),
        .P       (P),
        .EXT     (EXT),
        .B       (B),
        .C       (C),
        .PRESET  (PRESET),
        .HOLD    (HOLD),
        .DRST    (DRST),
        .TRACK   (TRACK),
        .CMP     (CMP),
        .TCLK_EN (TCLK_EN),
        .LOCK    (LOCK)
    );

    pitvane_loop loop (
        .REF     (REF),
        .P       (P),
        .EXT     (EXT),
        .B       (B),
        .C       (C),
        .PRESET  (PRESET),
        .HOLD    (HOLD),
        .DRST    (DRST),
        .TRACK   (TRACK),
        .TCLK_EN (TCLK_EN),
        .FB      (FB),
        .CMP     (CMP)
    );

    // ---------------------------------------------------------------------------
    // Case bookkeeping
    // ---------------------------------------------------------------------------

    string  case_name = "none";
    integer case_failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            case_failures = case_failures + 1;
            $display("check fail: %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
        end
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        $display("begin %s (at %0.3f us)", name, $realtime / 1000.0);
    endtask

    task automatic plan(input string names);
        $display("plan %s", names);
    endtask

    task automatic end_case();
        $display("case %s failures = %0d", case_name, case_failures);
    endtask

    // ---------------------------------------------------------------------------
    // Watchers
    // ---------------------------------------------------------------------------

    // The tile clock gate must never open before lock
    always @(posedge TCLK_EN) begin
        #0.001;
        check(LOCK === 1'b1, "TCLK_EN rose without LOCK");
    end

    integer seen_lock, seen_tclk_high, seen_tclk_low, seen_preset, seen_hold, seen_lol, seen_freq_flag;
    integer band_changes, drst_pulses;
    real    preset_rise_ns, preset_fall_ns;

    // REF edge of the last change of each output, numbered from the start of
    // the run; -1 when it has not changed since the watch was cleared
    integer ref_edge = 0;
    real    ref_rise_ns = 0.0;
    integer preset_rise_edge, preset_fall_edge, hold_rise_edge, hold_fall_edge;
    integer drst_rise_edge, drst_fall_edge, band_edge, divider_edge, code_edge, lock_fall_edge;
    real    hold_fall_ns, drst_rise_ns, drst_fall_ns;
    bit     drst_off_edge, release_off_edge;
    real    first_fb_ns;        // first FB rise after HOLD fell
    integer fb_in_restart;      // FB rises while DRST held the divider

    task automatic clear_watch();
        seen_lock        = 0;
        seen_tclk_high   = 0;
        seen_tclk_low    = 0;
        seen_preset      = 0;
        seen_hold        = 0;
        seen_lol         = 0;
        seen_freq_flag   = 0;
        band_changes     = 0;
        drst_pulses      = 0;
        preset_rise_ns   = -1.0;
        preset_fall_ns   = -1.0;
        hold_fall_ns     = -1.0;
        drst_rise_ns     = -1.0;
        drst_fall_ns     = -1.0;
        preset_rise_edge = -1;
        preset_fall_edge = -1;
        hold_rise_edge   = -1;
        hold_fall_edge   = -1;
        drst_rise_edge   = -1;
        drst_fall_edge   = -1;
        band_edge        = -1;
        divider_edge     = -1;
        code_edge        = -1;
        lock_fall_edge   = -1;
        drst_off_edge    = 1'b0;
        release_off_edge = 1'b0;
        first_fb_ns      = -1.0;
        fb_in_restart    = 0;
    endtask

    initial clear_watch();

    always #5 begin
        if (LOCK === 1'b1)           seen_lock      = seen_lock + 1;
        if (TCLK_EN === 1'b1)        seen_tclk_high = seen_tclk_high + 1;
        if (TCLK_EN !== 1'b1)        seen_tclk_low  = seen_tclk_low + 1;
        if (PRESET !== 1'b0)         seen_preset    = seen_preset + 1;
        if (HOLD !== 1'b0)           seen_hold      = seen_hold + 1;
        if (dut.lol !== 1'b0)        seen_lol       = seen_lol + 1;
        if (dut.freq_flag !== 1'b0)  seen_freq_flag = seen_freq_flag + 1;
    end

    integer fb_edges = 0;

    always @(posedge REF) begin
        ref_edge    = ref_edge + 1;
        ref_rise_ns = $realtime;
    end

    // the divider rests with FB high, which may add one rise as DRST rises
    always @(posedge FB) begin
        fb_edges = fb_edges + 1;
        if (DRST === 1'b1 && $realtime > drst_rise_ns + 1.0)
            fb_in_restart = fb_in_restart + 1;
        if (first_fb_ns < 0.0 && hold_fall_ns >= 0.0 && $realtime > hold_fall_ns)
            first_fb_ns = $realtime;
    end

    always @(negedge LOCK)   lock_fall_edge = ref_edge;
    always @(P or EXT)       divider_edge = ref_edge;
    always @(C)              code_edge = ref_edge;
    always @(posedge HOLD)   hold_rise_edge = ref_edge;

    always @(B) begin
        band_changes = band_changes + 1;
        band_edge    = ref_edge;
    end

    always @(posedge PRESET) begin
        preset_rise_ns   = $realtime;
        preset_rise_edge = ref_edge;
    end

    always @(negedge PRESET) begin
        preset_fall_ns   = $realtime;
        preset_fall_edge = ref_edge;
        if ($realtime != ref_rise_ns)
            release_off_edge = 1'b1;
    end

    always @(negedge HOLD) begin
        hold_fall_ns   = $realtime;
        hold_fall_edge = ref_edge;
    end

    always @(posedge DRST) begin
        drst_pulses    = drst_pulses + 1;
        drst_rise_ns   = $realtime;
        drst_rise_edge = ref_edge;
        if ($realtime != ref_rise_ns)
            drst_off_edge = 1'b1;
    end

    always @(negedge DRST) begin
        drst_fall_ns   = $realtime;
        drst_fall_edge = ref_edge;
    end

    // ---------------------------------------------------------------------------
    // APB3 transfers
    // ---------------------------------------------------------------------------

    initial begin
        PSEL    = 1'b0;
        PENABLE = 1'b0;
        PWRITE  = 1'b0;
        PADDR   = '0;
        PWDATA  = '0;
    end

    task automatic apb(input bit write, input logic [3:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output bit error);
        @(posedge PCLK);
        PSEL    <= 1'b1;
        PENABLE <= 1'b0;
        PWRITE  <= write;
        PADDR   <= address;
        PWDATA  <= data;
        @(posedge PCLK);
        PENABLE <= 1'b1;
        @(posedge PCLK);
        while (PREADY !== 1'b1)
            @(posedge PCLK);
        read_data = PRDATA;
        error     = PSLVERR;
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
    endtask

    task automatic apb_write(input logic [3:0] address, input logic [31:0] data, output bit error);
        logic [31:0] unused;
        apb(1'b1, address, data, unused, error);
    endtask

    task automatic apb_read(input logic [3:0] address, output logic [31:0] data, output bit error);
        apb(1'b0, address, '0, data, error);
    endtask

    task automatic write_ctrl(input integer n, input bit start, input bit recal);
        bit error;
        apb_write(CTRL, (32'(recal) << RECAL) | (32'(start) << START) | 32'(n), error);
        check(!error, $sformatf("CTRL write of N = %0d refused", n));
    endtask

    task automatic read_status(output logic [31:0] status);
        bit error;
        #200;       // the snapshot crosses into PCLK in a few cycles of each clock
        apb_read(STATUS, status, error);
        check(!error, "STATUS read refused");
    endtask

    // ---------------------------------------------------------------------------
    // Expected results from the loop's own tuning
    // ---------------------------------------------------------------------------

    function automatic integer ratio();
        return EXT ? 8 + 4 * P[2] + 2 * P[1] + P[0] : 16 + 8 * P[3] + 4 * P[2] + 2 * P[1] + P[0];
    endfunction

    // The nearest band is right, and so is the next nearest when it lies within
    // 1 % of the target (two counts of a window) of the nearest.
    function automatic bit band_right(input integer n, input integer band);
        real    target, distance [0:3];
        integer best, runner_up;
        target = 50.0 * n;
        for (int b = 0; b < 4; b++)
            distance[b] = (loop.mid_window_mhz(b) > target) ? loop.mid_window_mhz(b) - target
                                                           : target - loop.mid_window_mhz(b);
        best = 0;
        for (int b = 1; b < 4; b++)
            if (distance[b] < distance[best])
                best = b;
        runner_up = (best == 0) ? 1 : 0;
        for (int b = 0; b < 4; b++)
            if (b != best && distance[b] < distance[runner_up])
                runner_up = b;
        return band == best || (distance[runner_up] - distance[best] < 0.01 * target && band == runner_up);
    endfunction

    function automatic integer table_entry(input logic [21:0] bands, input integer n);
        return bands[2*(n-10) +: 2];
    endfunction

    // Scale each band so that its mid-window frequency lies where a case needs
    // it; zero leaves a band as the fit has it.
    task automatic set_mid_windows(input real mhz0, input real mhz1, input real mhz2, input real mhz3);
        real wanted [0:3];
        wanted = '{mhz0, mhz1, mhz2, mhz3};
        for (int b = 0; b < 4; b++) begin
            loop.band_scale[b] = 1.0;
            if (wanted[b] > 0.0)
                loop.band_scale[b] = wanted[b] / loop.mid_window_mhz(b);
        end
    endtask

    // Scale every band alike so that one band runs at mhz at the tap of a code
    task automatic scale_tuning(input integer band, input integer code, input real mhz);
        real factor;
        factor = mhz / loop.tuning(band, loop.tap_volts(code));
        for (int b = 0; b < 4; b++)
            loop.band_scale[b] = factor;
    endtask

    // ---------------------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------------------

    task automatic do_reset();
        RESETN = 1'b0;
        #100;
        RESETN = 1'b1;
        #300;
    endtask

    task automatic wait_lock(output bit locked);
        fork
            wait (LOCK === 1'b1);
            #(LOCK_TIMEOUT_US * 1000.0);
        join_any
        disable fork;
        #1;
        locked = (LOCK === 1'b1);
    endtask

    // LOCK falls a few cycles after a write, once the request has crossed into REF
    task automatic wait_unlock(output bit fell);
        fork
            wait (LOCK === 1'b0);
            #1000;
        join_any
        disable fork;
        fell = (LOCK === 1'b0);
    endtask

    // Tile clock cycles over 2 us against N * 100
    task automatic check_frequency(input integer n);
        integer first, cycles;
        first = loop.clock_cycles;
        #2000;
        cycles = loop.clock_cycles - first;
        check(cycles >= 100 * n - 2 && cycles <= 100 * n + 2,
              $sformatf("%0d clock cycles in 2 us at N = %0d", cycles, n));
    endtask

    task automatic check_code_registers(input logic [65:0] codes);
        logic [31:0] data;
        bit          error;
        for (int r = 0; r < 3; r++) begin
            apb_read(CODES0 + 4'(r), data, error);
            for (int j = 0; j < 4; j++)
                if (4 * r + j <= 10)
                    check(!error && data[8*j +: 8] == {2'd0, codes[6*(4*r+j) +: 6]},
                          $sformatf("CODES%0d reads 0x%0h, byte %0d should be %0d", r, data, j,
                                    codes[6*(4*r+j) +: 6]));
                else
                    check(!error && data[8*j +: 8] == 8'd0, $sformatf("CODES%0d reads 0x%0h", r, data));
        end
    endtask

    task automatic check_locked(input integer n);
        logic [31:0] status, count;
        bit          error;
        check(LOCK === 1'b1, "LOCK low");
        check(TCLK_EN === 1'b1 && PRESET === 1'b0 && HOLD === 1'b0, "TCLK_EN, PRESET or HOLD wrong in lock");
        check(ratio() == n, $sformatf("divider set to %0d, not %0d", ratio(), n));
        check_frequency(n);
        read_status(status);
        check(status[ST_LOCK] && !status[ST_CAL_FAIL] && !status[ST_BUSY] && !status[ST_REF_FLAG]
              && !status[ST_FREQ_FLAG], $sformatf("STATUS 0x%0h in lock", status));
        check(status[9:8] == B, "STATUS band differs from B");
        apb_read(COUNT, count, error);
        check(!error && count >= 63 && count <= 65, $sformatf("COUNT %0d in lock", count));
    endtask

    // Start from reset at N and check the band search and lock
    task automatic start_to_lock(input integer n, input bit from_reset);
        logic [31:0] bands;
        bit          locked, error;
        integer      tile_before;
        if (from_reset)
            do_reset();
        clear_watch();
        tile_before = loop.tile_cycles;
        write_ctrl(n, 1'b1, 1'b0);
        wait_lock(locked);
        check(locked, $sformatf("no lock at N = %0d", n));
        check(loop.tile_cycles - tile_before <= 1, "tile clock ran before lock");
        check(band_changes >= 3, "no band search seen");
        check(band_right(n, B), $sformatf("band %0d picked at N = %0d", B, n));
        check(drst_pulses == 2 && !drst_off_edge,
              $sformatf("%0d DRST pulses in the search and release, not 2", drst_pulses));
        if (locked) begin
            check_locked(n);
            check_code_registers({11{6'd32}});
            apb_read(BANDS, bands, error);
            check(bands[31] === 1'b1, "BANDS not valid after the search");
            for (int k = 10; k <= 20; k++)
                check(band_right(k, table_entry(bands[21:0], k)),
                      $sformatf("table holds band %0d for N = %0d", table_entry(bands[21:0], k), k));
        end
    endtask

    task automatic expect_cal_fail(input integer n);
        logic [31:0] status;
        integer      tile_before;
        do_reset();
        clear_watch();
        tile_before = loop.tile_cycles;
        write_ctrl(n, 1'b1, 1'b0);
        #40000;
        read_status(status);
        check(status[ST_CAL_FAIL], "CAL_FAIL not set");
        check(!status[ST_BUSY] && !status[ST_LOCK], $sformatf("STATUS 0x%0h after the failed search", status));
        check(seen_lock == 0, "LOCK rose");
        check(seen_tclk_high == 0 && loop.tile_cycles == tile_before, "tile clock enabled");
        check(PRESET === 1'b1 && HOLD === 1'b1, "PRESET and HOLD not held after CAL_FAIL");
    endtask

    // the table that hops take, from the parameters or from the last search
    logic [21:0] hop_bands;
    logic [65:0] hop_codes;
    bit          codes_fitted = 1'b0;     // hop_codes hold the loop's own lock points
    integer      in_band_from, in_band_to, change_from, change_to;

    function automatic integer table_code(input integer n);
        return hop_codes[6*(n-10) +: 6];
    endfunction

    // The edges of one hop from edge h, where PRESET rose, to the release
    // edge, HOP_CYCLES later
    task automatic check_hop_edges(input integer n, input integer band_before, input integer code_before,
                                   input integer n_before);
        integer h, release_edge, new_band;
        h            = preset_rise_edge;
        release_edge = h + HOP_CYCLES;
        new_band     = table_entry(hop_bands, n);
        check(h >= 0, "PRESET did not rise");
        check(hold_rise_edge == h, $sformatf("HOLD rose at edge %0d, PRESET at %0d", hold_rise_edge, h));
        check(lock_fall_edge == h, $sformatf("LOCK fell at edge %0d, PRESET rose at %0d", lock_fall_edge, h));
        check(n == n_before || divider_edge == h,
              $sformatf("divider took N at edge %0d, PRESET rose at %0d", divider_edge, h));
        check(table_code(n) == code_before || code_edge == h,
              $sformatf("code changed at edge %0d, PRESET rose at %0d", code_edge, h));
        check(C == table_code(n), $sformatf("code %0d after the hop, table holds %0d", C, table_code(n)));
        check(preset_fall_edge == release_edge,
              $sformatf("PRESET fell %0d edges after it rose, not %0d", preset_fall_edge - h, HOP_CYCLES));
        check(hold_fall_edge == release_edge && drst_fall_edge == release_edge
              && hold_fall_ns == preset_fall_ns && drst_fall_ns == preset_fall_ns,
              "PRESET, DRST and HOLD did not fall on one REF edge");
        check(!release_off_edge, "PRESET fell away from a REF rise");
        check(drst_pulses == 1 && drst_rise_edge == release_edge - 1 && !drst_off_edge,
              $sformatf("%0d DRST pulses, last from edge %0d to %0d", drst_pulses, drst_rise_edge, drst_fall_edge));
        check(drst_fall_ns - drst_rise_ns == 20.0,
              $sformatf("DRST high for %0.1f ns, not one REF cycle", drst_fall_ns - drst_rise_ns));
        check(fb_in_restart == 0, $sformatf("%0d FB rises while DRST was high", fb_in_restart));
        // N periods after the release, which the preset sets within a code step
        if (codes_fitted)
            check(first_fb_ns - hold_fall_ns > 19.0 && first_fb_ns - hold_fall_ns < 21.0,
                  $sformatf("first FB rise %0.2f ns after the release", first_fb_ns - hold_fall_ns));
        if (new_band < band_before)
            check(band_changes == 1 && band_edge == h,
                  $sformatf("slower band taken at edge %0d, PRESET rose at %0d", band_edge, h));
        else if (new_band > band_before)
            check(band_changes == 1 && band_edge == release_edge - 1,
                  $sformatf("faster band taken at edge %0d, DRST rose at %0d", band_edge, drst_rise_edge));
        else
            check(band_changes == 0, "band changed on an in-band hop");
        check(B == new_band, $sformatf("band %0d after the hop to N = %0d, table holds %0d", B, n, new_band));
    endtask

    // A hop from the table, with TCLK_EN high all through
    task automatic hop(input integer n, input bit band_change);
        bit     locked;
        integer band_before, code_before, n_before;
        band_before = B;
        code_before = C;
        n_before    = ratio();
        clear_watch();
        write_ctrl(n, 1'b1, 1'b0);
        wait_unlock(locked);
        check(locked, "LOCK did not fall on the hop");
        wait_lock(locked);
        check(locked, $sformatf("no lock after the hop to N = %0d", n));
        check(seen_tclk_low == 0, "TCLK_EN fell during the hop");
        check(seen_lol == 0 && seen_freq_flag == 0, "LOL or FREQ_FLAG rose in the hop");
        check(band_change == (table_entry(hop_bands, n) != band_before), "hop picked in the wrong band");
        check_hop_edges(n, band_before, code_before, n_before);
        $display("note: %s: N = %0d to %0d, first FB rise %0.2f ns after the release, LOCK %0.2f us after PRESET",
                 case_name, n_before, n, first_fb_ns - hold_fall_ns, ($realtime - preset_rise_ns) / 1000.0);
        if (locked)
            check_locked(n);
    endtask

    // Stop REF at a level, see the flag act at once, and relock once REF returns
    task automatic reference_loss(input bit level);
        logic [31:0] status;
        bit          locked;
        integer      n, band_before, cycles_before;
        real         stop_ns;
        n           = ratio();
        band_before = B;
        if (level)
            @(posedge REF);
        else
            @(negedge REF);
        ref_running = 1'b0;
        stop_ns     = $realtime;

        fb_edges = 0;

        // The ring slows as VCTRL climbs with REF gone, so the limit is in FB
        // edges: two to synchronise, one to compare, and eight quiet ones.
        while ((TCLK_EN !== 1'b0 || PRESET !== 1'b1 || HOLD !== 1'b1) && fb_edges <= 16)
            #1;
        check(TCLK_EN === 1'b0 && PRESET === 1'b1 && HOLD === 1'b1, "TCLK_EN, PRESET or HOLD did not act");
        check(fb_edges >= 8 && fb_edges <= 12, $sformatf("flag acted after %0d FB edges", fb_edges));
        $display("note: %s: flag acted %0.1f ns and %0d FB edges after REF stopped", case_name,
                 $realtime - stop_ns, fb_edges);
        check(REF === level, "REF moved while stopped");
        check(LOCK === 1'b0, "LOCK high without a reference");

        read_status(status);
        check(status[ST_REF_FLAG] && !status[ST_LOCK], $sformatf("STATUS 0x%0h without a reference", status));
        cycles_before = loop.clock_cycles;
        #2000;
        check(loop.clock_cycles - cycles_before > 500, "the ring stopped without a reference");
        check(loop.vctrl > loop.tap_volts(C) - 0.002 && loop.vctrl < loop.tap_volts(C) + 0.002,
              $sformatf("VCTRL at %0.4f V, not held at code %0d", loop.vctrl, C));

        clear_watch();
        cycles_before = loop.tile_cycles;
        ref_running   = 1'b1;
        wait_lock(locked);
        check(locked, "no relock after the reference returned");
        check(band_changes == 0 && B == band_before, "band changed on relock");
        check(seen_preset > 0, "no preset before the relock");
        check(loop.tile_cycles - cycles_before <= 1, "tile clock ran before relock");
        if (locked)
            check_locked(n);
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    task automatic case_reset_mid_search();
        logic [31:0] status;
        do_reset();
        write_ctrl(20, 1'b1, 1'b0);
        #8000;
        check(PRESET === 1'b1 && HOLD === 1'b1 && TCLK_EN === 1'b0, "not searching 8 us after START");
        RESETN = 1'b0;
        #1;
        check(PRESET === 1'b1 && HOLD === 1'b1 && DRST === 1'b1 && TCLK_EN === 1'b0 && LOCK === 1'b0
              && B == 2'd0 && C == 6'd32 && TRACK === 1'b0, "outputs not at reset values while RESETN is low");
        #100;
        RESETN = 1'b1;
        #300;
        check(DRST === 1'b0, "DRST still high after reset");
        read_status(status);
        check(status == 32'd0, $sformatf("STATUS 0x%0h after reset", status));
        clear_watch();
        #3000;
        check(band_changes == 0 && seen_preset >= 595 && seen_tclk_high == 0,
              "sequencer moved after reset with no START");
    endtask

    // REF lost part way through a search: the search starts again once REF is back
    task automatic case_ref_stop_in_search();
        logic [31:0] status;
        bit          locked;
        integer      tile_before;
        do_reset();
        clear_watch();
        tile_before = loop.tile_cycles;
        write_ctrl(20, 1'b1, 1'b0);
        #8000;
        @(negedge REF);
        ref_running = 1'b0;
        #2000;
        read_status(status);
        check(status[ST_REF_FLAG], $sformatf("STATUS 0x%0h without a reference", status));
        check(PRESET === 1'b1 && HOLD === 1'b1 && TCLK_EN === 1'b0, "outputs wrong without a reference");
        band_changes = 0;
        ref_running  = 1'b1;
        wait_lock(locked);
        check(locked, "no lock after the reference returned");
        check(band_changes >= 3, "the search did not start again");
        check(band_right(20, B), $sformatf("band %0d picked at N = 20", B));
        check(seen_tclk_high <= 1 && loop.tile_cycles - tile_before <= 1, "tile clock ran before lock");
        if (locked)
            check_locked(20);
    endtask

    task automatic case_recal();
        logic [31:0] status;
        bit          locked;
        integer      tile_before;
        clear_watch();
        write_ctrl(ratio(), 1'b1, 1'b1);
        #400;
        tile_before = loop.tile_cycles;
        check(TCLK_EN === 1'b0 && PRESET === 1'b1 && HOLD === 1'b1, "RECAL did not start a search");
        read_status(status);
        check(status[ST_BUSY] && !status[ST_LOCK], $sformatf("STATUS 0x%0h in the search", status));
        wait_lock(locked);
        check(locked, "no lock after RECAL");
        check(band_changes >= 3, "no band search seen after RECAL");
        check(loop.tile_cycles - tile_before <= 1, "tile clock ran during the search");
        if (locked)
            check_locked(ratio());
    endtask

    // The band nearer the target must win when the two differ by 1.6 % of it,
    // which a 16-cycle window could not tell apart (design review, case 4).
    task automatic case_boundary(input real below_mhz, input real above_mhz, input integer want);
        set_mid_windows(500.0, below_mhz, above_mhz, 1000.0);
        start_to_lock(15, 1'b1);
        check(B == want, $sformatf("band %0d picked, nearest is %0d", B, want));
        set_mid_windows(0.0, 0.0, 0.0, 0.0);
    endtask

    task automatic case_loss_of_lock();
        logic [31:0] status;
        bit          locked, flagged;
        integer      n, tile_before;
        n = ratio();
        clear_watch();
        flagged     = 1'b0;
        tile_before = loop.tile_cycles;
        loop.stuck  = 1'b1;
        #1000;
        loop.stuck  = 1'b0;
        for (int t = 0; t < 200 && !flagged; t++) begin
            #20;
            flagged = (dut.freq_flag === 1'b1);
        end
        check(flagged, "FREQ_FLAG never set");
        #100;
        check(TCLK_EN === 1'b0, "loss of lock did not close the tile clock");
        tile_before = loop.tile_cycles;
        wait_lock(locked);
        check(locked, "no relock after loss of lock");
        check(band_changes >= 3, "no band search after loss of lock");
        check(loop.tile_cycles - tile_before <= 1, "tile clock ran during the search");
        read_status(status);
        check(status[ST_LOL] && status[ST_LOCK], $sformatf("STATUS 0x%0h after relock, LOL sticky", status));
        write_ctrl(n, 1'b1, 1'b0);
        read_status(status);
        check(!status[ST_LOL] && status[ST_LOCK], $sformatf("STATUS 0x%0h, LOL not cleared by START", status));
    endtask

    task automatic case_registers();
        logic [31:0] data;
        bit          error;
        integer      n;
        n = ratio();

        apb_read(CTRL, data, error);
        check(!error && data == 32'(n), $sformatf("CTRL reads 0x%0h", data));
        apb_write(CTRL, 32'd12, error);
        check(!error, "CTRL write without START refused");
        apb_read(CTRL, data, error);
        check(!error && data == 32'd12, $sformatf("CTRL reads 0x%0h after writing N = 12", data));
        #1500;
        check(LOCK === 1'b1 && ratio() == n, "a write without START acted");

        apb_write(CTRL, (32'd1 << START) | 32'd9, error);
        check(error, "N = 9 taken");
        apb_write(CTRL, (32'd1 << START) | 32'd21, error);
        check(error, "N = 21 taken");
        apb_read(CTRL, data, error);
        check(data == 32'd12, "a refused write changed CTRL");

        for (int a = 1; a <= 7; a++) begin
            apb_write(4'(a), 32'hffff_ffff, error);
            check(error, $sformatf("write to read-only 0x%0h taken", a));
        end
        apb_read(4'h8, data, error);
        check(error && data == 0, "read of 0x8 gave no error");
        apb_read(4'hf, data, error);
        check(error && data == 0, "read of 0xf gave no error");
        check(PREADY === 1'b1, "PREADY low");

        apb_read(STATUS, data, error);
        check(!error && data == {22'd0, B, 8'b0000_0001}, $sformatf("STATUS reads 0x%0h", data));
        apb_read(COUNT, data, error);
        check(!error && data >= 63 && data <= 65, $sformatf("COUNT reads %0d", data));
        apb_read(BANDS, data, error);
        check(!error && data == {1'b1, 9'd0, TUNING_BAND_TABLE}, $sformatf("BANDS reads 0x%0h", data));
        check_code_registers({11{6'd32}});
        apb_read(TRACK_REG, data, error);
        check(!error && data == {26'd0, C}, $sformatf("TRACK reads 0x%0h with C = %0d", data, C));
        #1500;
        check(LOCK === 1'b1 && TCLK_EN === 1'b1 && ratio() == n, "register accesses disturbed the loop");
    endtask

    task automatic case_table_start(input integer n);
        bit     locked;
        real    start_ns;
        integer tile_before;
        do_reset();
        clear_watch();
        tile_before = loop.tile_cycles;
        start_ns    = $realtime;
        write_ctrl(n, 1'b1, 1'b0);
        wait_lock(locked);
        check(locked, $sformatf("no lock at N = %0d from the table", n));
        check(band_changes <= 1 && B == table_entry(TUNING_BAND_TABLE, n), "band not taken from the table");
        check(preset_fall_ns > start_ns && preset_fall_ns - start_ns < 1000.0,
              $sformatf("preset released %0.1f ns after START", preset_fall_ns - start_ns));
        check(loop.tile_cycles - tile_before <= 1, "tile clock ran before lock");
        if (locked)
            check_locked(n);
    endtask

    // N in the highest or lowest band of the table, for a hop to a faster or slower band
    function automatic integer n_in_band(input bit highest);
        integer best;
        best = 20;
        for (int n = 20; n >= 10; n--)
            if (highest ? table_entry(hop_bands, n) > table_entry(hop_bands, best)
                        : table_entry(hop_bands, n) < table_entry(hop_bands, best))
                best = n;
        return best;
    endfunction

    // Hops taken as soon as the last one locks, one written in a preset and one
    // while the lock windows run. None may raise LOL or FREQ_FLAG or close the
    // tile clock.
    task automatic case_back_to_back();
        integer targets [0:3];
        bit     locked;
        targets  = '{in_band_to, n_in_band(1'b1), n_in_band(1'b0), in_band_from};
        clear_watch();
        foreach (targets[k]) begin
            write_ctrl(targets[k], 1'b1, 1'b0);
            wait_unlock(locked);
            wait_lock(locked);
            check(locked && ratio() == targets[k], $sformatf("no lock at N = %0d", targets[k]));
        end

        write_ctrl(n_in_band(1'b1), 1'b1, 1'b0);
        @(posedge PRESET);
        repeat (6) @(posedge REF);
        write_ctrl(in_band_to, 1'b1, 1'b0);
        wait_lock(locked);
        check(locked && ratio() == in_band_to, "no lock after a hop written in a preset");

        write_ctrl(n_in_band(1'b0), 1'b1, 1'b0);
        @(negedge HOLD);
        repeat (40) @(posedge REF);
        check(LOCK === 1'b0 && PRESET === 1'b0, "lock windows not running");
        write_ctrl(n_in_band(1'b1), 1'b1, 1'b0);
        wait_lock(locked);
        check(locked && ratio() == n_in_band(1'b1), "no lock after a hop written in the lock windows");

        check(seen_tclk_low == 0, "TCLK_EN fell");
        check(seen_lol == 0, "LOL rose");
        check(seen_freq_flag == 0, "FREQ_FLAG rose");
        if (locked)
            check_locked(n_in_band(1'b1));
    endtask

    // REF stops in each cycle of a hop in turn, DRST's last. The flag must end
    // the hop at once, and the loop relocks from the preset once REF is back.
    task automatic case_ref_stop_in_hop();
        bit     locked;
        integer n, fb_before, waited;
        for (int k = 0; k < HOP_CYCLES; k++) begin
            n = (ratio() == n_in_band(1'b1)) ? n_in_band(1'b0) : n_in_band(1'b1);
            clear_watch();
            write_ctrl(n, 1'b1, 1'b0);
            @(posedge PRESET);
            repeat (k) @(posedge REF);
            #1;
            if (k == HOP_CYCLES - 1)
                check(DRST === 1'b1, "DRST low in the hop's last cycle");
            else
                check(DRST === 1'b0, $sformatf("DRST high in cycle %0d of the hop", k));
            if (k % 2)
                @(negedge REF);
            ref_running = 1'b0;
            fb_edges    = 0;
            waited      = 0;

            // up to 32 clock cycles of a restart, then the watchdog's count
            while ((TCLK_EN !== 1'b0 || PRESET !== 1'b1 || HOLD !== 1'b1 || DRST !== 1'b0 || LOCK !== 1'b0)
                   && fb_edges <= 20 && waited < 5000) begin
                #1;
                waited = waited + 1;
            end
            check(TCLK_EN === 1'b0 && PRESET === 1'b1 && HOLD === 1'b1 && DRST === 1'b0 && LOCK === 1'b0,
                  $sformatf("REF stopped in cycle %0d: TCLK_EN, PRESET, HOLD, DRST or LOCK did not act", k));
            check(dut.ref_flag === 1'b1, $sformatf("REF stopped in cycle %0d: no REF_FLAG", k));
            fb_before = fb_edges;
            #1000;
            check(fb_edges - fb_before > 10, $sformatf("REF stopped in cycle %0d: FB stopped too", k));
            check(TCLK_EN === 1'b0 && PRESET === 1'b1 && HOLD === 1'b1 && DRST === 1'b0,
                  $sformatf("REF stopped in cycle %0d: the hop went on", k));

            ref_running = 1'b1;
            wait_lock(locked);
            check(locked && ratio() == n, $sformatf("REF stopped in cycle %0d: no relock at N = %0d", k, n));
            check(B == table_entry(hop_bands, n) && C == table_code(n),
                  $sformatf("REF stopped in cycle %0d: band or code wrong after the relock", k));
            check(seen_lol == 0, $sformatf("REF stopped in cycle %0d: LOL rose", k));
        end
        if (locked)
            check_locked(n);
    endtask

    // The divider stuck after a hop's release counts nothing in the first
    // window, which must raise DRST and start a search. Stuck in lock, the
    // short window is a loss of lock, and the search's own DRST frees it.
    task automatic case_fb_stuck();
        logic [31:0] status;
        bit          locked;
        integer      n, release_edge;
        n = (ratio() == in_band_from) ? in_band_to : in_band_from;
        clear_watch();
        write_ctrl(n, 1'b1, 1'b0);
        @(negedge HOLD);
        release_edge       = ref_edge;
        loop.divider_stuck = 1'b1;
        drst_pulses        = 0;
        fork
            wait (DRST === 1'b1);
            #3000;
        join_any
        disable fork;
        #1;
        check(DRST === 1'b1 && !drst_off_edge, "DRST did not rise on a REF edge with FB stuck");
        check(ref_edge - release_edge <= 64 + 8,
              $sformatf("DRST rose %0d REF cycles after the release", ref_edge - release_edge));
        check(PRESET === 1'b1 && HOLD === 1'b1 && TCLK_EN === 1'b0 && B == 2'd0, "no search started");
        check(!loop.divider_stuck, "divider still stuck after DRST");
        wait_lock(locked);
        check(locked, "no lock after the search");
        check(band_changes >= 3, "no band search seen");
        read_status(status);
        check(!status[ST_LOL], "LOL set although the loop had not locked");
        if (locked)
            check_locked(n);

        clear_watch();
        loop.divider_stuck = 1'b1;
        fork
            wait (DRST === 1'b1);
            #4000;
        join_any
        disable fork;
        #1;
        check(DRST === 1'b1 && TCLK_EN === 1'b0 && PRESET === 1'b1, "no DRST and search with FB stuck in lock");
        check(!loop.divider_stuck, "divider still stuck after DRST");
        wait_lock(locked);
        check(locked, "no lock after the search");
        read_status(status);
        check(status[ST_LOL], "LOL not set after FB stuck in lock");
        if (locked)
            check_locked(n);
    endtask

    // ---------------------------------------------------------------------------
    // Hop pairs from the table
    // ---------------------------------------------------------------------------

    task automatic pick_hops(input logic [21:0] bands);
        integer span;
        span = -1;
        for (int a = 10; a <= 20; a++)
            for (int b = 10; b <= 20; b++)
                if (a != b && table_entry(bands, a) == table_entry(bands, b) && b - a > span) begin
                    span         = b - a;
                    in_band_from = b;
                    in_band_to   = a;
                end
        change_from = 20;
        change_to   = 10;
        for (int a = 10; a <= 20 && table_entry(bands, change_to) == table_entry(bands, change_from); a++)
            change_to = a;
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    logic [31:0] searched_bands;
    bit          unused_error;

    initial begin
        RESETN = 1'b0;
        #50;

        if (!TABLE_VALID) begin
            plan("start_n20 hop_band_change_searched recal start_n15 reset_mid_search start_n10");
            plan("cal_fail_far cal_fail_edge cal_fail_slow_edge cal_fail_stuck reach_fast_edge reach_slow_edge");
            plan("boundary_below boundary_above ref_stop_in_search");

            begin_case("start_n20");
            start_to_lock(20, 1'b1);
            end_case();

            begin_case("hop_band_change_searched");
            apb_read(BANDS, searched_bands, unused_error);
            hop_bands = searched_bands[21:0];
            hop_codes = {11{6'd32}};
            pick_hops(hop_bands);
            hop(change_to, 1'b1);
            end_case();

            begin_case("recal");
            case_recal();
            end_case();

            begin_case("start_n15");
            start_to_lock(15, 1'b1);
            end_case();

            begin_case("reset_mid_search");
            case_reset_mid_search();
            end_case();

            begin_case("start_n10");
            start_to_lock(10, 1'b0);
            end_case();

            begin_case("cal_fail_far");
            set_mid_windows(300.0, 340.0, 380.0, 420.0);
            expect_cal_fail(20);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            // the fastest band tops out 2 % below the target at code 0
            begin_case("cal_fail_edge");
            scale_tuning(3, 0, 980.0);
            expect_cal_fail(20);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            // the slowest band bottoms out 2 % above the target at code 63
            begin_case("cal_fail_slow_edge");
            scale_tuning(0, 63, 510.0);
            expect_cal_fail(10);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            begin_case("cal_fail_stuck");
            loop.stuck = 1'b1;
            expect_cal_fail(15);
            loop.stuck = 1'b0;
            end_case();

            // Reach 2.5 % past the target at the span's ends, with the nearest
            // band's mid-window about 40 % away, as with slow devices at -40 C
            begin_case("reach_fast_edge");
            scale_tuning(3, 0, 1025.0);
            start_to_lock(20, 1'b1);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            begin_case("reach_slow_edge");
            scale_tuning(0, 63, 488.0);
            start_to_lock(10, 1'b1);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            begin_case("boundary_below");
            case_boundary(710.0, 802.0, 1);
            end_case();

            begin_case("boundary_above");
            case_boundary(698.0, 790.0, 2);
            end_case();

            begin_case("ref_stop_in_search");
            case_ref_stop_in_search();
            end_case();

        end else begin
            plan("table_start code_table hop_in_band hop_in_band_back hop_band_faster hop_band_slower");
            plan("back_to_back ref_stop_high ref_stop_low ref_stop_in_hop fb_stuck loss_of_lock registers");
            hop_bands    = TUNING_BAND_TABLE;
            hop_codes    = CODE_TABLE;
            codes_fitted = 1'b1;
            pick_hops(hop_bands);

            begin_case("table_start");
            case_table_start(in_band_from);
            end_case();

            begin_case("code_table");
            check_code_registers(CODE_TABLE);
            check(C == table_code(in_band_from), $sformatf("code %0d at N = %0d", C, in_band_from));
            end_case();

            begin_case("hop_in_band");
            hop(in_band_to, 1'b0);
            end_case();

            begin_case("hop_in_band_back");
            hop(in_band_from, 1'b0);
            end_case();

            begin_case("hop_band_faster");
            hop(n_in_band(1'b1), 1'b1);
            end_case();

            begin_case("hop_band_slower");
            hop(n_in_band(1'b0), 1'b1);
            end_case();

            begin_case("back_to_back");
            case_back_to_back();
            end_case();

            begin_case("ref_stop_high");
            reference_loss(1'b1);
            end_case();

            begin_case("ref_stop_low");
            reference_loss(1'b0);
            end_case();

            begin_case("ref_stop_in_hop");
            case_ref_stop_in_hop();
            end_case();

            begin_case("fb_stuck");
            case_fb_stuck();
            end_case();

            begin_case("loss_of_lock");
            case_loss_of_lock();
            end_case();

            begin_case("registers");
            case_registers();
            end_case();
        end

        $display("bench done");
        $finish;
    end

endmodule
