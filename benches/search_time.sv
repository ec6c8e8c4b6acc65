// ---------------------------------------------------------------------------
// search_time.sv : band-select search timing on a steady fdiv
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module search_time;

    localparam real REF_PERIOD_NS  = 20.0;
    localparam real FDIV_PERIOD_NS = 2.54;    // 1.575 GHz divided by 4
    localparam int  TARGET         = 1008;    // 1.575 GHz over a 128-cycle window
    localparam int  LIMIT_CYCLES   = 4000;
    localparam int  MAX_WINDOWS    = 16;

    logic        clk_ref = 1'b0;
    logic        fdiv    = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [5:0]  band;
    logic [10:0] count;
    logic        busy, done, hold_vtune;

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;
    always #(FDIV_PERIOD_NS / 2) fdiv = ~fdiv;

    // Only the ports common to every revision of the logic are connected, so
    // the bench times whichever revision it is built with.
    nowtune_bandsel dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .start      (start),
        .measure    (1'b0),
        .short_win  (1'b0),
        .target     (11'(TARGET)),
        .fdiv       (fdiv),
        .band       (band),
        .count      (count),
        .busy       (busy),
        .done       (done),
        .hold_vtune (hold_vtune)
    );

    // ---- edge stamps in reference cycles -------------------------------------
    int cycle = 0;
    int opens [MAX_WINDOWS];
    int closes[MAX_WINDOWS];
    int windows = 0;
    int closed  = 0;

    always @(posedge clk_ref) cycle++;

    always @(posedge dut.window_open) begin
        if (windows < MAX_WINDOWS)
            opens[windows] = cycle;
        windows++;
    end

    // x to 0 at reset is a negedge too, so closings count after reset
    always @(negedge dut.window_open) begin
        if (rst_n) begin
            if (closed < MAX_WINDOWS)
                closes[closed] = cycle;
            closed++;
        end
    end

    // ---- one search ------------------------------------------------------------
    // start is raised between clock edges and held for two cycles, which both
    // a level and a rising-edge start accept as one request.
    int start_cycle;

    initial begin
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
        start = 1'b1;
        start_cycle = cycle + 1;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;

        fork
            @(posedge done);
            begin
                wait (cycle > start_cycle + LIMIT_CYCLES);
                $fatal(1, "no done within %0d reference cycles", LIMIT_CYCLES);
            end
        join_any
        disable fork;

        if (windows < 2 || windows > MAX_WINDOWS || closed != windows)
            $fatal(1, "%0d windows opened and %0d closed", windows, closed);
        $display("search_cycles = %0d", cycle - start_cycle);
        $display("windows = %0d", windows);
        $display("first_window_cycles = %0d", opens[0] - start_cycle);
        $display("window_cycles = %0d", closes[0] - opens[0]);
        $display("step_cycles = %0d", opens[1] - closes[0]);
        $finish(0);
    end

endmodule
