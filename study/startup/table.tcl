set out [lindex $argv 0]
set fig [dict create]
foreach bench {dc startup loop tc} {
  foreach run [glob -nocomplain -directory $out/spec/$bench -type d *] {
    set c [file tail $run]
    set log [expr {[file exists $run/command.log] ? "$run/command.log" : "$run/run.log"}]
    if {![file exists $log]} continue
    set h [open $log]; set case ""
    foreach line [split [read $h] \n] {
      if {[regexp {mirlaw case (\w+)} $line -> case]} continue
      if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v] && [string is double -strict $v]} { dict set fig $c $k$case $v }
      if {[regexp {mirlaw: (.*)} $line -> msg]} { dict set fig $c err$bench 1 }
    }; close $h
  }
}
set keys {vref idd_ua idle_na t_settle_usramp t_settle_uszero zero_err_pctramp zero_err_pctzero vref_peak_vramp vref_peak_vzero tc_ppm pm_deg}
puts [format "%-30s %s" corner [join [lmap k {vref idd idle tset_r tset_z err_r err_z peak_r peak_z tc pm} {format %8s $k}] ""]]
foreach c [lsort [dict keys $fig]] {
  set row [format "%-30s" $c]
  foreach k $keys { append row [format %8s [expr {[dict exists $fig $c $k] ? [format %.4g [dict get $fig $c $k]] : "-"}]] }
  if {[dict exists $fig $c errstartup]} { append row " E" }
  puts $row
}
