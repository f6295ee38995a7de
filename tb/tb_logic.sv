// ------------------------------------------------------------------------------
// tb_logic.sv    self-checking bench of the logic around its loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic;

    // 0: cases that start with a band search; 1: cases on the table from the parameter
    parameter bit          TABLE_VALID = 1'b0;
    parameter logic [65:0] CODE_TABLE  = {11{6'd32}};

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
        CMP         = 1'b0;
        ref_running = 1'b1;
    end

    always #10 if (ref_running) REF = !REF;     // 50 MHz
    always #15 PCLK = !PCLK;                    // 33 MHz, unrelated to REF

    pitvane_logic #(
        .BAND_TABLE  (TUNING_BAND_TABLE),
        .CODE_TABLE  (CODE_TABLE),
        .TABLE_VALID (TABLE_VALID)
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
        .PRESET  (PRESET),
        .HOLD    (HOLD),
        .TCLK_EN (TCLK_EN),
        .FB      (FB)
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

    integer seen_lock, seen_tclk_high, seen_tclk_low, seen_preset, seen_hold, band_changes;
    real    preset_rise_ns, preset_fall_ns;

    task automatic clear_watch();
        seen_lock      = 0;
        seen_tclk_high = 0;
        seen_tclk_low  = 0;
        seen_preset    = 0;
        seen_hold      = 0;
        band_changes   = 0;
        preset_rise_ns = -1.0;
        preset_fall_ns = -1.0;
    endtask

    initial clear_watch();

    always #5 begin
        if (LOCK === 1'b1)    seen_lock      = seen_lock + 1;
        if (TCLK_EN === 1'b1) seen_tclk_high = seen_tclk_high + 1;
        if (TCLK_EN !== 1'b1) seen_tclk_low  = seen_tclk_low + 1;
        if (PRESET !== 1'b0)  seen_preset    = seen_preset + 1;
        if (HOLD !== 1'b0)    seen_hold      = seen_hold + 1;
    end

    integer fb_edges = 0;

    always @(posedge FB)     fb_edges       = fb_edges + 1;
    always @(B)             band_changes   = band_changes + 1;
    always @(posedge PRESET) preset_rise_ns = $realtime;
    always @(negedge PRESET) preset_fall_ns = $realtime;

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
        if (locked) begin
            check_locked(n);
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

    // A hop from the table, with TCLK_EN high all through
    task automatic hop(input integer n, input bit band_change);
        bit     locked;
        integer band_before, tile_before;
        real    preset_ns;
        band_before = B;
        clear_watch();
        write_ctrl(n, 1'b1, 1'b0);
        wait_unlock(locked);
        check(locked, "LOCK did not fall on the hop");
        wait_lock(locked);
        check(locked, $sformatf("no lock after the hop to N = %0d", n));
        check(seen_tclk_low == 0, "TCLK_EN fell during the hop");
        if (band_change) begin
            preset_ns = preset_fall_ns - preset_rise_ns;
            check(B != band_before && band_changes == 1, "band not changed exactly once");
            check(preset_rise_ns > 0.0 && preset_ns >= 250.0 && preset_ns <= 500.0,
                  $sformatf("preset lasted %0.1f ns", preset_ns));
        end else begin
            check(B == band_before && band_changes == 0, "band changed on an in-band hop");
            check(seen_preset == 0 && seen_hold == 0, "PRESET or HOLD raised on an in-band hop");
        end
        check(band_right(n, B), $sformatf("band %0d after the hop to N = %0d", B, n));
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
        check(loop.vctrl > TUNING_MID_WINDOW - 0.01 && loop.vctrl < TUNING_MID_WINDOW + 0.01,
              $sformatf("VCTRL at %0.3f V, not held at mid-window", loop.vctrl));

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
        for (int r = 0; r < 3; r++) begin
            apb_read(CODES0 + 4'(r), data, error);
            for (int j = 0; j < 4; j++)
                if (4 * r + j <= 10)
                    check(!error && data[8*j +: 8] == {2'd0, CODE_TABLE[6*(4*r+j) +: 6]},
                          $sformatf("CODES%0d reads 0x%0h", r, data));
                else
                    check(!error && data[8*j +: 8] == 8'd0, $sformatf("CODES%0d reads 0x%0h", r, data));
        end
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

    // ---------------------------------------------------------------------------
    // Hop pairs from the table
    // ---------------------------------------------------------------------------

    integer in_band_from, in_band_to, change_from, change_to;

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
            plan("cal_fail_far cal_fail_edge cal_fail_stuck boundary_below boundary_above ref_stop_in_search");

            begin_case("start_n20");
            start_to_lock(20, 1'b1);
            end_case();

            begin_case("hop_band_change_searched");
            apb_read(BANDS, searched_bands, unused_error);
            pick_hops(searched_bands[21:0]);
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

            // nearest band 38 % below the target, past the 35 % limit
            begin_case("cal_fail_edge");
            set_mid_windows(400.0, 480.0, 550.0, 620.0);
            expect_cal_fail(20);
            set_mid_windows(0.0, 0.0, 0.0, 0.0);
            end_case();

            begin_case("cal_fail_stuck");
            loop.stuck = 1'b1;
            expect_cal_fail(15);
            loop.stuck = 1'b0;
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
            plan("table_start hop_in_band hop_band_change ref_stop_high ref_stop_low loss_of_lock registers");
            pick_hops(TUNING_BAND_TABLE);

            begin_case("table_start");
            case_table_start(in_band_from);
            end_case();

            begin_case("hop_in_band");
            hop(in_band_to, 1'b0);
            end_case();

            begin_case("hop_band_change");
            if (table_entry(TUNING_BAND_TABLE, in_band_to) == table_entry(TUNING_BAND_TABLE, 20))
                hop(10, 1'b1);
            else
                hop(20, 1'b1);
            end_case();

            begin_case("ref_stop_high");
            reference_loss(1'b1);
            end_case();

            begin_case("ref_stop_low");
            reference_loss(1'b0);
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
