# Magic-written views of one kit cell, for the LEF checker's kit cases: the kit .mag is loaded,
# its link to the kit GDS dropped (so Magic writes its own GDS, as for our cells), then
# <cell>.gds and <cell>.lef (lef write -pinonly) are written into the run folder.
# Environment: ARDEF_CELL (kit cell), ARDEF_OUT (run folder). Exit 2 on bad input.

# print an input error naming the offender and leave with exit code 2
proc ardef_fail {msg} {
    puts stderr "error: $msg"
    exit 2
}

# load the kit cell from the kit's .mag folder, or fail naming it
proc load_kit_cell {cell} {
    set dir $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/mag
    if {![file exists $dir/$cell.mag]} { ardef_fail "unknown kit cell '$cell' (no $dir/$cell.mag)" }
    addpath $dir
    load $cell
}

# drop the properties that make Magic copy the kit GDS instead of writing its own
proc unlink_kit_gds {} {
    foreach p {GDS_FILE GDS_START GDS_END} { property $p "" }
}

# write GDS and pin-only LEF into the run folder
proc write_views {cell out} {
    file mkdir $out
    cd $out
    gds write $cell.gds
    lef write $cell.lef -pinonly
}

if {[catch {
    set cell $::env(ARDEF_CELL)
    load_kit_cell $cell
    unlink_kit_gds
    write_views $cell $::env(ARDEF_OUT)
} err]} { ardef_fail "kit_views: $err" }
quit -noprompt
