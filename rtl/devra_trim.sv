// Bias trim: a successive-approximation search of the 5-bit DAC code, each
// decision read by releasing the header, with a bias-good hold-off.
//
// Decision by release (R27). The header PMOS (the analog net trim_en, off when
// high) stays on while a tried code settles, so SENSE sits at VCC whatever hangs
// on the RF ports. hdr_off opens it for a short window before each compare:
// SENSE then moves in the direction of IREF - I_cells, and the comparator
// (SENSE against VCC) reads that direction. One decision:
//   SETTLE  SETTLE_CYCLES clocks: the code applied, header on (hdr_off low)
//   MEAS    MEAS_CYCLES clocks: hdr_off high
//   CMP     one clock: cmp_clk and hdr_off high; cmp is taken as cmp_clk
//           falls, and with it hdr_off falls and the next code is applied
// Five bit decisions and the half-LSB step: a search runs
// 6 x (SETTLE_CYCLES + MEAS_CYCLES + 1) clocks from its beginning to DONE; a
// START edge reaches the search two clocks after the first clock edge that sees
// it (the synchroniser).
//
// START rules (R11, R28):
// - Reset (RST_N low, released through two flops): code 16, or the fuses at
//   once while FUSE_EN is high; every other output low. The start synchroniser
//   resets to 0, so a START held high through reset counts as a rising edge
//   right after reset.
// - Hold-off: bias_ok (asynchronous, high while the analog detector sees the
//   replica node vbias up) passes two flops reset to 0. A count of
//   HOLDOFF_CYCLES clocks restarts whenever it is low; the logic is ready once
//   the count is out.
// - A synchronised rising edge of START sets a request. A search begins when
//   the request is set, the logic is ready, FUSE_EN is low and the logic is
//   idle or done; the request clears as the search begins. While a request
//   waits (hold-off, bias not up) DONE and TRIM_ERR stay low: a START is
//   deferred, never dropped.
// - A START edge during a running search is deferred too: a new search begins
//   once this one is done. DONE stays low between the two and rises at the end
//   of the second.
// - If ready falls during a search (bias_ok went low), the search stops at
//   once: code 16, half, cmp_clk and hdr_off low, DONE and TRIM_ERR high. A
//   request that waited on that search is answered by it and cleared.
// - FUSE_EN high: code = FUSE at once and the search held idle, as in reset. A
//   START edge while FUSE_EN is high is refused: TRIM_ERR high, DONE low and
//   the code the fuses, until FUSE_EN falls or reset; the request is not kept
//   (no search may start by itself and override the fuse, R11).
// - With DONE, TRIM_ERR high means all five bit decisions went one way (no
//   IREF, or a need outside the range); the half-LSB step saturates at 31.
`timescale 1ns/1ps
`default_nettype none

