set clk_period 1000.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set comparators [get_ports {dhi dlo}]
set selects [get_ports {amp_a in_a hold dp dn}]
set status [get_ports {code[*] valid digit_error}]

# drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparators
# the comparators decide on the rising edge and the sequencer captures on the falling one, so the
# setup bound counts from the rising edge and the hold bound from the falling edge
set_input_delay -clock clk -max 10.0 $comparators
set_input_delay -clock clk -clock_fall -min 1.0 -add_delay $comparators

# reset
# rst_n may change at any time, since it reaches the sequencer only through the two registers that
# synchronise its release, so its paths are false; the input delay stays so that every port is
# constrained
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 -add_delay [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# selects
# a select must be valid 2 ns after clk falls, and the output delay counts back from the next
# falling edge, so it is the period less 2 ns
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 2.0}] $selects
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $selects

# status
# the status outputs are budgeted to the rising edge that follows their update
set_output_delay -clock clk -max 20.0 $status
set_output_delay -clock clk -min 0.0 -add_delay $status
