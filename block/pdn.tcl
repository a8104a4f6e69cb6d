# ARDEF block PDN (PDN_TCL of block/config.mk): the platform's grid, $PLATFORM_DIR/pdn.tcl sourced
# unchanged, except the offset of its stripes on ARDEF_STRIPE_LAYER, which becomes
# ARDEF_STRIPE_OFFSET (um). Layers, widths, pitches, nets and connections stay the platform's.
# Why: in this floorplan the platform's tap cells sit under its met4 stripes, so no double-height
# cell can have a whole via stack inside it there; block/place_stripes.tcl puts ours under them.
set ::ardef_tool block_pdn
source [file join [file dirname [info script]] odb_common.tcl]

# the platform's add_pdn_stripe with the offset of the stripe layer replaced (counted)
proc ardef_add_pdn_stripe {args} {
  set i [lsearch -exact $args -layer]
  if { $i >= 0 && [lindex $args [expr {$i + 1}]] eq $::ardef_stripe_layer } {
    set j [lsearch -exact $args -offset]
    if { $j < 0 } { error "$::ardef_tool: the platform's $::ardef_stripe_layer stripes have no -offset" }
    puts "$::ardef_tool: $::ardef_stripe_layer stripe offset [lindex $args [expr {$j + 1}]] -> $::ardef_stripe_offset"
    lset args [expr {$j + 1}] $::ardef_stripe_offset
    incr ::ardef_stripe_defs
  }
  ardef_platform_add_pdn_stripe {*}$args
}

# source the platform's pdn.tcl through the wrapper; exactly one stripe definition must change
proc ardef_block_pdn {} {
  set ::ardef_stripe_layer [env_or_die ARDEF_STRIPE_LAYER]
  set ::ardef_stripe_offset [env_or_die ARDEF_STRIPE_OFFSET]
  set ::ardef_stripe_defs 0
  rename ::add_pdn_stripe ::ardef_platform_add_pdn_stripe
  rename ::ardef_add_pdn_stripe ::add_pdn_stripe
  set rc [catch { source [file join [env_or_die PLATFORM_DIR] pdn.tcl] } msg opts]
  rename ::add_pdn_stripe {}
  rename ::ardef_platform_add_pdn_stripe ::add_pdn_stripe
  if { $rc } { return -options $opts $msg }
  if { $::ardef_stripe_defs != 1 } {
    error "$::ardef_tool: $::ardef_stripe_defs stripe definitions on $::ardef_stripe_layer in the platform's pdn.tcl (expected 1)"
  }
}

ardef_block_pdn
