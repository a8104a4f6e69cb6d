# Extract a cell for LVS and for simulation with parasitics (R and C), in Magic batch.
# Inputs from the environment: ARDEF_CELL (cell name), ARDEF_IN (.mag folder or .gds file),
# ARDEF_OUT (run folder). Writes <cell>_lvs.spice and <cell>_rc.spice there.
proc ardef_extract {} {
  set cell $::env(ARDEF_CELL)
  set src  [file normalize $::env(ARDEF_IN)]
  set out  [file normalize $::env(ARDEF_OUT)]
  file mkdir $out
  cd $out
  foreach f [glob -nocomplain $out/*.ext $out/*.spice $out/*.sim $out/*.nodes] { file delete $f }
  if {[file extension $src] eq ".gds"} {
      gds readonly false
      gds read $src
  } else {
      addpath $src
}
if {[file extension $src] eq ".gds"} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "unknown cell '$cell' in $src" }
} elseif {![file exists $src/$cell.mag]} {
    error "unknown cell '$cell' in $src"
}
load $cell
select top cell
# LVS netlist: devices and connectivity only
extract path $out
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice
# netlist with parasitics: C and coupling C, then R from extresist
extract style ngspice()
extract do capacitance
extract do coupling
extract do resistance
extract do adjust
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${cell}_rc.spice
foreach f [list ${cell}_lvs.spice ${cell}_rc.spice] {
  if {![file exists $f]} { error "extraction wrote no $f" }
}
}
if {[catch ardef_extract err]} {
  puts "ARDEF-EXTRACT-ERROR: $err"
} else {
  puts "ARDEF-EXTRACT-OK"
}
quit -noprompt
