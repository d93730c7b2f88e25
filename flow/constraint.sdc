# gridos_counter: reference clock and FOUT, asynchronous to each other
current_design gridos_counter

set reference_period 30520.0
set fout_period 200.0
set port_budget 10.0

# clocks
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fout -period $fout_period [get_ports fout]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set inputs [get_ports {start reset_n}]
set outputs [all_outputs]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# synchroniser crossings: bounded to one FOUT period, no hold check between asynchronous clocks
set_max_delay $fout_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fout]
set_max_delay $fout_period -ignore_clock_latency -from [get_clocks fout] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fout]
set_false_path -hold -from [get_clocks fout] -to [get_clocks ref_clk]
