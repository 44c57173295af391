// Self-checking Icarus bench for rtl/devra_trim.sv with a behavioural comparator.
`timescale 1ns/1ps
`default_nettype none

module tb_devra_trim;
    parameter int SETTLE = 16;         // SETTLE_CYCLES of the design under test
    parameter int MEAS = 2;            // MEAS_CYCLES
    parameter int HOLDOFF = 30;        // HOLDOFF_CYCLES
    parameter real RESOLVE = 60.0;     // comparator resolve time, ns (< one clock)
    localparam real TCLK = 100.0;      // 10 MHz
    localparam int DECISION = SETTLE + MEAS + 1;
    localparam int SEARCH = 6 * DECISION;              // search begins to done
    localparam int SEARCH_CLOCKS = 3 + SEARCH;         // start pin edge to done
    localparam int BIAS_CLOCKS = 3 + HOLDOFF + SEARCH; // bias_ok pin edge to done, START waiting

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, fuse_en = 1'b0, bias_ok = 1'b0;
    logic [4:0] fuse = 5'd0;
    logic cmp = 1'b0;
    wire [4:0] code;
    wire half, cmp_clk, hdr_off, done, err;

    devra_trim #(.SETTLE_CYCLES(SETTLE), .MEAS_CYCLES(MEAS), .HOLDOFF_CYCLES(HOLDOFF)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .bias_ok(bias_ok), .fuse(fuse),
        .fuse_en(fuse_en), .code(code), .half(half), .cmp_clk(cmp_clk),
        .hdr_off(hdr_off), .done(done), .err(err));

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    int x_outputs = 0;
    int checks = 0;
    bit reset_seen = 0;     // monitors active once the first reset has been applied
    int seed = 12345;       // fixed seed for start pin phases

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: t=%0t %s (code=%0d half=%b hdr_off=%b done=%b err=%b)",
                     $time, what, code, half, hdr_off, done, err);
        end
    endtask

    // ---- Behavioural comparator with its SR latch ----
    // target in LSB; 1 = too little current. SENSE shows the direction only
    // with the header off: with hdr_off low at cmp_clk's rise the latch takes
    // the wrong answer. Until RESOLVE ns after the edge cmp shows the opposite
    // answer, so a search that samples too early fails.
    real target = 0.0;
    bit  cmp_answer;
    always @(posedge cmp_clk) begin
        cmp_answer = (target > (code + 0.5 * half));
        if (hdr_off !== 1'b1) cmp_answer = ~cmp_answer;
        cmp <= ~cmp_answer;                      // not yet resolved
        #(RESOLVE) cmp <= cmp_answer;
    end

    // Any output bit unknown (x or z). Icarus 13 gives a wrong $isunknown on a
    // concatenation of nets, so the outputs are packed into a variable first.
    function automatic bit outputs_unknown();
        logic [9:0] v;
        v = {code, half, cmp_clk, hdr_off, done, err};
        return (^v) === 1'bx;
    endfunction

    // ---- Monitors ----
    // Outputs never unknown after the first reset.
    always @(clk or code or half or cmp_clk or hdr_off or done or err) begin
        if (reset_seen && outputs_unknown()) begin
            x_outputs++;
            if (x_outputs < 5) $display("FAIL: t=%0t unknown output", $time);
        end
    end

    int cmp_pulses = 0;
    int done_rises = 0;
    always @(posedge cmp_clk) cmp_pulses++;
    always @(posedge done) if (reset_seen) done_rises++;

    // The decision's timing, sampled 1 ns after each clock edge: SETTLE clocks
    // from the last change of code or half to hdr_off's rise, MEAS clocks from
    // there to cmp_clk's rise, cmp_clk high one clock, hdr_off falling with it;
    // no change of code or half while hdr_off is high; hdr_off low whenever
    // done is high. A search that begins at code 16 from code 16 shows no
    // change: its first decision is timed by the search's length instead. The
    // rules are not applied in reset, with fuse_en high, or for 3 clocks after.
    int clk_count = 0;
    int quiet = 3;
    logic [4:0] p_code = 5'd16;
    logic p_half = 0, p_hdr = 0, p_cclk = 0, p_done = 0;
    int since_change = 0, since_hdr = 0;
    bit change_seen = 0;
    always @(posedge clk) begin
        bit changed, hdr_rise, hdr_fall, cclk_rise, cclk_fall;
        clk_count++;
        #1;
        changed   = (code !== p_code) || (half !== p_half);
        hdr_rise  = (hdr_off === 1'b1) && (p_hdr === 1'b0);
        hdr_fall  = (hdr_off === 1'b0) && (p_hdr === 1'b1);
        cclk_rise = (cmp_clk === 1'b1) && (p_cclk === 1'b0);
        cclk_fall = (cmp_clk === 1'b0) && (p_cclk === 1'b1);
        if (!reset_seen || !rst_n || fuse_en) begin
            quiet = 3;
            change_seen = 0;
        end else if (quiet > 0) quiet--;
        else begin
            if (changed) begin
                since_change = 0;
                change_seen = 1;
                check(hdr_off === 1'b0, "code or half changed with the header off");
            end else begin
                since_change++;
            end
            since_hdr++;
            if (hdr_rise) begin
                if (change_seen)
                    check(since_change == SETTLE,
                          $sformatf("settle before hdr_off %0d clocks, want %0d", since_change, SETTLE));
                change_seen = 0;
                since_hdr = 0;
            end
            if (cclk_rise)
                check(hdr_off === 1'b1 && since_hdr == MEAS,
                      $sformatf("cmp_clk rose %0d clocks after hdr_off, want %0d with it high", since_hdr, MEAS));
            if (cmp_clk === 1'b1 && p_cclk === 1'b1) check(0, "cmp_clk high more than one clock");
            if (cclk_fall) check(hdr_fall, "hdr_off did not fall with cmp_clk");
            if (hdr_fall && !cclk_fall)
                check(done === 1'b1 && err === 1'b1 && code === 5'd16,
                      "hdr_off fell outside a compare without a stopped search");
            if (hdr_off === 1'b1) check(done === 1'b0, "hdr_off high with done");
            // a search's end or a stop: the next search's first change is its own
            if ((done === 1'b1 && p_done === 1'b0) || (half === 1'b0 && p_half === 1'b1))
                change_seen = 0;
        end
        p_code = code; p_half = half; p_hdr = hdr_off; p_cclk = cmp_clk; p_done = done;
    end

    // ---- Helpers ----
    task automatic wait_clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Pulse the start pin at a random phase to the clock, high for `high`
    // clocks then low.
    task automatic pulse_start(input int high);
        int ph;
        ph = $urandom(seed) % 99;
        seed = seed + 1;
        #(ph * 1.0);
        start = 1'b1;
        wait_clocks(high);
        #(ph * 0.37);
        start = 1'b0;
    endtask

    // Wait for done with a bound in clocks; returns the clocks waited.
    task automatic wait_done(input int bound, output int waited);
        waited = 0;
        #1;
        while (done !== 1'b1 && waited < bound) begin
            @(posedge clk); #1;     // read after the flops have updated
            waited++;
        end
    endtask

    // Clock edges from now (a few ns after a clock edge) to done's rise; a done
    // still high from the last search counts only once it has fallen.
    task automatic time_to_done(input int bound, output int waited);
        bit seen_low;
        seen_low = (done === 1'b0);
        waited = 0;
        while (!(seen_low && done === 1'b1) && waited < bound) begin
            @(posedge clk); #1;
            waited++;
            if (done === 1'b0) seen_low = 1;
        end
    endtask

    // Nothing runs for n clocks: no comparator clock, header on, done low.
    task automatic quiet_for(input int n, input string what);
        int p0;
        bit hdr_seen;
        p0 = cmp_pulses;
        hdr_seen = 0;
        repeat (n) begin
            @(posedge clk); #1;
            if (hdr_off !== 1'b0 || done !== 1'b0) hdr_seen = 1;
        end
        check(cmp_pulses == p0 && !hdr_seen, $sformatf("%s: a search ran or done rose", what));
    endtask

    // a tie at exactly n + 0.5 stays n: the comparator is strict
    function automatic int expected_code(input real t);
        real c;
        c = $ceil(t - 0.5);
        if (c < 0.0) return 0;
        if (c > 31.0) return 31;
        return int'(c);
    endfunction

    // all five bits cleared or all five kept
    function automatic bit expected_err(input real t);
        return (t <= 1.0) || (t > 31.0);
    endfunction

    // The result of the search just done, for target t.
    task automatic check_result(input real t, input int pulses, input string what);
        check(done === 1'b1, $sformatf("%s target %0.2f: no done", what, t));
        check(code === 5'(expected_code(t)),
              $sformatf("%s target %0.2f: code %0d, want %0d", what, t, code, expected_code(t)));
        check(err === expected_err(t), $sformatf("%s target %0.2f: err %b, want %b", what, t, err, expected_err(t)));
        check(pulses == 6, $sformatf("%s target %0.2f: %0d comparator clocks, want 6", what, t, pulses));
        check(hdr_off === 1'b0 && half === 1'b0 && cmp_clk === 1'b0,
              $sformatf("%s target %0.2f: hdr_off/half/cmp_clk not low at done", what, t));
    endtask

    // One search for target t, start pin from low, the logic ready; checks the result.
    task automatic search(input real t);
        int waited, pulses_at_start, dones_at_start;
        target = t;
        check(start === 1'b0, "start not low before a search");
        pulses_at_start = cmp_pulses;
        dones_at_start = done_rises;
        fork
            pulse_start(2);
        join_none
        // the search begins within 4 clocks of the pin edge: done and err low
        repeat (5) @(posedge clk);
        #1 check(done === 1'b0 && err === 1'b0, "done/err not cleared by an accepted start");
        wait_done(SEARCH + 10, waited);
        check_result(t, cmp_pulses - pulses_at_start, "search");
        check(done_rises - dones_at_start == 1, "done rose more than once in a search");
        wait fork;
    endtask

    // ---- Test sequence ----
    int n_searches = 0;
    int search_clocks = 0, bias_clocks = 0, reset_clocks = 0, twice_clocks = 0;
    initial begin : main
        int waited, pulses0, dones0;
        real ph;

        // 1. Power-on reset, bias_ok and fuse_en low: code 16, everything low,
        //    no X. (rst_n falls at 1 ns, not at 0, so the falling edge cannot
        //    race the flops' processes starting at time 0.)
        #1 rst_n = 1'b0;
        #1;
        reset_seen = 1;
        #1;
        check(!outputs_unknown(), "unknown output in reset");
        check(code === 5'd16, "reset code not 16");
        check({half, cmp_clk, hdr_off, done, err} === 5'b0, "reset outputs not low");
        // fuse_en in reset: code = fuse at once.
        fuse = 5'd9; fuse_en = 1'b1; #1;
        check(code === 5'd9, "reset with fuse_en: code not fuse");
        fuse_en = 1'b0; #1;
        check(code === 5'd16, "reset, fuse_en low again: code not 16");
        wait_clocks(3);
        #13 rst_n = 1'b1;
        quiet_for(20, "idle after reset");
        check(code === 5'd16 && err === 1'b0, "idle after reset");

        // 2. A START before bias_ok: deferred while the bias is down, then
        //    searched HOLDOFF clocks after bias_ok rises.
        target = 17.4;
        pulses0 = cmp_pulses;
        fork pulse_start(2); join_none
        quiet_for(SEARCH_CLOCKS + 10, "START with bias_ok low");
        check(err === 1'b0, "START with bias_ok low: err");
        wait fork;
        @(posedge clk); #5 bias_ok = 1'b1;
        time_to_done(BIAS_CLOCKS + 10, waited);
        check(waited == BIAS_CLOCKS,
              $sformatf("START before bias_ok: done %0d clocks after bias_ok, want %0d", waited, BIAS_CLOCKS));
        bias_clocks = waited;
        check_result(17.4, cmp_pulses - pulses0, "START before bias_ok");
        n_searches++;

        // 3. SAR over all targets 0 .. 31.75 in quarter-LSB steps (every
        //    half-LSB point and the points between), then 31.9, 30.8, 19.3
        //    and a missing IREF (target below zero).
        for (int q = 0; q <= 127; q++) begin
            search(q * 0.25);
            n_searches++;
        end
        search(31.9); search(30.8); search(19.3); search(-3.0);
        n_searches += 4;

        // 4. A held-high start searches once; a second edge after done searches again.
        target = 7.3;
        pulses0 = cmp_pulses;
        #37 start = 1'b1;
        time_to_done(SEARCH_CLOCKS + 10, waited);
        check_result(7.3, cmp_pulses - pulses0, "start held high");
        pulses0 = cmp_pulses;
        wait_clocks(4 * SEARCH_CLOCKS);         // start still high
        check(done === 1'b1 && hdr_off === 1'b0 && cmp_pulses == pulses0,
              "held-high start restarted the search");
        target = 22.6;
        start = 1'b0; wait_clocks(3);
        #41 start = 1'b1;                        // second edge after done
        repeat (4) @(posedge clk);
        #1 check(done === 1'b0, "second start edge after done not accepted");
        wait_done(SEARCH + 10, waited);
        check_result(22.6, cmp_pulses - pulses0, "second edge");
        start = 1'b0;
        wait_clocks(3);
        n_searches += 2;

        // 5. A start edge during a search is deferred: a second search follows
        //    at once, done rises only at its end.
        target = 12.2;
        pulses0 = cmp_pulses;
        dones0 = done_rises;
        @(posedge clk); #5 start = 1'b1;
        fork
            begin wait_clocks(2); #3 start = 1'b0; end
            begin wait_clocks(SETTLE + 8); #29 start = 1'b1; wait_clocks(2); #3 start = 1'b0; end
        join_none
        time_to_done(2 * SEARCH_CLOCKS + 10, waited);
        twice_clocks = waited;
        check(waited == SEARCH_CLOCKS + 1 + SEARCH,
              $sformatf("START during a search: done after %0d clocks, want %0d (two searches)",
                        waited, SEARCH_CLOCKS + 1 + SEARCH));
        check(cmp_pulses - pulses0 == 12 && done_rises - dones0 == 1,
              $sformatf("START during a search: %0d comparator clocks (want 12), done rose %0d times (want 1)",
                        cmp_pulses - pulses0, done_rises - dones0));
        check(done === 1'b1 && code === 5'd12 && err === 1'b0, "START during a search: result");
        wait fork;
        wait_clocks(3 * SEARCH_CLOCKS);
        check(done === 1'b1 && hdr_off === 1'b0 && cmp_pulses - pulses0 == 12,
              "START during a search: a third search");
        n_searches += 2;

        // 6. err is cleared by the next accepted start; a new search after err.
        search(0.0);     // err
        search(15.6);    // no err
        search(31.9);    // err
        n_searches += 3;

        // 7. fuse_en: code = fuse, search held idle; a START then is refused
        //    with err, which holds until fuse_en falls; no search follows.
        fuse = 5'd11; #3 fuse_en = 1'b1; #1;
        check(code === 5'd11, "fuse_en: code not fuse at once");
        wait_clocks(3); #1;
        check(done === 1'b0 && err === 1'b0 && hdr_off === 1'b0, "fuse_en: not idle");
        pulses0 = cmp_pulses;
        fork pulse_start(2); join_none
        wait_clocks(5); #1;
        check(err === 1'b1 && done === 1'b0 && code === 5'd11, "fuse_en: START not refused with err");
        wait fork;
        wait_clocks(2 * SEARCH_CLOCKS); #1;
        check(hdr_off === 1'b0 && done === 1'b0 && err === 1'b1 && cmp_pulses == pulses0,
              "fuse_en: refusal did not hold, or a search ran");
        check(code === 5'd11, "fuse_en: code moved");
        fuse = 5'd27; #1;
        check(code === 5'd27, "fuse_en: code does not follow fuse");
        fuse_en = 1'b0; wait_clocks(4); #1;
        check(code === 5'd16 && err === 1'b0 && done === 1'b0, "fuse_en low again: code not 16 or err held");
        quiet_for(2 * SEARCH_CLOCKS, "fuse_en low after a refused START");
        // fuse_en raised during a search stops it, without err
        target = 25.2;
        fork pulse_start(1); join_none
        wait_clocks(SETTLE + 5);
        check(hdr_off === 1'b1 || cmp_clk === 1'b1 || cmp_pulses > pulses0, "search after fuse_en low");
        fuse_en = 1'b1; #1;
        check(code === 5'd27, "fuse_en mid-search: code not fuse");
        wait_clocks(3); #1;
        check(hdr_off === 1'b0 && half === 1'b0 && cmp_clk === 1'b0 && err === 1'b0,
              "fuse_en mid-search: not stopped");
        pulses0 = cmp_pulses;
        wait_clocks(2 * SEARCH_CLOCKS);
        check(cmp_pulses == pulses0 && done === 1'b0 && code === 5'd27, "fuse_en: search went on");
        wait fork;
        fuse_en = 1'b0; wait_clocks(3);
        search(25.2);
        n_searches++;

        // 8. Reset in the middle of a search: back to code 16, idle. A start
        //    held high through reset is an edge once reset is released: the
        //    search runs once the hold-off (restarted by reset) is out.
        target = 3.3;
        fork pulse_start(1); join_none
        wait_clocks(SETTLE + MEAS);
        rst_n = 1'b0; #1;
        check(code === 5'd16 && hdr_off === 1'b0 && cmp_clk === 1'b0 && done === 1'b0 && half === 1'b0,
              "reset mid-search");
        wait fork;
        start = 1'b1;
        pulses0 = cmp_pulses;
        wait_clocks(2);
        @(posedge clk); #5 rst_n = 1'b1;
        // reset release 2 clocks, then the bias synchroniser and the hold-off
        quiet_for(HOLDOFF + 4, "START held through reset, in the hold-off");
        wait_done(SEARCH + 10, waited);
        reset_clocks = HOLDOFF + 4 + waited;
        check(reset_clocks == 2 + BIAS_CLOCKS,
              $sformatf("START held through reset: done %0d clocks after release, want %0d",
                        reset_clocks, 2 + BIAS_CLOCKS));
        check_result(3.3, cmp_pulses - pulses0, "START held through reset");
        wait_clocks(2 * SEARCH_CLOCKS);
        check(cmp_pulses - pulses0 == 6, "START held through reset: searched again");
        start = 1'b0; wait_clocks(3);
        search(3.3);
        n_searches += 2;

        // 9. A START inside the hold-off waits for its end.
        target = 28.7;
        pulses0 = cmp_pulses;
        bias_ok = 1'b0; wait_clocks(4);
        @(posedge clk); #5 bias_ok = 1'b1;
        fork
            begin wait_clocks(HOLDOFF / 2); #11 start = 1'b1; wait_clocks(2); #7 start = 1'b0; end
        join_none
        time_to_done(BIAS_CLOCKS + 10, waited);
        check(waited == BIAS_CLOCKS,
              $sformatf("START in the hold-off: done %0d clocks after bias_ok, want %0d", waited, BIAS_CLOCKS));
        check_result(28.7, cmp_pulses - pulses0, "START in the hold-off");
        wait fork;
        n_searches++;

        // 10. bias_ok low, high, low for two clocks and high again: the hold-off
        //     counts from the last rise.
        target = 5.6;
        pulses0 = cmp_pulses;
        bias_ok = 1'b0; wait_clocks(4);
        #5 bias_ok = 1'b1;
        fork pulse_start(1); join_none
        wait_clocks((HOLDOFF > 2) ? HOLDOFF - 1 : 1);
        #5 bias_ok = 1'b0;
        wait_clocks(2);
        @(posedge clk); #5 bias_ok = 1'b1;
        time_to_done(BIAS_CLOCKS + 10, waited);
        check(waited == BIAS_CLOCKS,
              $sformatf("hold-off restarted: done %0d clocks after the last rise of bias_ok, want %0d",
                        waited, BIAS_CLOCKS));
        check_result(5.6, cmp_pulses - pulses0, "hold-off restarted");
        wait fork;
        n_searches++;

        // 11. bias_ok low during a search: stopped within three clocks, code
        //     16, done and err high, and so it stays; no search starts when the
        //     bias returns. Once in a settle phase, once with the header off.
        for (int k = 0; k < 2; k++) begin
            target = 20.3;
            pulses0 = cmp_pulses;
            fork pulse_start(1); join_none
            wait (cmp_pulses - pulses0 == 2);
            if (k == 0) begin
                wait_clocks(2);
                check(hdr_off === 1'b0 && code !== 5'd16, "bias lost: not in a settle phase away from 16");
                @(posedge clk); #5 bias_ok = 1'b0;
            end else begin
                @(posedge hdr_off); #1 bias_ok = 1'b0;   // stopped before this compare ends when MEAS > 2
            end
            wait_clocks(3); #1;
            check(done === 1'b1 && err === 1'b1 && code === 5'd16 && half === 1'b0 &&
                  hdr_off === 1'b0 && cmp_clk === 1'b0,
                  $sformatf("bias lost in a search (%s): not stopped within 3 clocks", k ? "header off" : "settle"));
            pulses0 = cmp_pulses;
            wait_clocks(SEARCH_CLOCKS);
            bias_ok = 1'b1;
            wait_clocks(HOLDOFF + SEARCH_CLOCKS); #1;
            check(done === 1'b1 && err === 1'b1 && code === 5'd16 && cmp_pulses == pulses0,
                  "bias lost: the stop did not hold, or a search started by itself");
            wait fork;
            search(20.3);
            n_searches++;
        end

        // 12. Search time: pin edge 5 ns after a clock edge to done: SEARCH_CLOCKS.
        target = 9.9;
        pulses0 = cmp_pulses;
        @(posedge clk); #5 start = 1'b1;
        time_to_done(SEARCH_CLOCKS + 10, waited);
        search_clocks = waited;
        check(waited == SEARCH_CLOCKS,
              $sformatf("search took %0d clocks, want %0d", waited, SEARCH_CLOCKS));
        check_result(9.9, cmp_pulses - pulses0, "timed");
        start = 1'b0;
        n_searches++;

        $display("searches = %0d", n_searches);
        $display("checks = %0d", checks);
        $display("search_clocks = %0d", search_clocks);
        $display("bias_to_done_clocks = %0d", bias_clocks);
        $display("reset_to_done_clocks = %0d", reset_clocks);
        $display("two_searches_clocks = %0d", twice_clocks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    // Bound the run by clock count.
    initial begin
        repeat (400000) @(posedge clk);
        $display("FAIL: bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule

`default_nettype wire
