# The platform's power grid on a tiny floorplan (OpenROAD), for checks/pdn_zones.py derive:
# reads the platform's tech LEF, makes an empty design, a floorplan of rows of the platform's
# site, sources the platform's pdn.tcl, runs pdngen and prints every special-wire shape:
#   ardef_pdn dbu N                      database units per um
#   ardef_pdn row SITE HEIGHT            the first row's site and height (dbu)
#   ardef_pdn wire NET LAYER TYPE x0 y0 x1 y1      a wire (TYPE: FOLLOWPIN, STRIPE, DRCFILL, ...)
#   ardef_pdn via NET VIA LAYER x0 y0 x1 y1        one box of a placed via, absolute (dbu)
#   ARDEF-PDN-OK                         at the end
# Environment: ARDEF_TECH_LEF, ARDEF_PDN_TCL, ARDEF_SITE, ARDEF_CORE ("W H" in um), run in the run folder.

# an empty top module to floorplan
proc pdn_empty_design {} {
  set f [open pdnzone.v w]
  puts $f "module ardef_pdnzone ();\nendmodule"
  close $f
  read_verilog pdnzone.v
  link_design ardef_pdnzone
}

# print the boxes of one placed via (its boxes are relative to the via origin)
proc pdn_print_via {net b} {
  set v [$b getBlockVia]
  if {$v eq "NULL"} { set v [$b getTechVia] }
  lassign [$b getViaXY] ox oy
  foreach vb [$v getBoxes] {
    set l [$vb getTechLayer]
    if {[$l getType] ne "ROUTING"} { continue }
    puts "ardef_pdn via $net [$v getName] [$l getName] [expr {$ox + [$vb xMin]}] [expr {$oy + [$vb yMin]}]\
      [expr {$ox + [$vb xMax]}] [expr {$oy + [$vb yMax]}]"
  }
}

# print every special-wire shape of every net
proc pdn_print_grid {} {
  set block [ord::get_db_block]
  puts "ardef_pdn dbu [$block getDbUnitsPerMicron]"
  set row [lindex [$block getRows] 0]
  puts "ardef_pdn row [[$row getSite] getName] [[$row getSite] getHeight]"
  foreach net [$block getNets] {
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        if {[$b isVia]} {
          pdn_print_via [$net getName] $b
        } else {
          puts "ardef_pdn wire [$net getName] [[$b getTechLayer] getName] [$b getWireShapeType]\
            [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
        }
      }
    }
  }
}

# the whole run: floorplan, the platform's grid, the print-out
proc pdn_run {} {
  read_lef $::env(ARDEF_TECH_LEF)
  pdn_empty_design
  lassign $::env(ARDEF_CORE) w h
  initialize_floorplan -site $::env(ARDEF_SITE) -die_area [list 0 0 $w $h] -core_area [list 0 0 $w $h]
  source $::env(ARDEF_PDN_TCL)
  pdngen
  pdn_print_grid
}

if {[catch pdn_run err]} {
  puts "ARDEF-PDN-ERROR: $err"
  exit 1
}
puts "ARDEF-PDN-OK"
exit 0
