# ardef_sc__tgdetbb_1 layout source (Magic Tcl, read by layout/build.tcl).
# Transmission-gate dual-edge D flip-flop with active-low set and reset, double height.
# Bottom row (VGND y=0, VPWR y=2.72): latch L (slave for the fault check) and clock buffers.
# Top row (mirrored, VGND y=5.44): latch H, reset and data inverters, output driver.
# Coordinates are this cell's floorplan in um; rule numbers come from [ardef::r].
namespace eval cell {
  variable W 8.28
  # devices: name type w x row   (row 0 = bottom, row 1 = top, mirrored in y)
  variable devs {
    XCKN_N n 0.42 0.60 0  XCKN_P p 0.42 0.60 0
    XCKP_N n 0.42 1.06 0  XCKP_P p 0.42 1.06 0
    XOL_NS n 0.42 2.08 0  XOL_PS p 0.42 2.08 0
    XOL_NR n 0.42 2.54 0  XOL_PR p 0.42 2.54 0
    XOL_NA n 0.42 3.00 0  XOL_PA p 0.42 3.00 0
    XFL_NC n 0.42 4.00 0  XFL_PC p 0.42 4.00 0
    XFL_NB n 0.42 4.46 0  XFL_PB p 0.42 4.46 0
    XML_NB n 0.42 4.92 0  XML_PB p 0.42 4.92 0
    XML_NC n 0.42 5.38 0  XML_PC p 0.42 5.38 0
    XTIH_N n 0.42 6.40 0  XTIH_P p 0.42 6.40 0
    XQ_N   n 0.65 7.40 0  XQ_P   p 0.90 7.40 0
    XR_N   n 0.42 0.60 1  XR_P   p 0.42 0.60 1
    XOH_NS n 0.42 2.08 1  XOH_PS p 0.42 2.08 1
    XOH_NR n 0.42 2.54 1  XOH_PR p 0.42 2.54 1
    XOH_NA n 0.42 3.00 1  XOH_PA p 0.42 3.00 1
    XFH_NC n 0.42 4.00 1  XFH_PC p 0.42 4.00 1
    XFH_NB n 0.42 4.46 1  XFH_PB p 0.42 4.46 1
    XMH_NB n 0.42 4.92 1  XMH_PB p 0.42 4.92 1
    XMH_NC n 0.42 5.38 1  XMH_PC p 0.42 5.38 1
    XTIL_N n 0.42 6.40 1  XTIL_P p 0.42 6.40 1
    XDN_N  n 0.42 7.40 1  XDN_P  p 0.42 7.40 1
  }
  # channel levels in bottom-row coordinates (um): met1 tracks T0 (over n), T3 (over p),
  # pad rows LO (n side), HI (p side), MID between them; set by cell::levels from the rules
  variable T0 0.52
  variable T1 0.97
  variable MID 1.33
  variable T2 1.705
  variable T3 2.15
  variable QPAD 1.21
  variable LO
  variable HI
  variable WN 0.42
  variable WP 0.42
}

# pad rows from the rules: licon.14 to n diffusion, licon.9+psdm.5a to p diffusion, and
# li.3 from the S/D li (gencell li ends li_ext past the diffusion) to the li.5 pad
proc cell::levels {} {
  variable LO; variable HI; variable WN; variable WP
  set c [expr {[ardef::r licon]/2.0}]
  set e [expr {$c + [ardef::r li_enc1] + [ardef::r li_s] + [ardef::r gencell_li_ext]}]
  set ntop [expr {[ardef::r ndiff_y0] + $WN}]
  set pbot [expr {[ardef::r pdiff_y1] - $WP}]
  set LO [expr {max($ntop + [ardef::r pc_diff] + $c, $ntop + $e)}]
  set HI [expr {min($pbot - [ardef::r pc_pdiff] - $c, $pbot - $e)}]
}

# y of a bottom-row coordinate v in row h (row 1 is mirrored about the cell's top)
proc cell::y {h v} {
  if {$h} { return [expr {[ardef::r cell_h] - $v}] }
  return $v
}

# centre y of a device of type t (n/p) and width w in row h
proc cell::dev_y {h t w} {
  if {$t eq "n"} { return [y $h [expr {[ardef::r ndiff_y0] + $w/2.0}]] }
  return [y $h [expr {[ardef::r pdiff_y1] - $w/2.0}]]
}

# place every transistor of the table
proc cell::place {} {
  variable devs
  foreach {name t w x h} $devs {
    set model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
    ardef::mos $name $model $w $x [dev_y $h $t $w]
  }
}

