# the netlist as synthesis mapped it: no cell resized, removed or buffered (supplies first: a
# dont_touch instance takes no global connection)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if {[get_name $net] ni {VDD VSS}} { set_dont_touch $net }
}
