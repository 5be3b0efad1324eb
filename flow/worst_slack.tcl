# worst slack of each kind of check over the joined pair, and its worst path inside each module and across

proc part_of {pin} {
  set name [get_full_name $pin]
  if {[string first / $name] < 0} {
    return ""
  }
  return [lindex [split $name /] 0]
}

# {role {part {slack delay start end}}}, the part being the module that holds both ends or "crossing"; a path
# from a pin counts to the module that takes it. Names are kept rather than path ends, which the next search frees
proc worst_slacks {} {
  set worst [dict create]
  foreach delay {max min} {
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 20] {
      set role [string map {" " _} [$path_end check_role]]
      set slack [$path_end slack]
      set path [$path_end path]
      set start [part_of [[$path start_path] pin]]
      set end [part_of [$path pin]]
      set part [expr {$start eq "" || $start eq $end ? $end : "crossing"}]
      if {$part eq ""} {
        set part pins
      }
      if {![dict exists $worst $role $part] || $slack < [lindex [dict get $worst $role $part] 0]} {
        dict set worst $role $part [list $slack $delay [get_full_name [[$path start_path] pin]] \
                                      [get_full_name [$path pin]]]
      }
    }
  }
  return $worst
}

# one line a kind of check, "<role>_slack_ns = <worst>", then one a part, "path <part> <role> <slack> <start> <end>"
proc print_slacks {worst} {
  foreach role [lsort [dict keys $worst]] {
    set slack [tcl::mathfunc::min {*}[lmap entry [dict values [dict get $worst $role]] {lindex $entry 0}]]
    puts [format "%s_slack_ns = %.4f" $role [expr {$slack * 1e9}]]
  }
  foreach role [lsort [dict keys $worst]] {
    dict for {part entry} [dict get $worst $role] {
      lassign $entry slack delay start end
      puts [format "path %s %s %.4f %s %s" $part $role [expr {$slack * 1e9}] $start $end]
    }
  }
}

proc pin_or_port {name} {
  if {[string first / $name] < 0} {
    return [get_ports $name]
  }
  return [get_pins $name]
}

# the full report of each path that print_slacks names
proc report_worst {worst} {
  foreach role [lsort [dict keys $worst]] {
    dict for {part entry} [dict get $worst $role] {
      lassign $entry slack delay start end
      puts "$role, $part"
      report_checks -path_delay $delay -through [pin_or_port $start] -to [pin_or_port $end] \
        -format full_clock_expanded -fields {slew cap fanout} -digits 3
    }
  }
}
