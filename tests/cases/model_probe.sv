// ---------------------------------------------------------------------------
// model_probe.sv : tank equation, prescaler output and enable of the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module model_probe;

    localparam real ENABLE_NS = 100.0;
    localparam real GATE_NS   = 10000.0;

    logic [1:0]  en        = 2'b00;
    real         vtune     = 0.6;
    logic        mode      = 1'b1;
    logic        clk_ref   = 1'b0;
    logic        rst_n     = 1'b1;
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

    int  edges = 0;
    real first_edge = -1.0;

    always @(posedge fdiv) begin
        edges++;
        if (first_edge < 0)
            first_edge = $realtime;
    end

    initial begin
        int  code, gated;
        real tank;

        if (!$value$plusargs("code=%d", code))
            code = 32;
        dut.bandsel.code = 6'(code);
        #1;
        $display("vpark %.6f", vpark);
        $display("freq 0 0.6 1 %.6f", dut.freq_hz(0, 0.6, 1'b1));
        $display("freq 1 0.6 1 %.6f", dut.freq_hz(1, 0.6, 1'b1));
        $display("freq 63 1.2 1 %.6f", dut.freq_hz(63, 1.2, 1'b1));
        $display("freq 5 0.3 0 %.6f", dut.freq_hz(5, 0.3, 1'b0));
        $display("freq 5 -0.5 0 %.6f", dut.freq_hz(5, -0.5, 1'b0));
        $display("freq 5 2.0 1 %.6f", dut.freq_hz(5, 2.0, 1'b1));

        #(ENABLE_NS - 1) en = 2'b11;
        #(GATE_NS / 2);
        tank  = f_hz;
        gated = edges;
        #(GATE_NS);
        $display("f_hz %.6f", tank);
        $display("fdiv %.6f", (edges - gated) / (GATE_NS * 1e-9));
        $display("first_edge_ns %.4f", first_edge - ENABLE_NS);

        en = 2'b00;
        #10;
        gated = edges;
        #1000;
        $display("off_edges %0d f_hz %.6f", edges - gated, f_hz);
        $finish;
    end

endmodule
