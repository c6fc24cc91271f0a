# ------------------------------------------------------------------------------
# refbuf_ctrl.sdc: clock, port budgets and derates of refbuf_ctrl
# ------------------------------------------------------------------------------

# ---- clock
# 50 MHz is the stated maximum clock; the count N is sized for it
set clk_period 20.0
set io_budget  [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- port budgets
# en and rst_n are asynchronous to clk (synchroniser and clear); their budget only keeps
# the wires to the first stage and to the clear pins short
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {en rst_n}]
set outputs [get_ports {run ready}]
set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min 0.0        $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0        $outputs
