# rakmono logic: 20 MHz register clock
current_design rakmono_logic

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {code[*] range rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# Port budgets count from the mean clock arrival at our registers, as the host's registers sit
# on the same balanced tree. Before the tree is built this is the ideal clock edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs

# The lines drive analog switches, with no register behind them, so they get no hold check. The
# DAC has 25 ns to settle after the edge, and the lines must be there within its first 5 ns.
set_output_delay {*}$outside -max 45 $outputs
