# ARDEF: procs that take the double-height rows out for pdngen and put them back.
# pdngen picks each followpin's net from the row orientation; a 5.44 um row spans two
# rails and makes it draw VPWR on every second VGND rail. Sourced by the PRE/POST_PDN hooks.

# names of the double-height sites (ADDITIONAL_SITES of the flow)
proc ardef_dbl_sites {} {
  if { ![info exists ::env(ADDITIONAL_SITES)] || $::env(ADDITIONAL_SITES) eq "" } {
    error "ardef pdn rows: ADDITIONAL_SITES is not set (no double-height site named)"
  }
  return $::env(ADDITIONAL_SITES)
}

# remove every row of a double-height site; remember them in ::ardef_dbl_rows
proc ardef_dbl_rows_remove {} {
  set block [ord::get_db_block]
  set sites [ardef_dbl_sites]
  set ::ardef_dbl_rows {}
  foreach row [$block getRows] {
    set site [[$row getSite] getName]
    if { [lsearch -exact $sites $site] < 0 } { continue }
    set o [$row getOrigin]
    lappend ::ardef_dbl_rows [list [$row getName] [$row getSite] [lindex $o 0] [lindex $o 1] \
      [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
  if { [llength $::ardef_dbl_rows] == 0 } {
    error "ardef pdn rows: no row of site(s) $sites found before pdngen"
  }
  puts "ardef pdn rows: removed [llength $::ardef_dbl_rows] double-height rows for pdngen"
}

# re-create the removed rows, all R0 (the site is SYMMETRY Y only; rails are the same either way)
proc ardef_dbl_rows_restore {} {
  if { ![info exists ::ardef_dbl_rows] || [llength $::ardef_dbl_rows] == 0 } {
    error "ardef pdn rows: nothing to restore (the PRE_PDN hook did not run)"
  }
  set block [ord::get_db_block]
  foreach r $::ardef_dbl_rows {
    lassign $r name site x y orient dir count spacing
    odb::dbRow_create $block $name $site $x $y R0 $dir $count $spacing
  }
  puts "ardef pdn rows: re-created [llength $::ardef_dbl_rows] double-height rows (R0)"
}
