// ---------------------------------------------------------------------------
// nowtune_bandsel.sv : band-select counter and binary code search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module nowtune_bandsel #(
    parameter int WINDOW_LONG  = 128,  // reference cycles of a search window
    parameter int WINDOW_SHORT = 16,   // reference cycles with short_win
    parameter int SETTLE_LONG  = 128,  // start-up and Vtune settling before the first window
    parameter int SETTLE_SHORT = 8,
    parameter int SETTLE_CODE  = 28    // bank off lines after a code step (codestep bench)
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
    output logic        hold_vtune
);

    localparam logic [10:0] COUNT_MAX = '1;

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
            band         <= 6'd32;
            count        <= '0;
            count_next   <= '0;
            have_next    <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            hold_vtune   <= 1'b0;
        end else begin
            case (state)

                // ---- wait for a request --------------------------------------
                IDLE: begin
                    if (start || measure) begin
                        searching    <= start;
                        final_window <= 1'b0;
                        long_window  <= start || !short_win;
                        bit_index    <= 3'd5;
                        have_next    <= 1'b0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        hold_vtune   <= start;
                        if (start)
                            band <= 6'd32;
                        timer <= (short_win && !start) ? 8'(SETTLE_SHORT - 1)
                                                       : 8'(SETTLE_LONG - 1);
                        state <= SETTLE;
                    end
                end

                // ---- oscillator, Vtune or bank settling ----------------------
                SETTLE: begin
                    if (timer == 0 && !run_back) begin
                        window_open <= 1'b1;
                        seen_run    <= 1'b0;
                        timer <= long_window ? 8'(WINDOW_LONG - 1) : 8'(WINDOW_SHORT - 1);
                        state <= OPEN;
                    end else if (timer != 0) begin
                        timer <= timer - 8'd1;
                    end
                end

                // ---- counting window -----------------------------------------
                OPEN: begin
                    if (run_back)
                        seen_run <= 1'b1;
                    if (timer == 0) begin
                        window_open <= 1'b0;
                        timer <= 8'd3;
                        state <= CLOSE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // The count is read only once the stop has come back through both
                // synchronisers, so the counting domain no longer moves it.
                CLOSE: begin
                    if (run_back)
                        seen_run <= 1'b1;
                    if (timer != 0)
                        timer <= timer - 8'd1;
                    else if (!run_back) begin
                        count <= (seen_run || run_back) ? edges : 11'd0;
                        state <= DECIDE;
                    end
                end

                // ---- next trial code or finish -------------------------------
                DECIDE: begin
                    if (!searching) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (final_window) begin
                        if (have_next && distance_next < distance_code && band != 6'd63)
                            band <= band + 6'd1;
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
