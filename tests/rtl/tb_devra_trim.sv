// Self-checking Icarus bench for rtl/devra_trim.sv with a behavioural comparator.
`timescale 1ns/1ps
`default_nettype none

module tb_devra_trim;
    parameter int SETTLE = 4;          // SETTLE_CYCLES of the design under test
    parameter real RESOLVE = 60.0;     // comparator resolve time, ns (< one clock)
    localparam real TCLK = 100.0;      // 10 MHz
    localparam int SEARCH_CLOCKS = 3 + 6 * (SETTLE + 1);  // start pin edge to done

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, fuse_en = 1'b0;
    logic [4:0] fuse = 5'd0;
    logic cmp = 1'b0;
    wire [4:0] code;
    wire half, cmp_clk, trim_en, done, err;

    devra_trim #(.SETTLE_CYCLES(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .fuse(fuse),
        .fuse_en(fuse_en), .code(code), .half(half), .cmp_clk(cmp_clk),
        .trim_en(trim_en), .done(done), .err(err));

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    int x_outputs = 0;
    int checks = 0;
    bit reset_seen = 0;     // x monitor active once the first reset has been applied
    int seed = 12345;       // fixed seed for start pin phases

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: t=%0t %s (code=%0d half=%b trim_en=%b done=%b err=%b)",
                     $time, what, code, half, trim_en, done, err);
        end
    endtask

    // ---- Behavioural comparator with its SR latch ----
    // target in LSB; 1 = too little current. Until RESOLVE ns after the edge cmp
    // shows the opposite answer, so a search that samples too early fails.
    real target = 0.0;
    bit  cmp_answer;
    always @(posedge cmp_clk) begin
        cmp_answer = (target > (code + 0.5 * half));
        cmp <= ~cmp_answer;                      // not yet resolved
        #(RESOLVE) cmp <= cmp_answer;
    end

    // Any output bit unknown (x or z). Icarus 13 gives a wrong $isunknown on a
    // concatenation of nets, so the outputs are packed into a variable first.
    function automatic bit outputs_unknown();
        logic [9:0] v;
        v = {code, half, cmp_clk, trim_en, done, err};
        return (^v) === 1'bx;
    endfunction

    // ---- Monitors ----
    // Outputs never unknown after the first reset.
    always @(clk or code or half or cmp_clk or trim_en or done or err) begin
        if (reset_seen && outputs_unknown()) begin
            x_outputs++;
            if (x_outputs < 5) $display("FAIL: t=%0t unknown output", $time);
        end
    end

    // DAC inputs stable while the comparator evaluates; exactly SETTLE clocks
    // from the last change of code/half (or the start of the search) to the
    // rising edge of cmp_clk; cmp_clk high for exactly one clock.
    int clk_count = 0;
    int last_change = 0;
    int cmp_rise_at = -100;
    int cmp_pulses = 0;
    always @(posedge clk) clk_count++;
    always @(code or half or posedge trim_en) begin
        if (reset_seen) begin
            last_change = clk_count;
            if (cmp_clk === 1'b1 && !fuse_en) check(0, "code or half changed while cmp_clk high");
        end
    end
    always @(posedge cmp_clk) begin
        cmp_pulses++;
        cmp_rise_at = clk_count;
        if (!fuse_en)   // fuse_en moves code at once; the search stops 2-3 clocks later
            check(clk_count - last_change == SETTLE,
                  $sformatf("settle before cmp_clk %0d clocks, want %0d",
                            clk_count - last_change, SETTLE));
        check(trim_en === 1'b1, "cmp_clk outside a search");
    end
    always @(negedge cmp_clk) begin
        if (reset_seen && !fuse_en && rst_n)
            check(clk_count - cmp_rise_at == 1, "cmp_clk pulse not one clock long");
    end

    // ---- Helpers ----
    task automatic wait_clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Pulse the start pin at a random phase to the clock, high for `high`
    // clocks then low.
    task automatic pulse_start(input int high);
        int ph;
        ph = $urandom(seed) % 100;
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

    // Wait until an accepted start has cleared done and raised trim_en.
    task automatic wait_trim(input int bound);
        int n;
        n = 0;
        #1;
        while (!(trim_en === 1'b1 && done === 1'b0) && n < bound) begin
            @(posedge clk); #1;
            n++;
        end
        check(trim_en === 1'b1 && done === 1'b0,
              $sformatf("search did not start within %0d clocks", bound));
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

    // One search for target t, start pin from low; checks the result.
    task automatic search(input real t);
        int waited, ec, pulses_at_start;
        bit ee, saw_trim;
        target = t;
        check(start === 1'b0, "start not low before a search");
        pulses_at_start = cmp_pulses;
        fork
            pulse_start(2);
        join_none
        // trim_en must rise within 4 clocks of the pin edge.
        saw_trim = 0;
        repeat (5) begin
            @(posedge clk); #1;
            if (trim_en === 1'b1) saw_trim = 1;
        end
        check(saw_trim, $sformatf("target %0.2f: trim_en never rose", t));
        check(done === 1'b0 && err === 1'b0, "done/err not cleared by an accepted start");
        wait_done(SEARCH_CLOCKS + 10, waited);
        ec = expected_code(t);
        ee = expected_err(t);
        check(done === 1'b1, $sformatf("target %0.2f: no done", t));
        check(code === 5'(ec), $sformatf("target %0.2f: code %0d, want %0d", t, code, ec));
        check(err === ee, $sformatf("target %0.2f: err %b, want %b", t, err, ee));
        check(cmp_pulses - pulses_at_start == 6,
              $sformatf("target %0.2f: %0d comparator clocks, want 6", t, cmp_pulses - pulses_at_start));
        check(trim_en === 1'b0 && half === 1'b0 && cmp_clk === 1'b0,
              $sformatf("target %0.2f: trim_en/half/cmp_clk not low at done", t));
        wait fork;
    endtask

    // ---- Test sequence ----
    int n_searches = 0;
    initial begin : main
        int waited, pulses0;
        logic [4:0] held;

        // 1. Power-on reset, fuse_en low: code 16, everything low, no X.
        //    (rst_n falls at 1 ns, not at 0, so the falling edge cannot race
        //    the flops' processes starting at time 0.)
        #1 rst_n = 1'b0;
        #1;
        reset_seen = 1;
        #1;
        check(!outputs_unknown(), "unknown output in reset");
        check(code === 5'd16, "reset code not 16");
        check({half, cmp_clk, trim_en, done, err} === 5'b0, "reset outputs not low");
        // fuse_en in reset: code = fuse at once.
        fuse = 5'd9; fuse_en = 1'b1; #1;
        check(code === 5'd9, "reset with fuse_en: code not fuse");
        fuse_en = 1'b0; #1;
        check(code === 5'd16, "reset, fuse_en low again: code not 16");
        wait_clocks(3);
        #13 rst_n = 1'b1;
        wait_clocks(20);
        check(code === 5'd16 && trim_en === 1'b0 && done === 1'b0, "idle after reset");
        check(cmp_pulses == 0, "comparator clocked while idle");

        // 2. SAR over all targets 0 .. 31.75 in quarter-LSB steps (every
        //    half-LSB point and the points between), then 31.9, 30.8, 19.3
        //    and a missing IREF (target below zero).
        for (int q = 0; q <= 127; q++) begin
            search(q * 0.25);
            n_searches++;
        end
        search(31.9); search(30.8); search(19.3); search(-3.0);
        n_searches += 4;

        // 3. A held-high start does not restart; a second edge after done does.
        target = 7.3;
        pulses0 = cmp_pulses;
        #37 start = 1'b1;
        wait_trim(5);
        wait_done(SEARCH_CLOCKS + 10, waited);
        check(done === 1'b1 && code === 5'd7, "search with start held high");
        pulses0 = cmp_pulses;
        wait_clocks(4 * SEARCH_CLOCKS);         // start still high
        check(done === 1'b1 && trim_en === 1'b0 && cmp_pulses == pulses0,
              "held-high start restarted the search");
        target = 22.6;
        start = 1'b0; wait_clocks(3);
        #41 start = 1'b1;                        // second edge after done
        repeat (4) @(posedge clk);
        #1 check(trim_en === 1'b1 && done === 1'b0, "second start edge after done not accepted");
        wait_done(SEARCH_CLOCKS + 10, waited);
        check(done === 1'b1 && code === 5'd23, "restarted search result");
        start = 1'b0;
        wait_clocks(3);

        // 4. A start edge during a search is ignored (search not restarted).
        target = 12.2;
        pulses0 = cmp_pulses;
        fork pulse_start(1); join_none
        wait_clocks(12);
        check(trim_en === 1'b1, "search running");
        #29 start = 1'b1; wait_clocks(2); #3 start = 1'b0;   // edge mid-search
        wait_done(SEARCH_CLOCKS - 10, waited);
        // the first edge came 12 clocks before the second: done within
        // SEARCH_CLOCKS of the second edge means it was not restarted
        check(done === 1'b1 && code === 5'd12 && cmp_pulses - pulses0 == 6,
              "search with a start edge in the middle: late, restarted or wrong");
        wait fork;
        wait_clocks(3 * SEARCH_CLOCKS);
        check(done === 1'b1 && trim_en === 1'b0, "start edge mid-search restarted after done");

        // 5. err is cleared by the next accepted start; a new search after err.
        search(0.0);     // err
        search(15.6);    // no err
        search(31.9);    // err

        // 6. fuse_en: code = fuse, start ignored, search held idle.
        fuse = 5'd11; #3 fuse_en = 1'b1; #1;
        check(code === 5'd11, "fuse_en: code not fuse at once");
        wait_clocks(3); #1;
        check(done === 1'b0 && err === 1'b0 && trim_en === 1'b0, "fuse_en: not idle");
        pulses0 = cmp_pulses;
        pulse_start(2);
        wait_clocks(2 * SEARCH_CLOCKS);
        check(trim_en === 1'b0 && done === 1'b0 && cmp_pulses == pulses0,
              "fuse_en: start accepted");
        check(code === 5'd11, "fuse_en: code moved");
        fuse = 5'd27; #1;
        check(code === 5'd27, "fuse_en: code does not follow fuse");
        // fuse_en raised during a search stops it.
        fuse_en = 1'b0; wait_clocks(3);
        check(code === 5'd16, "fuse_en low again: code not 16");
        target = 25.2;
        fork pulse_start(1); join_none
        wait_clocks(10);
        check(trim_en === 1'b1, "search after fuse_en low");
        fuse_en = 1'b1; #1;
        check(code === 5'd27, "fuse_en mid-search: code not fuse");
        wait_clocks(3); #1;
        check(trim_en === 1'b0 && half === 1'b0 && cmp_clk === 1'b0, "fuse_en mid-search: not stopped");
        pulses0 = cmp_pulses;
        wait_clocks(2 * SEARCH_CLOCKS);
        check(cmp_pulses == pulses0 && done === 1'b0 && code === 5'd27, "fuse_en: search went on");
        wait fork;
        fuse_en = 1'b0; wait_clocks(3);
        search(25.2);

        // 7. Reset in the middle of a search: back to code 16, idle; a start
        //    held high through reset does not start a search.
        target = 3.3;
        fork pulse_start(1); join_none
        wait_clocks(15);
        rst_n = 1'b0; #1;
        check(code === 5'd16 && trim_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0 && half === 1'b0,
              "reset mid-search");
        wait fork;
        start = 1'b1;
        wait_clocks(2); #7 rst_n = 1'b1;
        pulses0 = cmp_pulses;
        wait_clocks(2 * SEARCH_CLOCKS);
        check(trim_en === 1'b0 && done === 1'b0 && cmp_pulses == pulses0,
              "start held through reset started a search");
        start = 1'b0; wait_clocks(3);
        search(3.3);

        // 8. Search time: pin edge 5 ns after a clock edge to done: SEARCH_CLOCKS.
        target = 9.9;
        @(posedge clk); #5 start = 1'b1;
        begin : timed
            bit seen_trim;
            seen_trim = 0;
            waited = 0;
            while (!(seen_trim && done === 1'b1) && waited < SEARCH_CLOCKS + 10) begin
                @(posedge clk); #1;
                waited++;
                if (trim_en === 1'b1) seen_trim = 1;
            end
        end
        check(waited == SEARCH_CLOCKS,
              $sformatf("search took %0d clocks, want %0d", waited, SEARCH_CLOCKS));
        check(code === 5'd10, "timed search result");
        start = 1'b0;

        $display("searches = %0d", n_searches);
        $display("checks = %0d", checks);
        $display("search_clocks = %0d", waited);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    // Bound the run by clock count.
    initial begin
        repeat (200000) @(posedge clk);
        $display("FAIL: bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule

`default_nettype wire
