# DETAILED ROUTING REPORT
# detailed_route -output_drc writes an empty report after a clean run, so the flow deletes the old
# report before routing, and a missing report means the router never finished.
proc check_drc_report {path} {
  if {![file exists $path]} {
    error "detailed_route wrote no report $path, so routing did not finish"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  set count [regexp -all -line {^\s*violation type:} $text]
  if {$count > 0} {
    error "detailed_route left $count [expr {$count == 1 ? "violation" : "violations"}], see $path"
  }
  if {[string trim $text] ne ""} {
    error "$path is not empty but names no violation type, so it cannot be read as clean"
  }
}
