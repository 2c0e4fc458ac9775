# phase order of each direction, timed from rdy
array set chain {
  release      {gr prb pr ps psb bal}
  reset_rising {ps psb prb pr gr}
}
set direction $::env(TIMING_DIRECTION)
if { ![info exists chain($direction)] } {
  error "unknown direction $direction"
}

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design akagate_ctrl
read_spef $::env(TIMING_SPEF)

set ::loop_arcs {}
read_sdc $::env(TIMING_SDC)/akagate_ctrl.sdc
read_sdc $::env(TIMING_SDC)/$direction.sdc
if { [llength $::loop_arcs] != 2 } {
  error "$direction.sdc disables [llength $::loop_arcs] loop arcs, not 2"
}

# This OpenSTA finds the loops before it applies set_disable_timing, and cuts each
# at an arc of its own choice (the reset-rising arcs). Each disabled input is
# therefore also detached from its net, and its capacitance moved to the port load.
foreach pin $::loop_arcs {
  set net [get_nets -of_objects $pin]
  set port [get_full_name $net]
  if { ![dict exists $::line_load $port] } {
    error "loop arc [get_full_name $pin] is not on a port net"
  }
  set cell [get_cells -of_objects $pin]
  set library_cell [get_property [get_property $cell liberty_cell] full_name]
  set library_pin [get_lib_pins $library_cell/[get_property $pin lib_pin_name]]
  set load [expr {[dict get $::line_load $port] + [get_property $library_pin capacitance]}]
  dict set ::line_load $port $load
  set_load $load [get_ports $port]
  puts "detached [get_full_name $pin] ($library_cell) from $port, port load now $load pF"
  disconnect_pin $net $pin
}

sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
puts $disabled
if { [regexp -line {loop$} $disabled] } {
  error "OpenSTA still cuts a loop of its own"
}

# the phase order must be a timed path
set through {}
foreach phase [lrange $chain($direction) 0 end-1] {
  set driver [get_pins -of_objects [get_nets $phase] -filter "direction == output"]
  lappend through -through $driver
}
sta::redirect_string_begin
report_checks -from [get_ports rdy] {*}$through -to [get_ports [lindex $chain($direction) end]] \
  -fields {slew cap} -digits 3
set order_path [sta::redirect_string_end]
puts "phase order rdy -> [join $chain($direction) { -> }]"
puts $order_path
if { [string match "*No paths found*" $order_path] || ![string match "*slack*" $order_path] } {
  error "no timed path along the $direction order"
}

foreach port [get_ports {pd hold gr pr prb ps psb bal}] {
  foreach property {slack_max slack_min} {
    set slack [get_property $port $property]
    if { ![string is double -strict $slack] || $slack > 1e6 } {
      error "[get_full_name $port] has no $property ($slack)"
    }
  }
}

report_checks -path_delay max -group_path_count 20 -format end -digits 3
report_checks -path_delay min -group_path_count 20 -format end -digits 3
report_checks -path_delay max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "worst setup slack $setup ns, worst hold slack $hold ns"
set result [open $::env(TIMING_RESULT) w]
puts $result "$setup $hold"
close $result
