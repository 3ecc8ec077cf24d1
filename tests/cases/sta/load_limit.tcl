# Slew and capacitance checks of one dfrtp_2 driving a given load from q, with every input
# at a given transition.
# Environment: UTSIG_LIBERTY (the library), UTSIG_NETLIST (one_flop.v),
# UTSIG_INPUT_TRANSITION (ns) and UTSIG_LOAD (pF).
read_liberty $::env(UTSIG_LIBERTY)
read_verilog $::env(UTSIG_NETLIST)
link_design one_flop

create_clock -name clk -period 10 [get_ports clk]
set_input_transition $::env(UTSIG_INPUT_TRANSITION) [get_ports {clk reset_b d}]
set_load $::env(UTSIG_LOAD) [get_ports q]

report_check_types -max_slew -max_capacitance -violators
puts "utsig max_slew_violations [sta::max_slew_violation_count]"
puts "utsig max_capacitance_violations [sta::max_capacitance_violation_count]"
