// ---------------------------------------------------------------------------
// reset_x.sv : band-select outputs after reset from unknown state
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_x;

    logic        clk_ref, rst_n, start, measure, short_win, fdiv;
    logic [10:0] target;
    logic [5:0]  band;
    logic [10:0] count;
    logic        busy, done, hold_vtune, error, out_of_range;

    // Icarus starts every flop of the design at x.
    nowtune_bandsel dut (.*);

    logic [21:0] outputs, unknown;
    assign outputs = {band, count, busy, done, hold_vtune, error, out_of_range};

    // ---- one output sample -------------------------------------------------
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        int total;

        // inputs and clocks unknown before reset
        {clk_ref, rst_n, start, measure, short_win, fdiv} = 'x;
        target  = 'x;
        unknown = '0;
        #50;

        // reset with the inputs still unknown
        rst_n = 1'b0;
        #1 sample();
        #49;

        // inputs defined and both clocks running under reset
        {start, measure, short_win} = '0;
        target  = '0;
        clk_ref = 1'b0;
        fdiv    = 1'b0;
        fork
            forever #10 clk_ref = ~clk_ref;
            forever #1.25 fdiv = ~fdiv;
        join_none
        repeat (4) @(negedge clk_ref);
        sample();

        // release, then twenty idle cycles
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk_ref);
            sample();
        end

        total = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i]) begin
                total++;
                $display("unknown output bit %0d", i);
            end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