# the three rails and the nwell (the two VGND rails are joined by the block's followpins)
proc cell::rails {} {
  variable W
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  ardef::hrail $W 0
  ardef::hrail $W $rh
  ardef::hrail $W $H
  set ox [ardef::r nwell_ox]; set y0 [ardef::r nwell_y0]
  ardef::rect nwell -$ox $y0 [expr {$W+$ox}] [expr {$H-$y0}]
}

# rectangle in bottom-row coordinates, mirrored for row h
proc cell::r {h layer x1 y1 x2 y2} {
  ardef::rect $layer $x1 [y $h $y1] $x2 [y $h $y2]
}

# li from an S/D stripe at x (row h, type t) to its rail
proc cell::to_rail {h t x} {
  set c [expr {[ardef::r li_w]/2.0}]
  if {$t eq "n"} {
    r $h locali [expr {$x-$c}] 0 [expr {$x+$c}] 0.40
  } else {
    r $h locali [expr {$x-$c}] 2.30 [expr {$x+$c}] [ardef::r row_h]
  }
}

# all supply connections of the S/D stripes
proc cell::supplies {} {
  foreach x {0.83 4.69 7.18} { to_rail 0 n $x; to_rail 0 p $x }
  foreach x {2.77} { to_rail 0 n $x }
  foreach x {2.31} { to_rail 0 p $x }
  foreach x {0.38 4.69 7.62} { to_rail 1 n $x; to_rail 1 p $x }
  foreach x {2.77} { to_rail 1 n $x }
  foreach x {2.31} { to_rail 1 p $x }
}

# poly of a gate column through the channel: full (n and p joined), split (n and p
# parts each to its pad row), or q (output driver)
proc cell::gate {h x kind} {
  variable LO; variable HI; variable WN; variable WP
  set ne [expr {[ardef::r ndiff_y0] + $WN + [ardef::r poly_ext] - 0.005}]
  set pe [expr {[ardef::r pdiff_y1] - $WP - [ardef::r poly_ext] + 0.005}]
  switch $kind {
    full  { ardef::po [list $x [y $h $ne] $x [y $h $pe]] }
    split { ardef::po [list $x [y $h $ne] $x [y $h $LO]]
            ardef::po [list $x [y $h $HI] $x [y $h $pe]] }
    q     { ardef::po [list $x [y $h 1.05] $x [y $h 1.42]] }
  }
}

# poly contact on column x, row h, at level v (bottom-row coordinates); li pad h or v
proc cell::pad {h x v {dir v}} {
  ardef::pc $x [y $h $v] $dir
}

# n-to-p join of the S/D stripe at s, jogged left (L) or right (R) of it; y0..y1 limit it
proc cell::jog {h s side {y0 0.255} {y1 2.465}} {
  if {$side eq "L"} { set xa [expr {$s-0.205}]; set xb [expr {$s-0.035}] } \
  else { set xa [expr {$s+0.035}]; set xb [expr {$s+0.205}] }
  r $h locali $xa $y0 $xb $y1
  return [expr {($xa+$xb)/2.0}]
}

# mcon at (x, level v) of row h
proc cell::mc {h x v} { ardef::mc $x [y $h $v] h }

# via1 at (x, level v) of row h
proc cell::via {h x v} { ardef::v1 $x [y $h $v] }

# met1 along level v of row h from x1 to x2
proc cell::m1 {h v x1 x2} { ardef::m1 [list $x1 [y $h $v] $x2 [y $h $v]] }

# li along level v of row h from x1 to x2
proc cell::li {h v x1 x2} { ardef::li [list $x1 [y $h $v] $x2 [y $h $v]] }

# met2 from (x, level va of row ha) to (x, level vb of row hb)
proc cell::m2 {x ha va hb vb} { ardef::m2 [list $x [y $ha $va] $x [y $hb $vb]] }

# poly joining a bottom-row p gate to the top-row p gate above it (SET_B, R columns)
proc cell::cross {x} {
  variable WP
  set pe [expr {[ardef::r pdiff_y1] + [ardef::r poly_ext] - 0.005}]
  ardef::po [list $x $pe $x [y 1 $pe]]
}

