# register-to-register paths of tests/cases/shift8_en.v as tests/yosys/map_shift8_en.tcl mapped it onto one Liberty
# file, timed with that file:
#   LIBERTY=FILE NETLIST=MAPPED.v sta -no_init -no_splash -exit tests/sta/shift8_en.tcl
# after link_design a line "shift8_en linked: N instances", a line "shift8_en reg2reg: report_checks ..." before the
# report, every register-to-register endpoint's worst max path with times in ns to 6 decimals, and last:
#   shift8_en end
set cases [file join [file dirname [file normalize [info script]]] .. cases sta]
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design shift8_en
puts "shift8_en linked: [llength [get_cells *]] instances"
read_sdc [file join $cases shift8_en.sdc]

puts "shift8_en reg2reg: report_checks -from \[all_registers -clock_pins\] -to \[all_registers -data_pins\]\
-path_delay max"
report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max \
  -group_path_count 100 -endpoint_path_count 1 -fields {slew cap} -digits 6
puts "shift8_en end"
