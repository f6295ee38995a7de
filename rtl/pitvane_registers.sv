// ------------------------------------------------------------------------------
// pitvane_registers.sv    APB3 register block and its crossings
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pitvane_registers (
    // APB3 target, PCLK domain
    input  logic        pclk,
    input  logic        pclk_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // REF domain
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic        request,
    output logic [4:0]  request_n,
    output logic        request_recal,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        freq_flag,
    input  logic        busy,
    input  logic [1:0]  band,
    input  logic [5:0]  code,
    input  logic [11:0] count,
    input  logic [21:0] table_bands,
    input  logic [65:0] table_codes,
    input  logic        table_valid,

    // FB domain
    input  logic        ref_flag
);

    // Register map (PADDR is the register number)
    //
    //   0x0  CTRL    [4:0] N, 10 to 20        [8] START   [9] RECAL   (START and RECAL read 0)
    //   0x1  STATUS  [0] LOCK   [1] LOL, sticky until the next START or RECAL
    //                [2] CAL_FAIL   [3] FREQ_FLAG   [4] REF_FLAG   [5] BUSY   [9:8] BAND
    //   0x2  COUNT   [11:0] FB edges in the last 64-cycle window
    //   0x3  BANDS   [2k+1:2k] band for N = 10 + k   [31] table valid
    //   0x4  CODES0  [8j+5:8j] preset code for N = 10 + j, j = 0 to 3
    //   0x5  CODES1  the same for N = 14 to 17
    //   0x6  CODES2  the same for N = 18 to 20
    //   0x7  TRACK   [5:0] live code, the preset's own until tracking is built   [8] valid, 0
    //
    // PSLVERR is raised for an unmapped register, a write to a read-only one,
    // N outside 10 to 20, and START or RECAL while the last request is still
    // crossing into the REF domain. A refused write changes nothing.
    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] STATUS = 4'h1;
    localparam logic [3:0] COUNT  = 4'h2;
    localparam logic [3:0] BANDS  = 4'h3;
    localparam logic [3:0] CODES0 = 4'h4;
    localparam logic [3:0] CODES1 = 4'h5;
    localparam logic [3:0] CODES2 = 4'h6;
    localparam logic [3:0] TRACK  = 4'h7;

    localparam int SNAP_WIDTH = 114;

    // ---------------------------------------------------------------------------
    // Access decode
    // ---------------------------------------------------------------------------

    logic       access, write_ctrl, request_busy, n_bad, error;
    logic [4:0] write_n;
    logic       write_start, write_recal;

    logic       request_toggle, ack_synced;
    logic [4:0] ctrl_n;

    assign access       = psel && penable;
    assign write_n      = pwdata[4:0];
    assign write_start  = pwdata[8];
    assign write_recal  = pwdata[9];
    assign n_bad        = (write_n < 5'd10) || (write_n > 5'd20);
    assign request_busy = (request_toggle != ack_synced);

    always_comb begin
        error = 1'b0;
        if (paddr > TRACK)
            error = 1'b1;
        else if (pwrite && paddr != CTRL)
            error = 1'b1;
        else if (pwrite && n_bad)
            error = 1'b1;
        else if (pwrite && (write_start || write_recal) && request_busy)
            error = 1'b1;
    end

    assign write_ctrl = access && pwrite && !error;
    assign pready     = 1'b1;
    assign pslverr    = access && error;

    // ---------------------------------------------------------------------------
    // CTRL and the request to the REF domain
    // ---------------------------------------------------------------------------

    // request_n and request_recal stay put from the toggle until the REF side
    // acknowledges, so the REF side may read them straight across.
    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            ctrl_n         <= 5'd20;
            request_toggle <= 1'b0;
            request_n      <= 5'd20;
            request_recal  <= 1'b0;
        end else if (write_ctrl) begin
            ctrl_n <= write_n;
            if (write_start || write_recal) begin
                request_toggle <= !request_toggle;
                request_n      <= write_n;
                request_recal  <= write_recal;
            end
        end
    end

    logic request_synced, ack_toggle;

    pitvane_sync u_request_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (request_toggle),
        .q     (request_synced)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ack_toggle <= 1'b0;
        else
            ack_toggle <= request_synced;
    end

    assign request = (request_synced != ack_toggle);

    pitvane_sync u_ack_sync (
        .clk   (pclk),
        .rst_n (pclk_rst_n),
        .d     (ack_toggle),
        .q     (ack_synced)
    );

    // ---------------------------------------------------------------------------
    // Status snapshot back into PCLK
    // ---------------------------------------------------------------------------

    logic [SNAP_WIDTH-1:0] snap_ref, snap_pclk;
    logic                  snap_toggle, snap_toggle_synced, snap_ack, snap_ack_synced;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snap_ref    <= '0;
            snap_toggle <= 1'b0;
        end else if (snap_toggle == snap_ack_synced) begin
            snap_ref    <= {code, table_codes, table_valid, table_bands, count, band, busy, freq_flag, cal_fail, lol,
                            lock};
            snap_toggle <= !snap_toggle;
        end
    end

    pitvane_sync u_snap_sync (
        .clk   (pclk),
        .rst_n (pclk_rst_n),
        .d     (snap_toggle),
        .q     (snap_toggle_synced)
    );

    always_ff @(posedge pclk or negedge pclk_rst_n) begin
        if (!pclk_rst_n) begin
            snap_pclk <= '0;
            snap_ack  <= 1'b0;
        end else if (snap_toggle_synced != snap_ack) begin
            snap_pclk <= snap_ref;
            snap_ack  <= snap_toggle_synced;
        end
    end

    pitvane_sync u_snap_ack_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (snap_ack),
        .q     (snap_ack_synced)
    );

    // REF_FLAG comes straight from the FB domain, since the REF domain and
    // with it the snapshot stop when the reference is lost.
    logic ref_flag_synced;

    pitvane_sync u_ref_flag_sync (
        .clk   (pclk),
        .rst_n (pclk_rst_n),
        .d     (ref_flag),
        .q     (ref_flag_synced)
    );

    // ---------------------------------------------------------------------------
    // Read data
    // ---------------------------------------------------------------------------

    logic        s_lock, s_lol, s_cal_fail, s_freq_flag, s_busy, s_valid;
    logic [1:0]  s_band;
    logic [11:0] s_count;
    logic [21:0] s_bands;
    logic [65:0] s_codes;
    logic [5:0]  s_code;

    assign {s_code, s_codes, s_valid, s_bands, s_count, s_band, s_busy, s_freq_flag, s_cal_fail, s_lol,
            s_lock} = snap_pclk;

    // four codes a register, one in each byte
    logic [31:0] s_codes0, s_codes1, s_codes2;

    assign s_codes0 = {2'd0, s_codes[23:18], 2'd0, s_codes[17:12], 2'd0, s_codes[11:6],  2'd0, s_codes[5:0]};
    assign s_codes1 = {2'd0, s_codes[47:42], 2'd0, s_codes[41:36], 2'd0, s_codes[35:30], 2'd0, s_codes[29:24]};
    assign s_codes2 = {8'd0,                 2'd0, s_codes[65:60], 2'd0, s_codes[59:54], 2'd0, s_codes[53:48]};

    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CTRL:    prdata[4:0] = ctrl_n;
                STATUS:  prdata      = {22'd0, s_band, 2'd0, s_busy, ref_flag_synced, s_freq_flag,
                                        s_cal_fail, s_lol, s_lock && !ref_flag_synced};
                COUNT:   prdata      = {20'd0, s_count};
                BANDS:   prdata      = {s_valid, 9'd0, s_bands};
                CODES0:  prdata      = s_codes0;
                CODES1:  prdata      = s_codes1;
                CODES2:  prdata      = s_codes2;
                TRACK:   prdata      = {26'd0, s_code};
                default: prdata      = '0;
            endcase
        end
    end

endmodule