# gate columns of both rows
proc cell::gates {} {
  variable LO; variable HI; variable MID; variable QPAD
  foreach {x k} {2.08 full 2.54 full 3.00 full 4.00 split 4.46 full 4.92 full
                 5.38 split 6.40 split} { gate 0 $x $k; gate 1 $x $k }
  foreach x {0.60 1.06} { gate 0 $x full }
  gate 0 7.40 q
  foreach x {0.60 7.40} { gate 1 $x full }
  cross 2.08
  cross 2.54
  # BL / BH: one pad on a poly block joining the two stack gates
  foreach h {0 1} {
    r $h poly 4.385 [expr {$MID-0.165}] 4.995 [expr {$MID+0.165}]
    pad $h 4.69 $MID h
  }
  # clocked columns: n part at LO, p part at HI
  foreach h {0 1} { foreach x {4.00 5.38 6.40} { pad $h $x $LO; pad $h $x $HI } }
  pad 0 0.60 $LO         ;# CLK pin
  pad 0 1.06 $HI         ;# CKN into the CKP buffer
  pad 0 3.00 $HI         ;# AL into OAI L
  pad 0 7.40 $QPAD h     ;# Y into the output driver
  pad 1 0.60 $HI         ;# RESET_B pin
  pad 1 2.08 $HI         ;# SET_B pin (poly crosses to row 0)
  pad 1 2.54 $LO         ;# R into both OAIs (poly crosses to row 0)
  pad 1 3.00 $HI         ;# AH into OAI H
  pad 1 7.40 $LO         ;# D pin
}

# an mcon and a via1 sharing one met1 pad at (x, level v) of row h; via at xv
proc cell::stack {h x v {xv ""}} {
  if {$xv eq ""} { set xv $x }
  mc $h $x $v
  via $h $xv $v
  ardef::m1 [list $x [y $h $v] $xv [y $h $v]]
}

# clock tracks: row 0 T1=CKP T2=CKN, row 1 T1=CKN T2=CKP; mcons on the clocked pads
proc cell::clocks {} {
  variable T1; variable T2
  foreach h {0 1} {
    foreach x {4.00 5.30 6.40} { mc $h $x $T1; mc $h $x $T2 }
    m1 $h $T1 4.00 6.40
    m1 $h $T2 4.00 6.40
  }
  # muxes: the pads' li reaches the offset mcons
  foreach h {0 1} { foreach v [list $T1 $T2] {
    r $h locali 5.215 [expr {$v-0.085}] 5.465 [expr {$v+0.085}] } }
  # sources in row 0: CKN from its jog through li to the CKP-buffer pad, CKP jog to T1
  li 0 $cell::HI 0.26 1.06
  mc 0 1.06 $T2
  m1 0 $T2 1.06 4.00
  mc 0 1.40 $T1
  m1 0 $T1 1.40 4.00
  # crossings: CKP row0 T1 -> row1 T2 ; CKN row0 T2 -> row1 T1
  via 0 4.23 $T1; via 1 4.23 $T2; m2 4.23 0 $T1 1 $T2
  via 0 5.15 $T2; via 1 5.15 $T1; m2 5.15 0 $T2 1 $T1
}

# the signal nets other than the clocks
proc cell::signals {variant} {
  variable T0; variable T1; variable MID; variable T3; variable QPAD; variable HI; variable LO
  foreach h {0 1} {
    # OAI internals: X (n 2.31, 3.22) on T0; B (p 3.22 to the jog at 1.74) on T3; B to the stack pad on MID
    mc $h 2.31 $T0; mc $h 3.22 $T0; m1 $h $T0 2.31 3.22
    mc $h 1.74 $T3; mc $h 3.22 $T3; m1 $h $T3 1.74 3.22
    # (row 0 moves the B mcon right, clear of the CKP mcon at 1.40)
    set xb [expr {$h ? 1.74 : 1.95}]
    li $h $MID 1.74 $xb; mc $h $xb $MID; mc $h 4.69 $MID; m1 $h $MID $xb 4.69
    # storage node of the row's latch: pad at 3.00 (HI) to the jog at 3.66
    li $h $HI 3.00 3.66
    # Y landing
    stack $h 5.72 $MID
  }
  # row 0: AL on T3 (3.66 -> 6.06, up to TGinL in row 1), AH on T0 (6.06 -> 3.70, up to row 1)
  mc 0 3.66 $T3; m1 0 $T3 3.66 6.06; via 0 6.06 $T3
  mc 0 6.06 $T0; m1 0 $T0 3.70 6.06; via 0 3.70 $T0
  stack 1 6.06 $T0
  stack 1 3.66 $T0 3.70
  m2 6.06 0 $T3 1 $T0
  m2 3.70 0 $T0 1 $T0
  # DN: row 1 (TGinL + data inverter block) down to TGinH
  stack 0 6.74 $T0; stack 1 6.74 $T0; m2 6.74 0 $T0 1 $T0
  # Y: row-0 landing to the output driver's pad; the two landings joined by met2
  m2 5.72 0 $MID 1 $MID
  m1 0 $MID 5.72 7.40
  ardef::m1 [list 7.40 [y 0 $MID] 7.40 [y 0 $QPAD]]
  mc 0 7.40 $QPAD
  # R: row-1 inverter output on T1 to the R pad
  mc 1 0.94 $T1; mc 1 2.54 $T1; m1 1 $T1 0.94 2.54
}