module devra_trim #(
    parameter int SETTLE_CYCLES  = 16,  // >= 6 tau of the base line's coupling capacitor
                                        // with a 50 ohm source (about 264 ns) at 10 MHz (R4, R27)
    parameter int MEAS_CYCLES    = 2,   // header open before cmp_clk rises (3 clocks open in all)
    parameter int HOLDOFF_CYCLES = 30   // bias_ok high before a search may begin: 3 us,
                                        // over ten of the base line's 264 ns once vbias is up
) (
    input  wire       clk,
    input  wire       rst_n,      // asynchronous, active low
    input  wire       start,      // tester pin, asynchronous; a rising edge requests a search
    input  wire       cmp,        // 1: too little current (SENSE above VCC), keep the bit
    input  wire       bias_ok,    // asynchronous; 1: the bias detector sees vbias up
    input  wire [4:0] fuse,       // fused code
    input  wire       fuse_en,    // 1: code = fuse, search held idle
    output wire [4:0] code,       // DAC code
    output wire       half,       // DAC half-LSB cell
    output wire       cmp_clk,    // high one clock a decision
    output wire       hdr_off,    // 1: header off, in each decision's measurement window
    output wire       done,       // search finished, code held for fusing
    output wire       err         // with done: all bit decisions one way, or the bias lost;
                                  // without done: a START refused while FUSE_EN is high
);

    if (SETTLE_CYCLES < 1) begin : g_settle_check
        $error("devra_trim: SETTLE_CYCLES must be at least 1");
    end
    if (MEAS_CYCLES < 1) begin : g_meas_check
        $error("devra_trim: MEAS_CYCLES must be at least 1");
    end
    if (HOLDOFF_CYCLES < 1) begin : g_holdoff_check
        $error("devra_trim: HOLDOFF_CYCLES must be at least 1");
    end

    localparam int CMAX = (SETTLE_CYCLES > MEAS_CYCLES) ? SETTLE_CYCLES : MEAS_CYCLES;
    localparam int CW = (CMAX > 1) ? $clog2(CMAX) : 1;
    localparam logic [CW-1:0] SETTLE_LAST = CW'(SETTLE_CYCLES - 1);
    localparam logic [CW-1:0] MEAS_LAST   = CW'(MEAS_CYCLES - 1);
    localparam int HW = $clog2(HOLDOFF_CYCLES + 1);
    localparam logic [HW-1:0] HOLD_DONE = HW'(HOLDOFF_CYCLES);

    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,
        S_SETTLE = 3'd1,
        S_MEAS   = 3'd2,
        S_CMP    = 3'd3,
        S_DONE   = 3'd4
    } state_t;

    // reset release
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_int_n = rst_sync[1];

    // Tester pins and the bias detector. start and bias_ok reset to 0 (a START
    // held high through reset is an edge; no bias until seen); fuse_en resets
    // to 1 (no search before fuse_en has been seen low).
    logic [2:0] start_sync;       // two flops and the previous value
    logic [1:0] fuse_en_sync;
    logic [1:0] bias_sync;
    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            start_sync   <= 3'b000;
            fuse_en_sync <= 2'b11;
            bias_sync    <= 2'b00;
        end else begin
            start_sync   <= {start_sync[1:0], start};
            fuse_en_sync <= {fuse_en_sync[0], fuse_en};
            bias_sync    <= {bias_sync[0], bias_ok};
        end
    end
    wire start_rise = start_sync[1] & ~start_sync[2];
    wire fuse_en_s  = fuse_en_sync[1];
    wire bias_ok_s  = bias_sync[1];

    // hold-off: HOLDOFF_CYCLES clocks of bias_ok, restarted while it is low
    logic [HW-1:0] hold_cnt;
    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n)              hold_cnt <= '0;
        else if (!bias_ok_s)         hold_cnt <= '0;
        else if (hold_cnt != HOLD_DONE) hold_cnt <= hold_cnt + 1'b1;
    end
    wire ready = bias_ok_s & (hold_cnt == HOLD_DONE);

    state_t          state;
    logic [CW-1:0]   cnt;          // settle or measurement clocks counted
    logic [4:0]      code_q;       // search register
    logic [4:0]      try_q;        // one-hot: the bit under test (0 during the half step)
    logic [4:0]      dec_q;        // bit decisions, 1 = kept
    logic            half_q, cmp_clk_q, hdr_off_q, done_q, err_q;
    logic            req_q;        // a START waits for its search
    logic            refused_q;    // a START came while FUSE_EN was high

    wire idle     = (state == S_IDLE) | (state == S_DONE);
    wire want     = req_q | start_rise;
    wire begin_go = want & ready & idle;
    wire lost     = ~idle & ~ready;        // the bias went away in a search

    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state     <= S_IDLE;
            cnt       <= '0;
            code_q    <= 5'b10000;
            try_q     <= 5'b00000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            hdr_off_q <= 1'b0;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
            req_q     <= 1'b0;
            refused_q <= 1'b0;
        end else if (fuse_en_s) begin
            // fused: held idle, as in reset; a START edge is refused
            state     <= S_IDLE;
            cnt       <= '0;
            code_q    <= 5'b10000;
            try_q     <= 5'b00000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            hdr_off_q <= 1'b0;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
            req_q     <= 1'b0;
            refused_q <= refused_q | start_rise;
        end else if (lost) begin
            // bias lost in a search: stop, code 16, answer with DONE and TRIM_ERR
            state     <= S_DONE;
            cnt       <= '0;
            code_q    <= 5'b10000;
            try_q     <= 5'b00000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            hdr_off_q <= 1'b0;
            done_q    <= 1'b1;
            err_q     <= 1'b1;
            req_q     <= 1'b0;
            refused_q <= 1'b0;
        end else if (begin_go) begin
            state     <= S_SETTLE;
            cnt       <= '0;
            code_q    <= 5'b10000;     // try bit 4
            try_q     <= 5'b10000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            hdr_off_q <= 1'b0;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
            req_q     <= 1'b0;
            refused_q <= 1'b0;
        end else begin
            refused_q <= 1'b0;         // FUSE_EN is low
            if (start_rise) begin
                // deferred: the request waits, the last result is withdrawn
                req_q  <= 1'b1;
                done_q <= 1'b0;
                err_q  <= 1'b0;
            end
            case (state)
                S_SETTLE: begin
                    if (cnt == SETTLE_LAST) begin
                        state     <= S_MEAS;
                        cnt       <= '0;
                        hdr_off_q <= 1'b1;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_MEAS: begin
                    if (cnt == MEAS_LAST) begin
                        state     <= S_CMP;
                        cnt       <= '0;
                        cmp_clk_q <= 1'b1;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_CMP: begin
                    // cmp taken as cmp_clk falls: the latch had a whole period
                    cmp_clk_q <= 1'b0;
                    hdr_off_q <= 1'b0;
                    if (half_q) begin
                        // half-LSB step, saturating at 31
                        if (cmp && (code_q != 5'd31)) code_q <= code_q + 5'd1;
                        half_q <= 1'b0;
                        // a waiting request begins the next search: no result shown
                        done_q <= ~want;
                        err_q  <= ~want & ((&dec_q) | ~(|dec_q));
                        state  <= S_DONE;
                    end else begin
                        // keep or clear, try the next bit
                        code_q <= (cmp ? code_q : (code_q & ~try_q)) | (try_q >> 1);
                        try_q  <= try_q >> 1;
                        dec_q  <= {dec_q[3:0], cmp};
                        if (try_q[0]) half_q <= 1'b1;   // all bits decided
                        state  <= S_SETTLE;
                    end
                end
                default: ;   // idle or done
            endcase
        end
    end

    // the fuses act at once, in reset too
    assign code    = fuse_en ? fuse : code_q;
    assign half    = half_q;
    assign cmp_clk = cmp_clk_q;
    assign hdr_off = hdr_off_q;
    assign done    = done_q;
    assign err     = err_q | refused_q;

endmodule

`default_nettype wire
