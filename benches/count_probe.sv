// ---------------------------------------------------------------------------
// count_probe.sv : band-select logic with its counting window brought out
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module count_probe (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        measure,
    input  logic        short_win,
    input  logic [10:0] target,
    input  logic        fdiv,
    output logic [5:0]  band,
    output logic [10:0] count,
    output logic        busy,
    output logic        done,
    output logic        hold_vtune,
    output logic        error,
    output logic        out_of_range,
    output logic        window
);

    nowtune_bandsel logic_under_test (.*);

    // The bench times the window against clk_ref, so a clock seen twice per
    // edge shows as a window of the wrong length.
    assign window = logic_under_test.window_open;

endmodule
