// ---------------------------------------------------------------------------
// logic_tb.sv : self-checking band-select bench on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_corner #(
    parameter string CORNER = "tt"
);

    // ========================================================================
    // Bench constants
    // ========================================================================
    localparam real REF_NS       = 20.0;
    localparam int  WINDOW_LONG  = 128;
    localparam int  WINDOW_SHORT = 16;
    localparam int  WAIT_START   = 128;
    localparam int  WAIT_SHORT   = 8;
    localparam int  WAIT_CODE    = 28;
    localparam int  STOP_SLACK   = 16;    // cycles allowed for the stop and the decision
    localparam int  DONE_LIMIT   = 4000;  // a whole search takes about 1,260 cycles
    localparam int  CODE_MID     = 32;

    // A window counts within one count of f x window, so a nearer-code
    // decision can swap two codes whose distances differ by up to two.
    localparam real COUNT_TOL    = 1.0;
    localparam real TIE_COUNTS   = 2.0 * COUNT_TOL;
    localparam real EDGE_COUNTS  = 3.0;   // targets this far past an end code

    // ========================================================================
    // Model and stimulus
    // ========================================================================
    logic [1:0]  en        = 2'b11;
    logic        mode      = 1'b1;
    logic        clk_ref   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        start     = 1'b0;
    logic        measure   = 1'b0;
    logic        short_win = 1'b0;
    logic [10:0] target    = '0;
    real         vtune, vtune_free;
    logic [5:0]  band;
    logic [10:0] count;
    logic        busy, done, hold_vtune, error, out_of_range, fdiv;
    real         f_hz, vpark;

    int   failures = 0;
    int   checks   = 0;
    logic finished = 1'b0;

    nowtune_model dut (
        .en, .vtune, .mode, .clk_ref, .rst_n, .start, .measure, .short_win, .target,
        .band, .count, .busy, .done, .hold_vtune, .error, .out_of_range,
        .fdiv, .f_hz, .vpark
    );

    always #(REF_NS / 2) clk_ref = ~clk_ref;

    // The loop filter is clamped to vpark while hold_vtune is asserted.
    always @(hold_vtune, vpark, vtune_free)
        vtune = hold_vtune ? vpark : vtune_free;

    // ========================================================================
    // Expectations from the model's frequency
    // ========================================================================
    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real counts_of(input real f, input int cycles);
        return f / 4.0 * cycles * REF_NS * 1.0e-9;
    endfunction

    function automatic int target_of(input real f);
        return $rtoi(counts_of(f, WINDOW_LONG) + 0.5);
    endfunction

    function automatic real code_counts(input int code);
        return counts_of(dut.freq_hz(code, vpark, 1'b1), WINDOW_LONG);
    endfunction

    function automatic real distance_of(input int code, input int goal);
        return magnitude(code_counts(code) - goal);
    endfunction

    function automatic int nearest_code(input int goal);
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if (distance_of(code, goal) < distance_of(best, goal))
                best = code;
        return best;
    endfunction

    // 1 beyond the bank, 0 inside it, -1 too near an end code to tell
    function automatic int beyond_bank(input int goal);
        real top, bottom;
        top    = code_counts(0);
        bottom = code_counts(63);
        if (goal > top + COUNT_TOL || goal < bottom - COUNT_TOL)
            return 1;
        if (goal < top - COUNT_TOL && goal > bottom + COUNT_TOL)
            return 0;
        return -1;
    endfunction

    // ========================================================================
    // Bench tasks
    // ========================================================================
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", CORNER, what);
        end
    endtask

    task automatic tick(input int cycles);
        repeat (cycles) @(negedge clk_ref);
    endtask

    // cycles until done, at most DONE_LIMIT; held falls if hold_vtune drops
    // while busy
    task automatic wait_done(output int cycles, output bit held);
        cycles = 0;
        held   = 1'b1;
        while (!done && cycles < DONE_LIMIT) begin
            tick(1);
            cycles++;
            if (busy && !hold_vtune)
                held = 1'b0;
        end
    endtask

    task automatic request_search(input int goal);
        target = 11'(goal);
        start  = 1'b1;
        tick(1);
        start  = 1'b0;
    endtask

    task automatic request_measure(input int cycles);
        short_win = (cycles == WINDOW_SHORT);
        measure   = 1'b1;
        tick(1);
        measure   = 1'b0;
    endtask

    // search for one target and judge the code and the flags
    task automatic search_case(input int goal, input string label);
        int    cycles, best, outside;
        bit    held;
        string what;

        request_search(goal);
        wait_done(cycles, held);
        best    = nearest_code(goal);
        outside = beyond_bank(goal);
        what = $sformatf("%s, target %0d counts: band %0d (%.1f counts), nearest %0d (%.1f counts)",
                         label, goal, band, code_counts(band), best, code_counts(best));

        check(done && !busy && !error && !hold_vtune && cycles < DONE_LIMIT,
              {what, $sformatf(", done %b busy %b error %b hold %b after %0d cycles",
                               done, busy, error, hold_vtune, cycles)});
        check(held, {what, ", hold_vtune dropped during the search"});
        check(distance_of(band, goal) <= distance_of(best, goal) + TIE_COUNTS,
              {what, ", not the nearest code"});
        if (outside >= 0)
            check(out_of_range == outside,
                  {what, $sformatf(", out_of_range %b, expected %0d", out_of_range, outside)});
    endtask

    // one measurement at the present band, judged against freq_hz
    task automatic measure_case(input int cycles_window, input real vt, input logic wide);
        int    cycles, code_before;
        bit    held;
        real   expected;
        string what;

        vtune_free  = vt;
        mode        = wide;
        code_before = band;
        request_measure(cycles_window);
        wait_done(cycles, held);
        expected = counts_of(dut.freq_hz(code_before, vt, wide), cycles_window);
        what = $sformatf("measure %0d cycles at band %0d, vtune %.2f V, mode %b: count %0d, expected %.2f",
                         cycles_window, code_before, vt, wide, count, expected);

        check(done && !busy && !error && !hold_vtune && !out_of_range && band == code_before,
              {what, $sformatf(", done %b busy %b error %b hold %b band %0d",
                               done, busy, error, hold_vtune, band)});
        check(magnitude(count - expected) <= COUNT_TOL, what);

        vtune_free = vpark;
        mode       = 1'b1;
        short_win  = 1'b0;
    endtask

    // an ended request with the error set and no code chosen
    task automatic error_case(input string label, input int cycles, input int limit,
                              input logic searched);
        check(done && !busy && error && !hold_vtune && !out_of_range && cycles <= limit,
              $sformatf("%s: done %b busy %b error %b hold %b out_of_range %b after %0d cycles (limit %0d)",
                        label, done, busy, error, hold_vtune, out_of_range, cycles, limit));
        if (searched)
            check(band == CODE_MID && count == 0,
                  $sformatf("%s: band %0d count %0d, expected mid code and no count", label, band, count));
    endtask

    // cycles from now to the next band change, or limit
    task automatic wait_band_change(input int limit, output int cycles);
        logic [5:0] code_then;
        code_then = band;
        cycles = 0;
        while (band == code_then && cycles < limit) begin
            tick(1);
            cycles++;
        end
    endtask

    // ========================================================================
    // Cases
    // ========================================================================
    initial begin
        int  cycles, goal, code_low, code_high;
        bit  held;
        real f_goal;

        vtune_free = 0.6;
        tick(5);
        rst_n = 1'b1;
        tick(5);
        vtune_free = vpark;

        // ---- search across the band -----------------------------------------
        for (int step = 0; step <= 44; step++) begin
            f_goal = 1.48e9 + step * 5.0e6;
            search_case(target_of(f_goal), $sformatf("search %.3f GHz", f_goal / 1.0e9));
        end

        // ---- measurements, both window lengths -------------------------------
        for (int i = 0; i < 3; i++) begin
            f_goal = 1.48e9 + i * 0.11e9;
            search_case(target_of(f_goal), $sformatf("search %.3f GHz before measuring", f_goal / 1.0e9));
            measure_case(WINDOW_LONG, vpark, 1'b1);
            measure_case(WINDOW_SHORT, vpark, 1'b1);
            measure_case(WINDOW_LONG, 0.3, 1'b1);
            measure_case(WINDOW_SHORT, 0.9, 1'b1);
            measure_case(WINDOW_LONG, 0.9, 1'b0);
        end

        // ---- targets beyond both ends of the bank ----------------------------
        search_case(target_of(1.25e9), "below the bank");
        check(band == 63 && out_of_range, $sformatf("below the bank: band %0d out_of_range %b", band, out_of_range));
        search_case(target_of(1.95e9), "above the bank");
        check(band == 0 && out_of_range, $sformatf("above the bank: band %0d out_of_range %b", band, out_of_range));
        code_low  = $rtoi(code_counts(63) + 0.5);
        code_high = $rtoi(code_counts(0) + 0.5);
        search_case(code_low - $rtoi(EDGE_COUNTS), "just below code 63");
        search_case(code_low + $rtoi(EDGE_COUNTS), "just above code 63");
        search_case(code_high + $rtoi(EDGE_COUNTS), "just above code 0");
        search_case(code_high - $rtoi(EDGE_COUNTS), "just below code 0");

        // ---- start raised together with enable -------------------------------
        en = 2'b00;
        tick(100);
        en = 2'b11;
        goal = target_of(1.575e9);
        target = 11'(goal);
        start = 1'b1;
        tick(1);
        start = 1'b0;
        wait_band_change(DONE_LIMIT, cycles);
        check(cycles >= WAIT_START + WINDOW_LONG && cycles <= WAIT_START + WINDOW_LONG + STOP_SLACK,
              $sformatf("start with enable: first code step %0d cycles after start, expected %0d to %0d",
                        cycles, WAIT_START + WINDOW_LONG, WAIT_START + WINDOW_LONG + STOP_SLACK));
        wait_done(cycles, held);
        check(done && !error && distance_of(band, goal) <= distance_of(nearest_code(goal), goal) + TIE_COUNTS,
              $sformatf("start with enable: band %0d error %b, nearest %0d", band, error, nearest_code(goal)));

        // ---- start held through done -----------------------------------------
        goal = target_of(1.62e9);
        target = 11'(goal);
        start = 1'b1;
        tick(1);
        wait_done(cycles, held);
        code_low = band;
        held = 1'b1;
        repeat (400) begin
            tick(1);
            if (busy || !done)
                held = 1'b0;
        end
        check(held && band == code_low, $sformatf("start held through done: busy %b done %b band %0d",
                                                  busy, done, band));
        start = 1'b0;
        tick(2);
        start = 1'b1;
        tick(2);
        check(busy && !done, "start raised again after a held start: no new search");
        start = 1'b0;
        wait_done(cycles, held);
        check(done && !error && distance_of(band, goal) <= distance_of(nearest_code(goal), goal) + TIE_COUNTS,
              $sformatf("second search at the same target: band %0d, nearest %0d", band, nearest_code(goal)));

        // ---- fdiv stopped inside the first window ----------------------------
        request_search(target_of(1.60e9));
        tick(WAIT_START + WINDOW_LONG / 2);
        en = 2'b00;
        wait_done(cycles, held);
        error_case("fdiv stopped in the first window", cycles, WINDOW_LONG / 2 + STOP_SLACK, 1'b1);
        en = 2'b11;
        tick(10);
        search_case(target_of(1.60e9), "search after a stopped fdiv");

        // ---- fdiv stopped inside the fourth window ---------------------------
        request_search(target_of(1.53e9));
        repeat (3) wait_band_change(DONE_LIMIT, cycles);
        tick(WAIT_CODE + WINDOW_LONG / 2);
        en = 2'b00;
        wait_done(cycles, held);
        error_case("fdiv stopped in the fourth window", cycles, WINDOW_LONG / 2 + STOP_SLACK, 1'b1);

        // fdiv still stopped at the next request
        request_search(target_of(1.53e9));
        wait_done(cycles, held);
        error_case("search while fdiv is still stopped", cycles, WAIT_START + WINDOW_LONG + STOP_SLACK, 1'b1);
        en = 2'b11;
        tick(10);
        search_case(target_of(1.53e9), "search after fdiv restarted");

        // ---- fdiv stopped inside a measurement -------------------------------
        request_measure(WINDOW_LONG);
        tick(WAIT_START + WINDOW_LONG / 2);
        en = 2'b00;
        wait_done(cycles, held);
        error_case("fdiv stopped in a measurement", cycles, WINDOW_LONG / 2 + STOP_SLACK, 1'b0);
        en = 2'b11;
        tick(10);

        // ---- fdiv stopped from the start -------------------------------------
        en = 2'b00;
        tick(10);
        request_search(target_of(1.60e9));
        wait_done(cycles, held);
        error_case("search with fdiv stopped", cycles, WAIT_START + WINDOW_LONG + STOP_SLACK, 1'b1);
        request_measure(WINDOW_SHORT);
        wait_done(cycles, held);
        error_case("short measurement with fdiv stopped", cycles, WAIT_SHORT + WINDOW_SHORT + STOP_SLACK, 1'b0);
        check(count == 0, $sformatf("short measurement with fdiv stopped: count %0d", count));
        en = 2'b11;
        tick(10);

        // ---- reset in mid-search ---------------------------------------------
        request_search(target_of(1.66e9));
        tick(600);
        rst_n = 1'b0;
        tick(1);
        check(band == CODE_MID && count == 0 && !busy && !done && !hold_vtune && !error && !out_of_range,
              $sformatf("reset in mid-search: band %0d count %0d busy %b done %b hold %b error %b range %b",
                        band, count, busy, done, hold_vtune, error, out_of_range));
        rst_n = 1'b1;
        tick(20);
        check(!busy && !done, "reset in mid-search: a search started after reset without a request");
        search_case(target_of(1.66e9), "search after a reset in mid-search");

        // A start held high through reset counts as a rising edge at release.
        rst_n = 1'b0;
        start = 1'b1;
        tick(2);
        rst_n = 1'b1;
        tick(3);
        check(busy && hold_vtune, "start held through reset: no search after release");
        wait_done(cycles, held);
        start = 1'b0;
        check(done && !error, "start held through reset: the search did not end cleanly");

        finished = 1'b1;
    end

endmodule

module logic_tb;

    logic_corner #(.CORNER("tt"))      tt ();
    logic_corner #(.CORNER("ss_cold")) ss_cold ();
    logic_corner #(.CORNER("ff_hot"))  ff_hot ();

    // Icarus cannot pass a string parameter on through a second level, so
    // each model's parameter file is set from here.
    defparam tt.dut.PARAM_FILE      = "rtl/params/nowtune_tt.params";
    defparam ss_cold.dut.PARAM_FILE = "rtl/params/nowtune_ss_cold.params";
    defparam ff_hot.dut.PARAM_FILE  = "rtl/params/nowtune_ff_hot.params";

    initial begin
        wait (tt.finished && ss_cold.finished && ff_hot.finished);
        $display("failures = %0d", tt.failures + ss_cold.failures + ff_hot.failures);
        $display("checks = %0d", tt.checks + ss_cold.checks + ff_hot.checks);
        $finish;
    end

endmodule
