# Build one cell from its Tcl source in Magic batch mode: writes <cell>.mag, .gds, .lef.
# Environment: ARDEF_ROOT (repository), ARDEF_CELL, ARDEF_OUT (run folder),
# ARDEF_VARIANT (good, fault, or a damaged-copy name the cell source knows), PDK.

# LEF statements that are obsolete from LEF 5.6 on (Magic still writes NOWIREEXTENSIONATPIN)
set ::ardef_lef_obsolete {NOWIREEXTENSIONATPIN NAMESCASESENSITIVE}

# rewrite a LEF without its obsolete statements (temp file + rename)
proc ardef_lef_clean {path} {
  set f [open $path r]
  set lines [split [read $f] "\n"]
  close $f
  set keep {}
  foreach line $lines {
    set word ""
    regexp {^\s*(\S+)} $line -> word
    if {[lsearch -exact $::ardef_lef_obsolete $word] < 0} { lappend keep $line }
  }
  set f [open $path.tmp w]
  puts -nonewline $f [join $keep "\n"]
  close $f
  file rename -force $path.tmp $path
}

proc ardef_build {} {
  set root $::env(ARDEF_ROOT)
  set cell $::env(ARDEF_CELL)
  set out  $::env(ARDEF_OUT)
  set variant good
  if {[info exists ::env(ARDEF_VARIANT)] && $::env(ARDEF_VARIANT) ne ""} {
    set variant $::env(ARDEF_VARIANT)
  }
  if {$::env(PDK) ne "sky130A"} { error "nokit: kit '$::env(PDK)' is not known to ARDEF" }
  if {![file exists $root/cells/$cell/$cell.tcl]} { error "unknown cell '$cell'" }
  source $root/tech/$::env(PDK)/rules.tcl
  source $root/layout/ardef.tcl
  source $root/layout/dblcell.tcl
  source $root/cells/$cell/$cell.tcl
  file mkdir $out
  cd $out
  foreach ext {mag gds lef} { file delete -force $cell.$ext }
  load $cell
  units internal
  snap internal
  cell_draw $variant
  select top cell
  save $cell
  gds write $cell.gds
  lef write $cell.lef -pinonly
  ardef_lef_clean $cell.lef
}
if {[catch ardef_build err]} {
  puts "ARDEF-BUILD-ERROR: $err"
  puts $::errorInfo
} else {
  puts "ARDEF-BUILD-OK"
}
quit -noprompt
