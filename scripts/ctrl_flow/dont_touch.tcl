# The flow places exactly the project's netlist, which the analog benches simulate
# as transistors, so no repair step may size, swap, clone or buffer a cell.

# global_connect skips cells marked do not touch, so the supply pins come first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [get_full_name $net] ni {VDD VSS} } {
    set_dont_touch $net
  }
}
