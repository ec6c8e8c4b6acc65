# ---------------------------------------------------------------------------
# nowtune_bandsel.sdc : clocks, crossings and derate of band select
# ---------------------------------------------------------------------------
current_design nowtune_bandsel

# ---- clocks -------------------------------------------------------------------
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name fdiv    -period 2.0  [get_ports fdiv]

# The two domains meet only at the window-enable and stop synchronisers and
# at the count, which is read after the synchronised stop.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fdiv]

# ---- inputs and outputs in the reference domain -------------------------------
set inputs [list rst_n start measure short_win {target[*]}]
set_input_delay  4.0 -clock clk_ref [get_ports $inputs]
set_output_delay 4.0 -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports $inputs]
set_load 0.01 [all_outputs]

# ---- on-chip variation --------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
