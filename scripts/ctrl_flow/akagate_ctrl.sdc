# The control logic has no clock. Every path runs from an input port to an output
# port under a max-delay bound, so the virtual clock only anchors the port delays.
create_clock -name phase -period 100
set_input_delay 0 -clock phase [get_ports {en rst rdy}]
set_output_delay 0 -clock phase [all_outputs]

# bench edges
set_input_transition 2 [all_inputs]

# switch-gate load of each line with its wire estimate, the largest of three
# source and drain levels (doc/notes/ctrl_flow.md)
set ::line_load {gr 0.061 pr 0.206 prb 0.343 ps 0.206 psb 0.353 bal 0.023 pd 0.096 hold 0.012}
dict for {port load} $::line_load {
  set_load $load [get_ports $port]
}

# The release is allocated 10 ns of the wake-up budget at slow. The same bound
# holds the reset-rising order and the requests.
set_max_delay 10 -from [get_ports {en rst rdy}] -to [get_ports {gr pr prb ps psb bal}]
set_max_delay 10 -from [get_ports {en rst}] -to [get_ports {pd hold}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Disable the arc from net $from into the cell that leads to net $to, directly or
# through one more cell. Each such arc closes one of the interlock loops.
proc disable_loop_arc { from to } {
  set found {}
  foreach pin [get_pins -quiet -of_objects [get_nets $from] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    set out [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
    set reached [expr {[get_full_name $out] == $to}]
    foreach sink [get_pins -quiet -of_objects $out -filter "direction == input"] {
      set next [get_cells -of_objects $sink]
      set next_out [get_nets -of_objects [get_pins -of_objects $next -filter "direction == output"]]
      if { [get_full_name $next_out] == $to } {
        set reached 1
      }
    }
    if { $reached } {
      lappend found $pin
    }
  }
  if { [llength $found] != 1 } {
    error "loop arc from $from toward $to: [llength $found] input pins"
  }
  set_disable_timing $found
  lappend ::loop_arcs $found
}
