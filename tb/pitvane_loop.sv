// ------------------------------------------------------------------------------
// pitvane_loop.sv    behavioural loop around the logic in its bench
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_loop (
    input  logic       REF,
    input  logic [3:0] P,
    input  logic       EXT,
    input  logic [1:0] B,
    input  logic [5:0] C,
    input  logic       PRESET,
    input  logic       HOLD,
    input  logic       DRST,
    input  logic       TRACK,
    input  logic       TCLK_EN,
    output logic       FB,
    output logic       CMP
);

`include "tuning_tt.svh"

    localparam real STEP_NS      = 0.25;
    localparam real PFD_RESET_NS = 0.2;
    localparam real PRESET_NS    = 40.0;     // preset settles 80 pF to 10 mV in 0.15 us

    // ladder taps across the lock span, 50 mV inside the control window
    localparam real SPAN_LOW = TUNING_WINDOW_LOW + 0.05;
    localparam real SPAN_TOP = TUNING_WINDOW_TOP - 0.05;

    // the divider ends a restart by itself this many clock cycles after DRST rises
    localparam real RESTART_LIMIT = 32.0;

    // ---------------------------------------------------------------------------
    // State, and knobs that the cases turn
    // ---------------------------------------------------------------------------

    real    vctrl, vprop, f_mhz, clock_phase, divider_phase;
    real    band_scale [0:3];
    bit     stuck, divider_stuck;
    integer divide, tile_cycles, clock_cycles;
    integer point;

    initial begin
        vctrl         = TUNING_MID_WINDOW;
        vprop         = 0.0;
        f_mhz         = 0.0;
        clock_phase   = 0.0;
        divider_phase = 0.0;
        stuck         = 1'b0;
        divider_stuck = 1'b0;
        divide        = 20;
        tile_cycles   = 0;
        clock_cycles  = 0;
        point         = 0;
        FB            = 1'b0;
        CMP           = 1'b0;
        for (int b = 0; b < 4; b++)
            band_scale[b] = 1.0;
    end

    function automatic integer ratio(input logic [3:0] p, input logic ext);
        return ext ? 8 + 4 * p[2] + 2 * p[1] + p[0] : 16 + 8 * p[3] + 4 * p[2] + 2 * p[1] + p[0];
    endfunction

    // linear in VCTRL, held at the table's ends; the search starts where it last ended
    function automatic real tuning(input integer band, input real v);
        if (v <= tuning_vctrl[0])
            return tuning_mhz[band * TUNING_POINTS];
        if (v >= tuning_vctrl[TUNING_POINTS-1])
            return tuning_mhz[band * TUNING_POINTS + TUNING_POINTS - 1];
        while (point > 0 && v < tuning_vctrl[point])
            point = point - 1;
        while (point < TUNING_POINTS - 2 && v > tuning_vctrl[point+1])
            point = point + 1;
        return tuning_mhz[band * TUNING_POINTS + point]
             + (v - tuning_vctrl[point]) / (tuning_vctrl[point+1] - tuning_vctrl[point])
             * (tuning_mhz[band * TUNING_POINTS + point + 1] - tuning_mhz[band * TUNING_POINTS + point]);
    endfunction

    function automatic real tap_volts(input integer code);
        return SPAN_LOW + code * (SPAN_TOP - SPAN_LOW) / 63.0;
    endfunction

    // at code 32, where the search counts
    function automatic real mid_window_mhz(input integer band);
        return tuning(band, tap_volts(32)) * band_scale[band];
    endfunction

    // Code of the tap nearest the lock point of N in a band, by bisection,
    // since the frequency falls as VCTRL rises
    function automatic integer lock_code(input integer band, input integer n);
        real low, high, middle;
        integer code;
        low  = SPAN_LOW;
        high = SPAN_TOP;
        for (int k = 0; k < 30; k++) begin
            middle = (low + high) / 2.0;
            if (tuning(band, middle) * band_scale[band] > 50.0 * n)
                low = middle;
            else
                high = middle;
        end
        code = $rtoi((low - SPAN_LOW) / (SPAN_TOP - SPAN_LOW) * 63.0 + 0.5);
        return code < 0 ? 0 : (code > 63 ? 63 : code);
    endfunction

    // ---------------------------------------------------------------------------
    // Comparator, clocked by REF while TRACK is high
    // ---------------------------------------------------------------------------

    always @(posedge REF)
        if (TRACK)
            CMP <= vctrl > tap_volts(C);

    // ---------------------------------------------------------------------------
    // Tri-state PFD
    // ---------------------------------------------------------------------------

    logic up, down;

    initial begin
        up   = 1'b0;
        down = 1'b0;
    end

    always @(posedge REF) if (!HOLD) up = 1'b1;
    always @(posedge FB)  if (!HOLD) down = 1'b1;

    always @(posedge HOLD) begin
        up   = 1'b0;
        down = 1'b0;
    end

    always @(up or down) begin
        if (up && down) begin
            #(PFD_RESET_NS);
            up   = 1'b0;
            down = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Divider restart
    // ---------------------------------------------------------------------------

    // The top level retimes DRST's fall to REF's rise. A fall on the REF edge
    // itself (the logic's own) ends the restart there; any other waits for the
    // next rise. The divider rests with FB high at the start of a count, and
    // the rise clears a divider that was stuck.
    bit  restarting, release_pending;
    real restart_clock, ref_rise_ns;

    initial begin
        restarting      = 1'b0;
        release_pending = 1'b0;
        restart_clock   = 0.0;
        ref_rise_ns     = -1.0;
    end

    task automatic end_restart();
        restarting      = 1'b0;
        release_pending = 1'b0;
        divider_phase   = 0.0;
        divide          = ratio(P, EXT);
    endtask

    always @(posedge DRST) begin
        restarting      = 1'b1;
        release_pending = 1'b0;
        restart_clock   = 0.0;
        divider_stuck   = 1'b0;
        // after any FB edge already placed within the last step
        FB <= #(STEP_NS + 0.05) 1'b1;
    end

    always @(negedge DRST)
        if (restarting) begin
            if ($realtime == ref_rise_ns)
                end_restart();
            else
                release_pending = 1'b1;
        end

    always @(posedge REF) begin
        ref_rise_ns = $realtime;
        if (restarting && release_pending)
            end_restart();
    end

    // ---------------------------------------------------------------------------
    // Pumps, filter, oscillator and divider
    // ---------------------------------------------------------------------------

    // UP sinks current from C1, because the ring runs faster at a lower VCTRL.
    // The proportional pump drives R with Cp across it, on top of VCTRL.
    real pump_a, c1_f, prop_decay, preset_pull, current, advance, edge_ns;

    initial begin
        pump_a      = TUNING_PUMP_UA * 1.0e-6;
        c1_f        = TUNING_C1_PF * 1.0e-12;
        prop_decay  = $exp(-STEP_NS * 1.0e-9 / (TUNING_R_OHM * TUNING_CP_PF * 1.0e-12));
        preset_pull = 1.0 - $exp(-STEP_NS / PRESET_NS);
    end

    always #(STEP_NS) begin
        current = pump_a * ((down ? 1.0 : 0.0) - (up ? 1.0 : 0.0));
        vctrl   = vctrl + current * STEP_NS * 1.0e-9 / c1_f;
        vprop   = vprop * prop_decay + current * TUNING_R_OHM * (1.0 - prop_decay);
        if (PRESET) begin
            vctrl = vctrl + (tap_volts(C) - vctrl) * preset_pull;
            vprop = vprop * prop_decay;
        end
        if (vctrl < 0.0)
            vctrl = 0.0;
        if (vctrl > TUNING_VDD)
            vctrl = TUNING_VDD;

        f_mhz   = stuck ? 0.0 : tuning(B, vctrl + vprop) * band_scale[B];
        advance = f_mhz * STEP_NS * 1.0e-3;

        // tile clock cycles that pass the gate
        clock_phase = clock_phase + advance;
        if (clock_phase >= 1.0) begin
            clock_phase  = clock_phase - 1.0;
            clock_cycles = clock_cycles + 1;
            if (TCLK_EN)
                tile_cycles = tile_cycles + 1;
        end

        // FB edges placed inside the step; the divider takes its ratio once a cycle
        if (restarting) begin
            restart_clock = restart_clock + advance;
            if (restart_clock >= RESTART_LIMIT)
                end_restart();
        end else if (advance > 0.0 && !divider_stuck) begin
            if (divider_phase < divide / 2.0 && divider_phase + advance >= divide / 2.0) begin
                edge_ns = (divide / 2.0 - divider_phase) / advance * STEP_NS;
                FB <= #(edge_ns) 1'b0;
            end
            if (divider_phase + advance >= divide) begin
                edge_ns       = (divide - divider_phase) / advance * STEP_NS;
                FB            <= #(edge_ns) 1'b1;
                divider_phase = divider_phase + advance - divide;
                divide        = ratio(P, EXT);
            end else begin
                divider_phase = divider_phase + advance;
            end
        end
    end

endmodule
