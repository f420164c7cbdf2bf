# ----------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the calibration logic
# ----------------------------------------------------------------------

current_design cal_sar

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

set period 50.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.50 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# Both corners are timed with a 5 % spread on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------

set inputs  [get_ports {RST_N CAL_EN PD CMP}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.020 $outputs

# ----------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------

# RST_N, CAL_EN and PD come from the host's registers on the same 20 MHz
# clock, which keep 20 % of the period for their own logic and wires.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {RST_N CAL_EN PD}]
set_input_delay -clock clk -min 0.0                    [get_ports {RST_N CAL_EN PD}]

# The comparator decides while CLK is low, so CMP moves only after the
# falling edge. Its latch is given 5 ns, several times its decision time.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports CMP]

# The DAC and the TIA settle during the high phase, so CODE must reach
# the DAC within 5 ns of the rising edge.
set_output_delay -clock clk -max [expr {$period - 5.0}] [get_ports {CODE[*]}]
set_output_delay -clock clk -min 0.0                    [get_ports {CODE[*]}]

# CAL_DONE and CAL_RANGE go to the host's registers, which keep 20 %
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {CAL_DONE CAL_RANGE}]
set_output_delay -clock clk -min 0.0                    [get_ports {CAL_DONE CAL_RANGE}]
