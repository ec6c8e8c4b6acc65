// ---------------------------------------------------------------------------
// nowtune_model.sv : real-valued VCO model around the band-select logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module nowtune_model #(parameter string PARAM_FILE = "") (
    input  logic [1:0]  en,
    input  real         vtune,
    input  logic        mode,
    input  logic        clk_ref, rst_n, start, measure, short_win,
    input  logic [10:0] target,
    output logic [5:0]  band,
    output logic [10:0] count,
    output logic        busy, done, hold_vtune, error, out_of_range,
    output logic        fdiv,
    output real         f_hz,
    output real         vpark
);

    localparam real PI         = 3.14159265358979;
    localparam int  BITS       = 6;
    localparam int  MAX_POINTS = 128;
    localparam int  DIVIDE     = 4;

    // ========================================================================
    // Parameters of the fit
    // ========================================================================
    string corner;
    real   l_tank;
    real   c_fixed;
    real   block_scale;
    real   bank_quad;
    real   var_scale_wide;
    real   var_scale_narrow;
    real   c_bit [0:BITS-1];
    int    var_points;
    real   var_vtune  [0:MAX_POINTS-1];
    real   var_wide   [0:MAX_POINTS-1];
    real   var_narrow [0:MAX_POINTS-1];
    real   vpark_v;
    real   startup_s;
    logic  loaded = 1'b0;

    localparam int NAMES = 14;

    function automatic string name_at(input int index);
        case (index)
            0:       return "corner";
            1:       return "l_tank";
            2:       return "c_fixed";
            3:       return "block_scale";
            4:       return "c_bit";
            5:       return "var_points";
            6:       return "var_vtune";
            7:       return "c_var_wide";
            8:       return "c_var_narrow";
            9:       return "vpark";
            10:      return "startup_delay";
            11:      return "bank_quad";
            12:      return "var_scale_wide";
            13:      return "var_scale_narrow";
            default: return "?";
        endcase
    endfunction

    function automatic int name_index(input string name);
        for (int i = 0; i < NAMES; i++)
            if (name_at(i) == name)
                return i;
        return -1;
    endfunction

    function automatic real read_number(input int fd, input string name);
        real value;
        if ($fscanf(fd, "%g", value) != 1)
            $fatal(1, "%s: %s holds too few numbers or one that is not a number", PARAM_FILE, name);
        return value;
    endfunction

    // Every name must appear exactly once and each table must hold var_points
    // numbers, so a short or shuffled file stops the run instead of leaving a
    // default in place.
    initial begin : load
        int    fd, got, index;
        string name, line;
        logic  [NAMES-1:0] seen;

        if (PARAM_FILE == "")
            $fatal(1, "nowtune_model: PARAM_FILE is not set");
        fd = $fopen(PARAM_FILE, "r");
        if (fd == 0)
            $fatal(1, "nowtune_model: cannot open %s", PARAM_FILE);
        seen       = '0;
        var_points = 0;

        forever begin
            got = $fscanf(fd, "%s", name);
            if (got != 1)
                break;
            if (name.substr(0, 0) == "#") begin
                got = $fgets(line, fd);
                continue;
            end
            index = name_index(name);
            if (index < 0)
                $fatal(1, "%s: unknown name %s", PARAM_FILE, name);
            if (seen[index])
                $fatal(1, "%s: %s is given twice", PARAM_FILE, name);
            seen[index] = 1'b1;
            if (index >= 6 && index <= 8 && var_points == 0)
                $fatal(1, "%s: %s comes before var_points", PARAM_FILE, name);

            case (index)
                0:
                    if ($fscanf(fd, "%s", corner) != 1)
                        $fatal(1, "%s: corner has no name", PARAM_FILE);
                1:  l_tank      = read_number(fd, name);
                2:  c_fixed     = read_number(fd, name);
                3:  block_scale = read_number(fd, name);
                4:
                    for (int k = 0; k < BITS; k++)
                        c_bit[k] = read_number(fd, name);
                5:
                    if ($fscanf(fd, "%d", var_points) != 1 || var_points < 2 || var_points > MAX_POINTS)
                        $fatal(1, "%s: var_points must be 2 to %0d", PARAM_FILE, MAX_POINTS);
                6:
                    for (int i = 0; i < var_points; i++)
                        var_vtune[i] = read_number(fd, name);
                7:
                    for (int i = 0; i < var_points; i++)
                        var_wide[i] = read_number(fd, name);
                8:
                    for (int i = 0; i < var_points; i++)
                        var_narrow[i] = read_number(fd, name);
                9:  vpark_v     = read_number(fd, name);
                10: startup_s   = read_number(fd, name);
                11: bank_quad   = read_number(fd, name);
                12: var_scale_wide   = read_number(fd, name);
                13: var_scale_narrow = read_number(fd, name);
            endcase
        end
        $fclose(fd);

        for (int i = 0; i < NAMES; i++)
            if (!seen[i])
                $fatal(1, "%s: %s is missing", PARAM_FILE, name_at(i));
        if (!(l_tank > 0.0 && c_fixed > 0.0 && block_scale > 0.0 && var_scale_wide > 0.0
              && var_scale_narrow > 0.0 && startup_s >= 0.0))
            $fatal(1, "%s: l_tank, c_fixed, block_scale and the varactor scales must be positive", PARAM_FILE);
        for (int i = 1; i < var_points; i++)
            if (var_vtune[i] <= var_vtune[i - 1])
                $fatal(1, "%s: var_vtune must rise", PARAM_FILE);
        loaded = 1'b1;
    end

    // ========================================================================
    // Tank equations
    // ========================================================================

    // swing-averaged varactor capacitance, linear between table points and
    // held at the table's ends
    function automatic real c_var(input real v, input logic wide);
        int  i;
        real share;
        if (v <= var_vtune[0])
            return wide ? var_wide[0] : var_narrow[0];
        if (v >= var_vtune[var_points - 1])
            return wide ? var_wide[var_points - 1] : var_narrow[var_points - 1];
        i = 0;
        while (var_vtune[i + 1] < v)
            i++;
        share = (v - var_vtune[i]) / (var_vtune[i + 1] - var_vtune[i]);
        if (wide)
            return var_wide[i] + share * (var_wide[i + 1] - var_wide[i]);
        return var_narrow[i] + share * (var_narrow[i + 1] - var_narrow[i]);
    endfunction

    function automatic real c_bank(input int code);
        real sum = 0.0;
        for (int k = 0; k < BITS; k++)
            if (code[k])
                sum += c_bit[k];
        return sum;
    endfunction

    // f = 1 / (2 pi sqrt(L C)),
    // C = C_fixed + s_b C_bank(code) + k C_bank(code)^2 + s_m C_var(vtune, mode),
    // with s_b = block_scale, k = bank_quad and s_m = var_scale_wide or
    // var_scale_narrow; k carries the tank's capacitance growing faster than
    // the leaf bank's across the band
    function automatic real freq_hz(input int code, input real vtune, input logic wide);
        real c_tank, bank;
        if (!loaded)
            $fatal(1, "nowtune_model: freq_hz called before %s was read", PARAM_FILE);
        if (code < 0 || code >= 2 ** BITS)
            $fatal(1, "nowtune_model: code %0d is outside 0 to %0d", code, 2 ** BITS - 1);
        bank   = c_bank(code);
        c_tank = c_fixed + block_scale * bank + bank_quad * bank * bank
                 + (wide ? var_scale_wide : var_scale_narrow) * c_var(vtune, wide);
        if (c_tank <= 0.0)
            $fatal(1, "nowtune_model: no positive tank capacitance at code %0d", code);
        return 1.0 / (2.0 * PI * $sqrt(l_tank * c_tank));
    endfunction

    // ========================================================================
    // Oscillator and prescaler
    // ========================================================================
    logic running = 1'b0;
    logic defined;
    real  f_tank  = 0.0;

    assign defined = !$isunknown({en, mode, band});
    assign vpark   = loaded ? vpark_v : 0.0;

    // The tank frequency is worked out when a control moves, not at every
    // edge, to keep the simulation fast. A code step acts at once: no lag of
    // the bank's off lines is modelled, since after the logic's 28-cycle wait
    // the transistors are within the code_step row's 0.25 counts of settled.
    always @(loaded or defined or band or vtune or mode)
        if (loaded && defined)
            f_tank = freq_hz(int'(band), vtune, mode);

    always @(running or defined or f_tank)
        f_hz = (running && defined) ? f_tank : 0.0;

    // Each edge is placed at an absolute time from the accumulated phase, so
    // the 1 ps rounding of a delay never builds up over a window. en = 00
    // stops fdiv at its next edge.
    initial begin : oscillator
        int  seed;
        real next_edge;
        seed = 1;
        fdiv = 1'b0;
        wait (loaded);
        forever begin
            wait (en != 2'b00);
            #(startup_s * 1e9);
            if (en == 2'b00)
                continue;
            wait (defined);
            running   = 1'b1;
            next_edge = $realtime + 0.5e9 * DIVIDE / freq_hz(int'(band), vtune, mode)
                        * ($unsigned($random(seed)) % 1000) / 1000.0;
            while (en != 2'b00 && defined) begin
                #(next_edge - $realtime);
                if (en == 2'b00 || !defined)
                    break;
                fdiv = ~fdiv;
                next_edge += 0.5e9 * DIVIDE / f_tank;
            end
            running = 1'b0;
            fdiv    = 1'b0;
        end
    end

    // ========================================================================
    // Band select
    // ========================================================================
    nowtune_bandsel bandsel (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (start),
        .measure      (measure),
        .short_win    (short_win),
        .target       (target),
        .fdiv         (fdiv),
        .band         (band),
        .count        (count),
        .busy         (busy),
        .done         (done),
        .hold_vtune   (hold_vtune),
        .error        (error),
        .out_of_range (out_of_range)
    );

endmodule
