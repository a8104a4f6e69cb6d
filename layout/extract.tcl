# Extract a cell for LVS and for simulation with parasitics (R and C), in Magic batch.
# Inputs from the environment: ARDEF_CELL (cell name), ARDEF_IN (.mag folder or .gds file),
# ARDEF_OUT (run folder). Writes <cell>_lvs.spice and <cell>_rc.spice there.
# Magic writes the parasitic R and C elements in an order, and with their two terminals in an
# order, that change from run to run (same elements, other names), and a value's last printed
# digit can differ too (0.18066f or 0.18067f, one run in three): round each value to 4 significant
# digits, order the terminals, sort the elements and renumber, so the same layout always gives the
# same netlist and simulation
proc canonical_order {file} {
  set f [open $file]; set lines [split [read $f] "\n"]; close $f
  foreach kind {R C} {
    set idx {}; set body {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
      set l [lindex $lines $i]
      if {[regexp "^${kind}\\d+ (\\S+) (\\S+) (\\S+)(.*)$" $l -> a b v rest]} {
        # a two-terminal R or C: its terminals in a fixed order too
        lappend idx $i; lappend body "[join [lsort [list $a $b]]] [round_value $v]$rest"
      }
    }
    set k 0
    foreach i $idx rest [lsort $body] {
      lset lines $i "${kind}$k $rest"
      incr k
    }
  }
  set f [open $file w]; puts -nonewline $f [join $lines "\n"]; close $f
}

# an R or C value as Magic writes it (a number, a unit letter or none) to 4 significant digits
proc round_value {v} {
  if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> n unit]} { error "unknown element value '$v'" }
  return "[format %.4g $n]$unit"
}

# load the cell from a .mag folder or a GDS file; stop on a cell the source does not hold
proc load_cell {cell src} {
  if {[file extension $src] eq ".gds"} {
    gds readonly false
    gds read $src
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "unknown cell '$cell' in $src" }
  } else {
    if {![file exists $src/$cell.mag]} { error "unknown cell '$cell' in $src" }
    addpath $src
  }
  load $cell
  select top cell
}

# devices and connectivity only: the LVS netlist
proc extract_lvs {cell out} {
  extract path $out
  extract do local
  extract no capacitance
  extract no coupling
  extract no resistance
  extract all
  ext2spice lvs
  ext2spice -o ${cell}_lvs.spice
}

# C and coupling C, then R from extresist: the netlist for simulation
proc extract_rc {cell} {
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
  canonical_order ${cell}_rc.spice
}

# the whole extraction of one cell into the run folder
proc ardef_extract {} {
  set cell $::env(ARDEF_CELL)
  set src  [file normalize $::env(ARDEF_IN)]
  set out  [file normalize $::env(ARDEF_OUT)]
  file mkdir $out
  cd $out
  foreach f [glob -nocomplain $out/*.ext $out/*.spice $out/*.sim $out/*.nodes] { file delete $f }
  load_cell $cell $src
  extract_lvs $cell $out
  extract_rc $cell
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
