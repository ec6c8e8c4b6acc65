// ---------------------------------------------------------------------------
// nowtune_bandsel.sv : band-select counter and binary code search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module nowtune_bandsel #(
    parameter int WINDOW_LONG  = 128,  // reference cycles of a search window
    parameter int WINDOW_SHORT = 16,   // reference cycles with short_win
    parameter int SETTLE_LONG  = 128,  // start-up and Vtune settling before the first window
    parameter int SETTLE_SHORT = 8,
    parameter int SETTLE_CODE  = 28,   // bank off lines after a code step (codestep bench)
    parameter int STOP_WAIT    = 8     // a stop handshake not back by then means fdiv stopped
) (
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

    localparam logic [10:0] COUNT_MAX = '1;
    localparam logic [5:0]  CODE_MID  = 6'd32;
    localparam logic [5:0]  CODE_LOW  = 6'd63;

    // The stop takes two fdiv edges and two clk_ref edges to come back, so
    // the count is not read in the first three cycles after the window.
    localparam int STOP_READ = STOP_WAIT - 4;

    // ========================================================================
    // Counting domain (fdiv)
    // ========================================================================
    logic        window_open;
    logic        open_meta, open_sync, open_last;
    logic [10:0] edges;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            open_meta <= 1'b0;
            open_sync <= 1'b0;
            open_last <= 1'b0;
            edges     <= '0;
        end else begin
            open_meta <= window_open;
            open_sync <= open_meta;
            open_last <= open_sync;
            if (open_sync && !open_last)
                edges <= 11'd1;
            else if (open_sync && edges != COUNT_MAX)
                edges <= edges + 11'd1;
        end
    end

    // ========================================================================
    // Control domain (clk_ref)
    // ========================================================================
    typedef enum logic [2:0] {IDLE, SETTLE, OPEN, CLOSE, DECIDE} state_t;

    state_t      state;
    logic        searching;      // search rather than a single measurement
    logic        final_window;   // the window at the chosen code after six steps
    logic [2:0]  bit_index;
    logic [7:0]  timer;
    logic        long_window;
    logic        run_meta, run_back, seen_run;
    logic        start_last, measure_last;
    logic        start_rise, measure_rise;
    logic [10:0] count_next;
    logic        have_next;
    logic [11:0] distance_code, distance_next;

    // the counting domain's enable, returned for the stop handshake
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            run_back <= 1'b0;
        end else begin
            run_meta <= open_sync;
            run_back <= run_meta;
        end
    end

    // request edges
    // A request that is high when reset is released counts as a rising edge.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start_last   <= 1'b0;
            measure_last <= 1'b0;
        end else begin
            start_last   <= start;
            measure_last <= measure;
        end
    end

    assign start_rise   = start && !start_last;
    assign measure_rise = measure && !measure_last;

    // nearer of the final code and the next one down in frequency
    assign distance_code = (count >= target) ? {1'b0, count - target}
                                             : {1'b0, target - count};
    assign distance_next = (target >= count_next) ? {1'b0, target - count_next}
                                                  : {1'b0, count_next - target};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            searching    <= 1'b0;
            final_window <= 1'b0;
            bit_index    <= 3'd5;
            timer        <= '0;
            long_window  <= 1'b1;
            window_open  <= 1'b0;
            seen_run     <= 1'b0;
            band         <= CODE_MID;
            count        <= '0;
            count_next   <= '0;
            have_next    <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            hold_vtune   <= 1'b0;
            error        <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            case (state)

                // ---- wait for a request --------------------------------------
                IDLE: begin
                    if (start_rise || measure_rise) begin
                        searching    <= start_rise;
                        final_window <= 1'b0;
                        long_window  <= start_rise || !short_win;
                        bit_index    <= 3'd5;
                        have_next    <= 1'b0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        error        <= 1'b0;
                        out_of_range <= 1'b0;
                        hold_vtune   <= start_rise;
                        if (start_rise)
                            band <= CODE_MID;
                        timer <= (short_win && !start_rise) ? 8'(SETTLE_SHORT - 1)
                                                            : 8'(SETTLE_LONG - 1);
                        state <= SETTLE;
                    end
                end

                // ---- oscillator, Vtune or bank settling ----------------------
                // A stop still pending at the end of the wait comes from a fdiv
                // that stopped inside an earlier window.
                SETTLE: begin
                    if (timer != 0) begin
                        timer <= timer - 8'd1;
                    end else if (run_back) begin
                        count <= '0;
                        state <= DECIDE;
                    end else begin
                        window_open <= 1'b1;
                        seen_run    <= 1'b0;
                        timer <= long_window ? 8'(WINDOW_LONG - 1) : 8'(WINDOW_SHORT - 1);
                        state <= OPEN;
                    end
                end

                // ---- counting window -----------------------------------------
                OPEN: begin
                    if (run_back)
                        seen_run <= 1'b1;
                    if (timer == 0) begin
                        window_open <= 1'b0;
                        timer <= 8'(STOP_WAIT - 1);
                        state <= CLOSE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // The count is read only once the stop has come back through both
                // synchronisers, so the counting domain no longer moves it. A
                // window in which fdiv never ran, or whose stop does not come
                // back, reads zero.
                CLOSE: begin
                    if (run_back)
                        seen_run <= 1'b1;
                    if (timer <= 8'(STOP_READ) && !run_back) begin
                        count <= seen_run ? edges : 11'd0;
                        state <= DECIDE;
                    end else if (timer == 0) begin
                        count <= '0;
                        state <= DECIDE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // ---- next trial code or finish -------------------------------
                DECIDE: begin
                    if (count == 0) begin
                        if (searching)
                            band <= CODE_MID;
                        error      <= 1'b1;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        hold_vtune <= 1'b0;
                        state      <= IDLE;
                    end else if (!searching) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (final_window) begin
                        if (have_next && distance_next < distance_code && band != CODE_LOW)
                            band <= band + 6'd1;
                        out_of_range <= (band == 6'd0 && count < target)
                                     || (band == CODE_LOW && count > target);
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        hold_vtune <= 1'b0;
                        state      <= IDLE;
                    end else begin
                        // Code up means frequency down: keep the trial bit while the
                        // count still reaches the target.
                        if (count < target) begin
                            band[bit_index] <= 1'b0;
                            count_next      <= count;
                            have_next       <= 1'b1;
                        end
                        if (bit_index == 0) begin
                            final_window <= 1'b1;
                        end else begin
                            band[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                        timer <= 8'(SETTLE_CODE - 1);
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
