// ---------------------------------------------------------------------------
// nowtune_bandsel_stub.sv : band-select ports with a code set by the test
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module nowtune_bandsel (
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
    output logic        out_of_range
);

    logic [5:0] code        = 6'd32;
    logic       window_open = 1'b0;     // read by the search bench

    assign band         = code;
    assign count        = '0;
    assign busy         = 1'b0;
    assign done         = 1'b0;
    assign hold_vtune   = 1'b0;
    assign error        = 1'b0;
    assign out_of_range = 1'b0;

endmodule
