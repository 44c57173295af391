// Bias trim: a successive-approximation search of the 5-bit DAC code.
`timescale 1ns/1ps
`default_nettype none

module devra_trim #(
    parameter int SETTLE_CYCLES = 4   // >= 6 tau of VBIAS at 10 MHz (R4)
) (
    input  wire       clk,
    input  wire       rst_n,      // asynchronous, active low
    input  wire       start,      // tester pin, asynchronous; rising edge starts a search
    input  wire       cmp,        // 1: too little current, keep the bit
    input  wire [4:0] fuse,       // fused code
    input  wire       fuse_en,    // 1: code = fuse, search held idle
    output wire [4:0] code,       // DAC code
    output wire       half,       // DAC half-LSB cell
    output wire       cmp_clk,    // high one period a decision
    output wire       trim_en,    // 1 during a search (header off, IREF on)
    output wire       done,       // search finished, code held for fusing
    output wire       err         // with done: all five bit decisions went one way
);

    if (SETTLE_CYCLES < 1) begin : g_settle_check
        $error("devra_trim: SETTLE_CYCLES must be at least 1");
    end

    localparam int CW = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [CW-1:0] CNT_LAST = CW'(SETTLE_CYCLES - 1);

    typedef enum logic [1:0] {
        S_IDLE   = 2'd0,
        S_SETTLE = 2'd1,
        S_CMP    = 2'd2,
        S_DONE   = 2'd3
    } state_t;

    // reset release
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_int_n = rst_sync[1];

    // Tester pins. Reset to 1: a start held high through reset is no edge, and
    // no search is accepted before fuse_en has been seen low.
    logic [2:0] start_sync;       // two flops and the previous value
    logic [1:0] fuse_en_sync;
    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            start_sync   <= 3'b111;
            fuse_en_sync <= 2'b11;
        end else begin
            start_sync   <= {start_sync[1:0], start};
            fuse_en_sync <= {fuse_en_sync[0], fuse_en};
        end
    end
    wire start_rise = start_sync[1] & ~start_sync[2];
    wire fuse_en_s  = fuse_en_sync[1];

    state_t          state;
    logic [CW-1:0]   cnt;          // settle clocks counted
    logic [4:0]      code_q;       // search register
    logic [4:0]      try_q;        // one-hot: the bit under test (0 during the half step)
    logic [4:0]      dec_q;        // bit decisions, 1 = kept
    logic            half_q, cmp_clk_q, trim_en_q, done_q, err_q;

    wire accept = start_rise & ~fuse_en_s & ((state == S_IDLE) | (state == S_DONE));

    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state     <= S_IDLE;
            cnt       <= '0;
            code_q    <= 5'b10000;
            try_q     <= 5'b00000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            trim_en_q <= 1'b0;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
        end else if (fuse_en_s) begin
            // fused: held idle, as in reset
            state     <= S_IDLE;
            cnt       <= '0;
            code_q    <= 5'b10000;
            try_q     <= 5'b00000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            trim_en_q <= 1'b0;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
        end else if (accept) begin
            state     <= S_SETTLE;
            cnt       <= '0;
            code_q    <= 5'b10000;     // try bit 4
            try_q     <= 5'b10000;
            dec_q     <= 5'b00000;
            half_q    <= 1'b0;
            cmp_clk_q <= 1'b0;
            trim_en_q <= 1'b1;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
        end else begin
            case (state)
                S_SETTLE: begin
                    if (cnt == CNT_LAST) begin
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
                    if (half_q) begin
                        // half-LSB step, saturating at 31
                        if (cmp && (code_q != 5'd31)) code_q <= code_q + 5'd1;
                        half_q    <= 1'b0;
                        trim_en_q <= 1'b0;
                        done_q    <= 1'b1;
                        err_q     <= (&dec_q) | ~(|dec_q);
                        state     <= S_DONE;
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
    assign trim_en = trim_en_q;
    assign done    = done_q;
    assign err     = err_q;

endmodule

`default_nettype wire
