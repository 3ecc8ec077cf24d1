# Read one Liberty file with OpenSTA and print how many cells it holds.
# The file is named by the environment variable UTSIG_LIBERTY; the caller fails on any
# Warning or Error line in the output.
read_liberty $::env(UTSIG_LIBERTY)
puts "utsig lib_cells [llength [get_lib_cells */*]]"
