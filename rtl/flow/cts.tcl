# no clock tree: the clock cells are the RTL's own
set_cts_config -skip_nets clk
