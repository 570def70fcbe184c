# worst slack at each corner with the flow's extracted parasitics, and the refo delay as placed
set out [open $::env(REPORTS_DIR)/txclk_slack.rpt w]

# slack by path group
foreach {check delay scene} {setup max slow setup max fast hold min slow hold min fast} {
  puts $out "== $check $scene"
  sta::redirect_string_begin
  report_checks -path_delay $delay -scenes $scene -format slack_only -digits 3
  puts $out [sta::redirect_string_end]
}

# refo delay
# Refo's earliest arrival at the reference marker's clock pins, less its latest at the pins of
# refo's own net (past the port's driver model); the earliest over the corners is the fast one's.
set marker [get_pins -of_objects [get_cells {u_refmon.ref_bin* u_refmon.ref_gray*}] \
  -filter "direction == input && is_clock"]
set start [get_pins -of_objects [get_nets refo] -filter "direction == input"]
if { [llength $marker] == 0 || [llength $start] == 0 } {
  error "txclk: no reference marker clock pins ([llength $marker]) or refo loads ([llength $start])"
}
set start_at [lindex [lsort -real [lmap p $start { get_property $p arrival_min_rise }]] end]
set earliest [lindex [lsort -real [lmap p $marker { get_property $p arrival_min_rise }]] 0]
puts $out "== ref_delay fast"
puts $out "ref_delay [format %.4f [expr { $earliest - $start_at }]]"
close $out
