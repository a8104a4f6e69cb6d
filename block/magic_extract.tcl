# ARDEF block extraction for LVS in Magic (batch): merged block GDS -> hierarchical SPICE.
# Env: ARDEF_GDS (merged GDS), ARDEF_TOP_CELL, ARDEF_OUT (run folder). Writes <top>_lvs.spice.

set ::ardef_tool magic_extract
source [file join [file dirname [info script]] magic_common.tcl]

# devices and connectivity only, every cell, written as one hierarchical netlist
proc extract_lvs {top out} {
  cd $out
  extract do local
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  extract all
  ext2spice lvs
  ext2spice -o ${top}_lvs.tmp
  file rename -force ${top}_lvs.tmp ${top}_lvs.spice
}

set out [file normalize [env_or_die ARDEF_OUT]]
file mkdir $out
set top [env_or_die ARDEF_TOP_CELL]
open_top [file normalize [env_or_die ARDEF_GDS]] $top
extract_lvs $top $out
puts "magic_extract: wrote $out/${top}_lvs.spice"
quit -noprompt
