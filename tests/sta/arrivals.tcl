# every endpoint of tests/cases/sta/arrivals.v timed with one Liberty file:
#   LIBERTY=FILE sta -no_init -no_splash -exit tests/sta/arrivals.tcl
# one line an endpoint and analysis (setup: max paths, hold: min paths), times in ns:
#   endpoint PIN setup|hold CHECK rise|fall arrival A ns required R ns slack S ns
# and last: arrivals end: N lines
set cases [file join [file dirname [file normalize [info script]]] .. cases sta]
read_liberty $env(LIBERTY)
read_verilog [file join $cases arrivals.v]
link_design arrivals
read_sdc [file join $cases arrivals.sdc]

proc ns {seconds} {
  return [format "%.6f" [expr {$seconds * 1e9}]]
}

set lines {}
foreach {analysis min_max} {setup max hold min} {
  set found {}
  foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1] {
    set pin [get_full_name [$path_end pin]]
    set check [string map {" " _} [$path_end check_role]]
    set edge [expr {[$path_end end_transition] eq "^" ? "rise" : "fall"}]
    lappend found "endpoint $pin $analysis $check $edge arrival [ns [$path_end data_arrival_time]] ns\
required [ns [$path_end data_required_time]] ns slack [ns [$path_end slack]] ns"
  }
  set lines [concat $lines [lsort $found]]
}
foreach line $lines {
  puts $line
}
puts "arrivals end: [llength $lines] lines"
