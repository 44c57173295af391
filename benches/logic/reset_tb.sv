// Reset test of the trim logic: no output may be unknown once reset is seen.
`timescale 1ns/1ps
`default_nettype none

module reset_tb;
    logic clk = 1'b0;
    logic rst_n;                   // x until the first assignment below
    logic start = 1'b0;
    logic cmp = 1'bx;              // the comparator is unknown until clocked
    logic [4:0] fuse = 5'bxxxxx;   // unblown fuses read as unknown
    logic fuse_en = 1'b0;
    logic bias_ok = 1'bx;          // the bias detector is unknown until VCC is up
    wire [4:0] code;
    wire half, cmp_clk, hdr_off, done, err;
    int x_outputs = 0;
    int wrong = 0;
    int samples = 0;

    devra_trim dut (.clk, .rst_n, .start, .cmp, .bias_ok, .fuse, .fuse_en,
                    .code, .half, .cmp_clk, .hdr_off, .done, .err);

    always #50 clk = ~clk;         // 10 MHz

    task automatic sample(input string phase, input logic [4:0] want_code);
        logic [9:0] outs;
        outs = {code, half, cmp_clk, hdr_off, done, err};
        samples++;
        if ($isunknown(outs)) begin
            x_outputs++;
            $display("FAIL: t=%0t %s: unknown output %b", $time, phase, outs);
        end else if (outs !== {want_code, 5'b00000}) begin
            wrong++;
            $display("FAIL: t=%0t %s: outputs %b, want code %0d and the rest low",
                     $time, phase, outs, want_code);
        end
    endtask

    initial begin
        // power-up: reset low with the clock running, the fuses unknown
        #1 rst_n = 1'b0;
        #1 sample("in reset, before any clock edge", 5'd16);
        repeat (3) @(negedge clk) sample("in reset", 5'd16);
        // release with the bias detector low, then idle: no search may start by itself
        @(negedge clk) begin rst_n = 1'b1; bias_ok = 1'b0; end
        repeat (10) @(negedge clk) sample("after release", 5'd16);
        // fused part: code follows the fuses at once, through reset too
        fuse = 5'd21;
        fuse_en = 1'b1;
        #1 sample("fused", 5'd21);
        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk) sample("fused, in reset", 5'd21);
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(negedge clk) sample("fused, after release", 5'd21);
        // a reset in the middle of a search ends it: the bias up, the
        // hold-off out, a START, then reset while the header is off
        fuse_en = 1'b0;
        bias_ok = 1'b1;
        cmp = 1'b1;
        repeat (40) @(negedge clk);
        start = 1'b1;
        begin : wait_hdr
            repeat (40) begin
                @(negedge clk);
                if (hdr_off === 1'b1) disable wait_hdr;
            end
        end
        if (hdr_off !== 1'b1) begin
            wrong++;
            $display("FAIL: t=%0t no search running before the mid-search reset", $time);
        end
        cmp = 1'bx;
        start = 1'b0;
        rst_n = 1'b0;
        #1 sample("reset mid-search", 5'd16);
        repeat (2) @(negedge clk) sample("reset mid-search", 5'd16);
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(negedge clk) sample("after the mid-search reset", 5'd16);
        $display("reset_samples = %0d", samples);
        $display("reset_wrong = %0d", wrong);
        $display("x_outputs = %0d", x_outputs);
        $display("reset test done");
        $finish;
    end
endmodule

`default_nettype wire
