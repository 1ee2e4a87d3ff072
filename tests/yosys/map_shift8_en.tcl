# tests/cases/shift8_en.v mapped onto one written Liberty file, flops by dfflibmap from it, any logic left by abc
# from the kit's tt file:
#   TMPDIR=/tmp WRITTEN=FILE KIT_TT=FILE DESIGN=tests/cases/shift8_en.v OUT=FILE.v \
#     yosys -c tests/yosys/map_shift8_en.tcl
# or the same four as tcl arguments, in that order (yosys -c takes further arguments as design files):
#   TMPDIR=/tmp yosys -p "tcl tests/yosys/map_shift8_en.tcl WRITTEN KIT_TT DESIGN OUT"
# abc hangs where TERM is unset or dumb and TMPDIR is long: hence TMPDIR=/tmp
# lines "map_shift8_en: read_liberty begin|end" around the read of the written library, "map_shift8_en: stat
# begin|end" around the last stat, and last:
#   map_shift8_en end
yosys -import

if {$argc == 4} {
  lassign $argv written kit_tt design out
} else {
  foreach name {WRITTEN KIT_TT DESIGN OUT} {
    if {![info exists ::env($name)]} {
      error "map_shift8_en: $name is not set and no four tcl arguments were given"
    }
  }
  set written $::env(WRITTEN)
  set kit_tt $::env(KIT_TT)
  set design $::env(DESIGN)
  set out $::env(OUT)
}

log "map_shift8_en: read_liberty begin"
read_liberty -lib $written
log "map_shift8_en: read_liberty end"
read_verilog $design
synth -top shift8_en
dfflibmap -liberty $written
abc -liberty $kit_tt
opt_clean
log "map_shift8_en: stat begin"
stat
log "map_shift8_en: stat end"
write_verilog -noattr $out
log "map_shift8_en end"
