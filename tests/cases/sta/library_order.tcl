# buffered_flop under a list of libraries read first to last, with POCV on: the delay
# calculation of each stage, the checks on D and the RESET_B->Q clear arc.
# Environment: UTSIG_LIBERTIES (paths, read first to last), UTSIG_NETLIST (buffered_dfrtp_2.v
# or mixed_cells.v) and UTSIG_PRESET_CLEAR_ARCS (0 or 1).
foreach library $::env(UTSIG_LIBERTIES) {
    read_liberty $library
}
read_verilog $::env(UTSIG_NETLIST)
link_design buffered_flop

# Set both before any timing: OpenSTA 3.1.0 crashes when the POCV mode changes after a report.
puts "utsig preset_clear_arcs default $sta_preset_clear_arcs_enabled"
set sta_preset_clear_arcs_enabled $::env(UTSIG_PRESET_CLEAR_ARCS)
set sta_pocv_mode normal

create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [get_ports {d reset_b}]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition 0.1 [get_ports {clk d reset_b}]
set_load 0.01 [get_ports q]

# Stages
puts "utsig dcalc clock_buffer"
report_dcalc -max -from clock_buffer/A -to clock_buffer/X -digits 6
if {[get_cells -quiet data_buffer] != ""} {
    puts "utsig dcalc data_buffer"
    report_dcalc -max -from data_buffer/A -to data_buffer/X -digits 6
}
puts "utsig dcalc flop"
report_dcalc -max -from flop/CLK -to flop/Q -digits 6
puts "utsig path q"
report_checks -path_delay max -from flop/CLK -to q -format full_clock_expanded -fields {variation} -digits 6

# Checks on D
puts "utsig dcalc setup"
report_dcalc -max -from flop/CLK -to flop/D -digits 6
puts "utsig dcalc hold"
report_dcalc -min -from flop/CLK -to flop/D -digits 6
foreach side {max min} {
    puts "utsig path d $side"
    report_checks -path_delay $side -to flop/D -format full_clock_expanded -digits 6
}

# Clear arc
puts "utsig dcalc clear"
report_dcalc -max -from flop/RESET_B -to flop/Q -digits 6
puts "utsig path reset_b"
report_checks -path_delay max -from reset_b -to q -unconstrained -digits 6
puts "utsig end"
