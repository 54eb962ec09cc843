# worst setup and hold slack of the routed clkgen, one corner: LIB, NETLIST, SPEF, SDC from env
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design clkgen
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
