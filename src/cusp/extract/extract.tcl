# by hand, in an empty folder (CELL.ext and CELL.spice land there; the kit is only read):
#   CUSP_CELL=sky130_fd_sc_hd__dfxtp_4 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# CUSP_MAG: the layout file to read; without it the cell is found on the magicrc's search path

if {![info exists ::env(CUSP_CELL)]} {
    puts "CUSP-EXTRACT-ERROR the environment variable CUSP_CELL (the full cell name) is not set"
    quit -noprompt
}
set cell $::env(CUSP_CELL)

# the .ext file goes to this folder, not beside the layout
extract do local
if {[info exists ::env(CUSP_MAG)]} {
    if {![file exists $::env(CUSP_MAG)]} {
        puts "CUSP-EXTRACT-ERROR layout $::env(CUSP_MAG) is not there"
        quit -noprompt
    }
    load [file rootname $::env(CUSP_MAG)]
} else {
    load $cell
}
select top cell

# style ngspice(): lengths in microns, for the combined models' .option scale=1.0u
extract style ngspice()
extract no resistance
extract no length
extract all

# C-only: every ground and coupling capacitance (cthresh 0), no resistance
ext2spice format ngspice
ext2spice hierarchy on
ext2spice scale off
ext2spice merge none
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o $cell.spice
puts "CUSP-EXTRACT-DONE $cell"
quit -noprompt
