# the clock-gating check at u_cg/GATE (dlclkp_2) of tests/cases/sta/clock_gate.v with one Liberty file:
#   LIBERTY=FILE sta -no_init -no_splash -exit tests/sta/clock_gate.tcl
# GATE is the cell's clock_gate_enable_pin, so sta times its setup_rising and hold_rising arcs (related_pin CLK)
# as a "clock gating-check end-point"; the check_role stays setup and hold, and report_check_types
# -clock_gating_setup -clock_gating_hold lists only the checks sta infers on plain gates (none here).
# a line "clock_gate setup|hold: ..." before each report, slews and times in ns to 6 decimals, and last:
#   clock_gate end: 2 checks
set cases [file join [file dirname [file normalize [info script]]] .. cases sta]
read_liberty $env(LIBERTY)
read_verilog [file join $cases clock_gate.v]
link_design clock_gate
read_sdc [file join $cases clock_gate.sdc]

foreach {analysis min_max} {setup max hold min} {
  puts "clock_gate $analysis: report_checks -to u_cg/GATE -path_delay $min_max"
  report_checks -to u_cg/GATE -path_delay $min_max -format full_clock_expanded -fields {slew cap} -digits 6
}
puts "clock_gate end: 2 checks"
