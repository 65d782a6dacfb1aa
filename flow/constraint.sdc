# ----------------------------------------------------------------------------
# constraint.sdc  clock and port budgets of the calibration FSM
# ----------------------------------------------------------------------------

current_design gotrim_fsm

# ============================================================================
# Clock
# ============================================================================

set clock_period 100.0

create_clock -name clk -period $clock_period [get_ports clk]
# Uncertainty is set on setup alone. Hold is covered by the early derate and
# the flow's hold margin, which keeps delay cells off the short shift paths.
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# ============================================================================
# Derate
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs
# ============================================================================

# The comparator is clocked by the rising edge and must decide within 10 ns.
# Its SR latch holds cmp until the next rising edge, and the FSM samples cmp
# on the falling edge, so cmp is budgeted against the rising edge.
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0  -clock clk [get_ports cmp]

# The power-on reset is released asynchronously. It is budgeted like a
# synchronous input to time recovery and removal.
set_input_delay -max 20.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0  -clock clk [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp rst_n}]

# ============================================================================
# Outputs
# ============================================================================

# code, en and done drive the DAC switches and the sensor's enable, which
# settle over the following SETTLE period.
set_output_delay -max 20.0 -clock clk [get_ports {code[*] en done}]
set_output_delay -min 0.0  -clock clk [get_ports {code[*] en done}]

set_load 0.05 [get_ports {code[*] en done}]
