# The clock buffer and the flop's CLK->Q in one path to q, with POCV set to a given mode, and
# the delay calculation of both stages.
# Environment: UTSIG_LIBERTY (the library), UTSIG_NETLIST (buffered_flop.v) and
# UTSIG_POCV_MODE (scalar or normal).
read_liberty $::env(UTSIG_LIBERTY)
read_verilog $::env(UTSIG_NETLIST)
link_design buffered_flop

# Set the mode before any timing: OpenSTA 3.1.0 crashes when it changes after a report.
set sta_pocv_mode $::env(UTSIG_POCV_MODE)
puts "utsig pocv_mode [sta::pocv_mode]"
puts "utsig pocv_quantile [sta::pocv_quantile]"

# reset_b and d have no input delay, so the only timed path is the flop's CLK->Q to q.
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition 0.1 [get_ports {clk d reset_b}]
set_load 0.01 [get_ports q]

foreach side {max min} {
    puts "utsig path $side"
    report_checks -path_delay $side -to q -format full_clock_expanded -fields {variation} -digits 6
    foreach {instance from to} {clock_buffer A X flop CLK Q} {
        puts "utsig dcalc $side $instance"
        report_dcalc -$side -from $instance/$from -to $instance/$to -digits 6
    }
}
