# one corner's Liberty alone, the routed netlist, its extracted parasitics and the 5% derate
# env: LIBERTY NETLIST SPEF SDC
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design trim_reg
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_units
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
