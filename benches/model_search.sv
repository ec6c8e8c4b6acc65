// ---------------------------------------------------------------------------
// model_search.sv : band search and tuning table on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus does not bind a typed string parameter to a parent's parameter, so
// the parameter file comes in as a macro (iverilog -DMODEL_PARAMS='"FILE"').
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module model_search;

    localparam real REF_PERIOD_NS = 20.0;
    localparam int  WINDOW        = 128;
    localparam int  DIVIDE        = 4;
    localparam int  START_LIMIT   = 16;     // reference cycles for busy to follow start
    localparam int  SEARCH_LIMIT  = 4000;   // reference cycles for one whole search
    localparam real TABLE_STEP_V  = 0.05;
    localparam int  TABLE_POINTS  = 25;     // 0 to 1.2 V
    localparam real AIM_HALF_V    = 0.2;    // each half of the aim window around vpark

    logic [1:0]  en        = 2'b11;
    real         vtune;
    logic        mode      = 1'b1;
    logic        clk_ref   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        start     = 1'b0;
    logic        measure   = 1'b0;
    logic        short_win = 1'b0;
    logic [10:0] target    = '0;
    logic [5:0]  band;
    logic [10:0] count;
    logic        busy, done, hold_vtune, error, out_of_range;
    logic        fdiv;
    real         f_hz;
    real         vpark;

    nowtune_model #(.PARAM_FILE(`MODEL_PARAMS)) dut (.*);

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // Vtune is held on the park level throughout, as the loop filter is
    // while hold_vtune is asserted.
    always @(vpark)
        vtune = vpark;

    // ========================================================================
    // Window length, counted on the reference clock
    // ========================================================================
    int window_edges = 0;
    int windows      = 0;
    int window_least = 0;
    int window_most  = 0;

    always @(posedge clk_ref) begin
        if (dut.bandsel.window_open) begin
            window_edges++;
        end else if (window_edges != 0) begin
            if (windows == 0 || window_edges < window_least)
                window_least = window_edges;
            if (windows == 0 || window_edges > window_most)
                window_most = window_edges;
            windows++;
            window_edges = 0;
        end
    end

    // ========================================================================
    // Tuning table and Vtune for a frequency
    // ========================================================================
    task automatic print_table;
        for (int code = 0; code < 64; code++)
            for (int wide = 1; wide >= 0; wide--)
                for (int i = 0; i < TABLE_POINTS; i++)
                    $display("table %0d %0d %.3f %.6f", code, wide, i * TABLE_STEP_V,
                             dut.freq_hz(code, i * TABLE_STEP_V, wide[0]));
        for (int side = -1; side <= 1; side++)
            for (int code = 0; code < 64; code++)
                $display("aim %0d %0d %.6f", code, side,
                         dut.freq_hz(code, vpark + side * AIM_HALF_V, 1'b1));
        for (int code = 0; code < 64; code++)
            $display("narrow_park %0d %.6f", code, dut.freq_hz(code, vpark, 1'b0));
    endtask

    // The frequency falls as Vtune rises, so a bisection over 0 to 1.2 V finds
    // the one Vtune for a reachable frequency.
    function automatic real vtune_for(input int code, input real frequency, input logic wide);
        real low = 0.0, high = 1.2, middle;
        if (frequency > dut.freq_hz(code, low, wide) || frequency < dut.freq_hz(code, high, wide))
            return -1.0;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (dut.freq_hz(code, middle, wide) > frequency)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ========================================================================
    // One search
    // ========================================================================
    task automatic search(input real frequency);
        int cycles;
        target = 11'($rtoi(frequency * WINDOW * REF_PERIOD_NS * 1e-9 / DIVIDE + 0.5));

        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        cycles = 0;
        while (!busy && cycles < START_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        while (busy && cycles < SEARCH_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        @(negedge clk_ref);
        $display("search %.1f %0d %0d %0d %b %b %b %b %0d", frequency, target, band, count,
                 busy, done, error, out_of_range, cycles);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        real first, last, step;
        bit  print_tables, find_vtune;
        if (!$value$plusargs("first_hz=%g", first) || !$value$plusargs("last_hz=%g", last)
            || !$value$plusargs("step_hz=%g", step) || step <= 0.0 || last < first)
            $fatal(1, "model_search needs +first_hz, +last_hz and +step_hz, rising");
        print_tables = $test$plusargs("table");
        find_vtune   = $test$plusargs("vtune");

        #1;
        $display("vpark %.6f", vpark);
        if (print_tables)
            print_table();

        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        for (real frequency = first; frequency <= last + 0.5 * step; frequency += step) begin
            search(frequency);
            if (find_vtune)
                for (int wide = 1; wide >= 0; wide--)
                    $display("vtune %0d %.6f %.6f", wide,
                             vtune_for(int'(band), frequency, wide[0]),
                             dut.freq_hz(int'(band), vpark, wide[0]));
        end
        $display("windows %0d %0d %0d", windows, window_least, window_most);
        $finish;
    end

endmodule
