# ARDEF block Magic scripts: shared procs (sourced by magic_drc.tcl and magic_extract.tcl).
# ::ardef_tool names the calling script in error messages.

# value of an environment variable, or a clear error naming it
proc env_or_die {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "error: $::ardef_tool: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# read the GDS and open the top cell (error if the cell is not in it)
proc open_top {gds top} {
  if { ![file readable $gds] } { puts stderr "error: $::ardef_tool: no GDS $gds"; exit 2 }
  gds readonly true
  gds read $gds
  if { [lsearch -exact [cellname list allcells] $top] < 0 } {
    puts stderr "error: $::ardef_tool: cell $top not in $gds"; exit 2
  }
  load $top
  select top cell
}
