// ---------------------------------------------------------------------------
// model_curves.sv : model frequency over every code and vtune
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter, so the file comes
// in as a macro: iverilog -DMODEL_PARAMS=\"rtl/params/nowtune_tt.params\"
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module model_curves;

    localparam int  CODES      = 64;
    localparam int  TUNE_STEPS = 24;
    localparam real TUNE_MAX_V = 1.2;

    real vtune = 0.6;

    // en = 00 keeps the oscillator process idle; freq_hz is called directly
    nowtune_model #(.PARAM_FILE(`MODEL_PARAMS)) dut (
        .en        (2'b00),
        .vtune     (vtune),
        .mode      (1'b1),
        .clk_ref   (1'b0),
        .rst_n     (1'b0),
        .start     (1'b0),
        .measure   (1'b0),
        .short_win (1'b0),
        .target    (11'd0),
        .band      (),
        .count     (),
        .busy      (),
        .done      (),
        .hold_vtune(),
        .fdiv      (),
        .f_hz      (),
        .vpark     ()
    );

    initial begin
        wait (dut.loaded);
        for (int wide = 1; wide >= 0; wide--)
            for (int code = 0; code < CODES; code++)
                for (int step = 0; step <= TUNE_STEPS; step++)
                    $display("freq %0d %0d %.4f %.6e", wide, code, TUNE_MAX_V * step / TUNE_STEPS,
                             dut.freq_hz(code, TUNE_MAX_V * step / TUNE_STEPS, wide[0]));
        $finish(0);
    end

endmodule
