# one Liberty file read by OpenSTA, nothing linked or timed:
#   LIBERTY=FILE sta -no_init -no_splash -exit tests/sta/read_liberty.tcl
# one line a library read, then the end line:
#   liberty NAME cells N
#   read end: N libraries
read_liberty $env(LIBERTY)
set libs [get_libs *]
foreach lib $libs {
  set name [get_name $lib]
  puts "liberty $name cells [llength [get_lib_cells $name/*]]"
}
puts "read end: [llength $libs] libraries"
