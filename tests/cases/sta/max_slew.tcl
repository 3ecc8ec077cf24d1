# Slew check of a two-flop path with a given input transition on d.
# Environment: UTSIG_LIBERTY (the library), UTSIG_NETLIST (two_flops.v) and
# UTSIG_INPUT_TRANSITION (ns).
read_liberty $::env(UTSIG_LIBERTY)
read_verilog $::env(UTSIG_NETLIST)
link_design two_flops

create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d reset_b}]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition $::env(UTSIG_INPUT_TRANSITION) [get_ports d]

report_check_types -max_slew -violators
puts "utsig max_slew_violations [sta::max_slew_violation_count]"
