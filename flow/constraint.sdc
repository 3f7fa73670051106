# Soard decoder constraints

current_design soard_decoder

set period 20.0

# Clock
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive and load
set inputs [get_ports {code[*] seq rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# Delays count from the registers' mean clock arrival once the tree is built, so source the helper after clocks and loads.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# Inputs
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# Outputs
# The cell latches take D on the falling edge, so D must settle within half a period of the rising edge.
set_output_delay {*}$outside -max [expr {$period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
