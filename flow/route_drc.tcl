# violations in the detailed router's report; a missing report or a line of another form is an error,
# since either would otherwise read as a clean route
proc route_violations {path} {
  if {![file exists $path]} { error "flow: no detailed-route report $path" }
  set file [open $path]
  set text [read $file]
  close $file

  set count 0
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[regexp {^\s*$} $line]} { continue }
    if {[regexp {^\s*violation type: \S} $line]} {
      incr count
    } elseif {![regexp {^\s+(srcs:|comment:|bbox = \(.*\) - \(.*\) on Layer \S+)} $line]} {
      error "flow: cannot read line $number of $path: $line"
    }
  }
  return $count
}

proc check_route {path} {
  set violations [route_violations $path]
  puts "flow: $violations routing violations"
  if {$violations} { error "flow: the detailed router left $violations violations" }
}
