# ARDEF block extraction for LVS in Magic (batch): merged block GDS -> hierarchical SPICE.
# Env: ARDEF_GDS (merged GDS), ARDEF_TOP_CELL, ARDEF_OUT (run folder). Writes <top>_lvs.spice.

# value of an environment variable, or a clear error naming it
proc env_or_die {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "error: magic_extract: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# read the GDS and open the top cell (error if the cell is not in it)
proc open_top {gds top} {
  if { ![file readable $gds] } { puts stderr "error: magic_extract: no GDS $gds"; exit 2 }
  gds readonly true
  gds read $gds
  if { [lsearch -exact [cellname list allcells] $top] < 0 } {
    puts stderr "error: magic_extract: cell $top not in $gds"; exit 2
  }
  load $top
  select top cell
}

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
