# one corner's liberty at a time, so each slack belongs to exactly one corner
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design vco_ctrl
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

check_setup -verbose
report_checks -path_delay $::env(CHECK) -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -$::env(CHECK) -digits 4
