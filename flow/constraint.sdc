set clock_period 1000
set io_delay 200

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en_seq is asynchronous to clk in use. It is still given a delay against clk so that
# its release is timed as recovery and removal at every flop it clears. dout changes
# within the comparator's 200 ns decision after a rising edge and is sampled on the
# falling one.
set decision_delay 300
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max $io_delay [get_ports {en_seq code[*] addr[*] tol[*]}]
set_input_delay -clock clk -min 0 [get_ports {en_seq code[*] addr[*] tol[*]}]
set_input_delay -clock clk -max $decision_delay [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
