# Extract a cell for LVS and for simulation with parasitics (R and C), in Magic batch.
# Inputs from the environment: ARDEF_CELL (cell name), ARDEF_IN (.mag folder or .gds file),
# ARDEF_OUT (run folder). Writes <cell>_lvs.spice and <cell>_rc.spice there.
set cell $::env(ARDEF_CELL)
set src  $::env(ARDEF_IN)
set out  $::env(ARDEF_OUT)
file mkdir $out
cd $out
if {[file extension $src] eq ".gds"} {
    gds readonly false
    gds read $src
} else {
    addpath $src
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
quit -noprompt