# the n-to-p joins of all chain ends (the fault variant cuts latch L's feedback node)
proc cell::joins {variant} {
  foreach {h s side} {0 0.38 L 0 1.28 R 0 1.86 L 0 5.60 R 0 6.18 L 0 6.62 R
                      1 0.82 R 1 1.86 L 1 3.78 L 1 5.60 R 1 6.18 L} {
    jog $h $s $side
  }
  if {$variant eq "fault"} {
    jog 0 3.78 L 0.255 1.00
    jog 0 3.78 L 1.17 2.465
  } else {
    jog 0 3.78 L
  }
  # DN in row 1: TGinL output and data inverter output as one li block
  r 1 locali 6.655 0.255 7.145 2.465
  # Q: stripe tabs at the n and p levels and a join clear of the driver's pad
  r 0 locali 7.535 0.255 7.905 0.945
  r 0 locali 7.535 1.525 7.905 2.465
  r 0 locali 7.735 0.255 7.905 2.465
}

# pins in the kit's order
proc cell::pins {} {
  variable W; variable LO; variable HI
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  set i 0
  # input pins: the whole li pad of the poly contact (router access needs all of it)
  set c [expr {[ardef::r licon]/2.0}]; set e [expr {$c + [ardef::r li_enc1]}]
  foreach {name h x v use} [list CLK 0 0.60 $LO clock D 1 7.40 $LO signal \
                             RESET_B 1 0.60 $HI signal SET_B 1 2.08 $HI signal] {
    set yy [y $h $v]
    ardef::pin $name locali [expr {$x-$c}] [expr {$yy-$e}] [expr {$x+$c}] [expr {$yy+$e}] [incr i] input $use
  }
  set m [ardef::r m1_rail_hw]; set l [ardef::r li_rail_hw]
  foreach yc [list 0 $H] {
    ardef::pin VGND metal1 0 [expr {$yc-$m}] $W [expr {$yc+$m}] [expr {$yc ? $i : [incr i]}] inout ground
    ardef::pin VGND locali 0 [expr {$yc-$l}] $W [expr {$yc+$l}] $i inout ground
  }
  ardef::pin VNB pwell 0.145 -0.085 0.315 0.085 [incr i] inout ground
  set o [ardef::r nwell_ox]; set n0 [ardef::r nwell_y0]
  ardef::pin VPB nwell -$o $n0 [expr {$W+$o}] [expr {$H-$n0}] [incr i] inout power
  ardef::pin VPWR metal1 0 [expr {$rh-$m}] $W [expr {$rh+$m}] [incr i] inout power
  ardef::pin VPWR locali 0 [expr {$rh-$l}] $W [expr {$rh+$l}] $i inout power
  ardef::pin Q locali 7.735 1.00 7.905 1.50 [incr i] output signal
}

# implant hints reaching the cell edges (npc stays Magic-generated: none is near an edge), so abutted cells leave no slivers
proc cell::hints {} {
  variable W
  set H [ardef::r cell_h]; set o [ardef::r impl_ox]
  set n1 [ardef::r nsdm_y1]; set p0 [ardef::r psdm_y0]; set v0 [ardef::r hvtp_y0]
  return [list \
    NSDM [list [list 0 -$o $W $n1] [list 0 [expr {$H-$n1}] $W [expr {$H+$o}]]] \
    PSDM [list [list 0 $p0 $W [expr {$H-$p0}]]] \
    HVTP [list [list 0 $v0 $W [expr {$H-$v0}]]]]
}

# draw the cell; variant good or fault (slave latch feedback node cut)
proc cell_draw {variant} {
  if {$variant ni {good fault}} { error "unknown variant '$variant'" }
  cell::levels
  cell::place
  ardef::flatten_devices
  cell::rails
  cell::supplies
  cell::gates
  cell::joins $variant
  cell::clocks
  cell::signals $variant
  cell::pins
  ardef::props $cell::W ardef_sc_dbl [cell::hints]
}
