# ardef_sc__pldetbb_1 layout source (Magic Tcl, read by layout/build.tcl after layout/dblcell.tcl, the double-height
# cell frame whose procs it uses).
# Pulsed-latch dual-edge D flip-flop with active-low set and reset, double height, 16 sites.
#   bottom row (VGND y=0, VPWR y=2.72): the pulse generator. CB and C2 inverters (columns cb, c2),
#   the P and PB inverters (p, pb), the C3 and C4 inverters (c3, c4), the AOI22 (a4 ab ak a3:
#   gates C4 CB CLK C3);
#   top row (mirrored, VGND y=5.44): the latch. D inverter (d), input gate (tg), storage-node gap,
#   feedback (fc fb), Y inverter (y), OAI21 (s a r), R and output inverters (rb q).
# Only P and PB cross the middle rail, both in poly: P as the gate of the PB inverter (bottom) and
# of the feedback's pmos (top), PB from its pad in the bottom channel through the gap under the
# storage node to the input gate's pmos and the feedback's nmos. The li and met1 rails stay whole.
# Inside a row: li jogs and li merges onto the next pads, met1 tracks, and met2 (away from the
# rails' PDN zones) for the long nets: CLK, C2 and CB in the bottom row, A in the top row.
# Coordinates are this cell's floorplan in um (x, and y of the bottom row; the top row is
# mirrored by cell::y); rule numbers come from [ardef::r].
namespace eval cell {
  variable W 7.36
  # gate columns: x of each column (bottom row: cb..a3, top row: d..q)
  variable X [dict create \
    cb 0.50 c2 0.96 pb 2.17 p 2.685 c3 3.84 c4 4.30 a4 5.30 ab 5.76 ak 6.22 a3 6.68 \
    d 0.60 tg 1.115 fc 2.17 fb 2.63 y 3.145 s 4.15 a 4.61 r 5.07 rb 6.07 q 6.585]
  # devices: name type w column row (row 0 = bottom, row 1 = top, mirrored in y)
  variable devs {
    XCB_N n 0.42 cb 0  XCB_P p 0.84 cb 0
    XC2_N n 0.42 c2 0  XC2_P p 0.84 c2 0
    XPB_N n 0.42 pb 0  XPB_P p 0.64 pb 0
    XP_N  n 0.42 p  0  XP_P  p 0.84 p  0
    XC3_N n 0.42 c3 0  XC3_P p 0.84 c3 0
    XC4_N n 0.42 c4 0  XC4_P p 0.84 c4 0
    XA_N4 n 0.64 a4 0  XA_P4 p 0.84 a4 0
    XA_NB n 0.64 ab 0  XA_PB p 0.84 ab 0
    XA_NK n 0.64 ak 0  XA_PK p 0.84 ak 0
    XA_N3 n 0.64 a3 0  XA_P3 p 0.84 a3 0
    XDN_N n 0.42 d  1  XDN_P p 0.84 d  1
    XT_N  n 0.42 tg 1  XT_P  p 0.5  tg 1
    XF_NC n 0.42 fc 1  XF_PC p 0.42 fc 1
    XF_NB n 0.42 fb 1  XF_PB p 0.42 fb 1
    XY_N  n 0.42 y  1  XY_P  p 0.64 y  1
    XO_NS n 0.62 s  1  XO_PS p 0.84 s  1
    XO_NA n 0.62 a  1  XO_PA p 0.84 a  1
    XO_NR n 0.62 r  1  XO_PR p 0.84 r  1
    XR_N  n 0.42 rb 1  XR_P  p 0.64 rb 1
    XQ_N  n 0.6  q  1  XQ_P  p 0.84 q  1
  }
  # channel levels (bottom-row y, um): PAD the inverter pads, APAD the AOI's pads (li long in x),
  # OPAD the latch's OAI/inverter pads, LO/HI the split gates' pads, MID the B pad; met1 levels
  # T0 (n stripes), PXN (AOI's PX n stripe), PXL (PX track), T3 (top of the p stripes), N1
  # (latch's n stripes), B3 (latch's B p stripe), YT (Y track); met2 levels CLKM, C2M, CBM, M2A
  variable PAD 1.15
  variable APAD 1.24
  variable OPAD 1.25
  variable LO 1.05
  variable HI 1.59
  variable MID 1.30
  variable T0 0.495
  variable PXN 0.85
  variable PXL 1.80
  variable T3 2.225
  variable N1 0.55
  variable B3 2.19
  variable YT 1.80
  variable CLKM 0.76
  variable CLKV 1.65
  variable C2M 1.575
  variable CBM 2.05
  variable M2A 2.20
  # x of the crossings: PB's poly (its pad in the bottom channel at XPBP; its branches in the top
  # row at PBL to the input gate, PBR to the feedback), the P poly is column pb/fc
  variable XPB 1.655
  variable XPBP 1.70
  variable PBL 1.50
  variable PBR 0.95
  # x of the PX riser between the C4 inverter and the AOI
  variable XPX 4.80
  # x of each pad from its gate column (clear of the neighbour pads and jogs: poly.2, li.3)
  variable PDX [dict create cb 0.01 c2 0.03 pb 0.02 p 0 c3 -0.02 c4 0.02 \
    a4 -0.06 ab -0.02 ak 0.02 a3 0.06 d -0.045 tg 0.12 fc 0.04 s -0.02 a 0 r 0.02 rb -0.02 q 0]
  # x of the vertical li joining each output's n and p stripes (column, side, x)
  variable JOGS {cb -1 0.17  c2 1 1.36  pb -1 1.81  p 1 3.025  c3 -1 3.48  c4 1 4.66
                 y 1 3.485  rb -1 5.71  q 1 6.925}
  # x of the C2 stack on its jog (moved right of the jog, clear of CB's met1) and of the DN jog
  variable XC2 1.38
  variable XDN 0.895
  # fault variant: level where the storage node's li block narrows to the input gate's side
  variable FCUT 1.00
}

# width of the device of type t in column c (0 if none)
proc cell::w {t c} {
  variable devs
  foreach {name tt w cc hh} $devs {
    if {$tt eq $t && $cc eq $c} { return $w }
  }
  return 0
}

# row of column c
proc cell::row {c} {
  variable devs
  foreach {name tt w cc hh} $devs {
    if {$cc eq $c} { return $hh }
  }
  error "unknown column '$c'"
}

# a length snapped to the manufacturing grid
proc cell::g {v} {
  set q [ardef::r grid]
  return [expr {round($v/$q)*$q}]
}

# x of the S/D stripe between columns c1 and c2, or beside column c1 (side -1 left, +1 right)
proc cell::sx {c1 {c2 ""} {side 1}} {
  if {$c2 ne ""} { return [g [expr {([x $c1]+[x $c2])/2.0}]] }
  return [expr {[x $c1] + $side*[ardef::r sd_off]}]
}

# S/D stripes on the rails: {row type x} of every stripe that is VGND or VPWR
proc cell::supplies {} {
  foreach {c1 c2} {cb c2 pb p c3 c4} {
    to_rail 0 n [sx $c1 $c2]; to_rail 0 p [sx $c1 $c2]
  }
  to_rail 0 n [sx a4 "" -1]; to_rail 0 n [sx a3 "" 1]; to_rail 0 p [sx ak a3]
  foreach {c1 c2} {fb y rb q} {
    to_rail 1 n [sx $c1 $c2]; to_rail 1 p [sx $c1 $c2]
  }
  to_rail 1 n [sx d "" -1]; to_rail 1 p [sx d "" -1]
  to_rail 1 n [sx a r]; to_rail 1 p [sx s "" -1]; to_rail 1 p [sx r "" 1]
}

# top of the n gate poly and bottom of the p gate poly of column c (bottom-row y)
proc cell::poly_ends {c} {
  set e [expr {[ardef::r poly_ext] - 0.005}]
  set ne [expr {[ardef::r ndiff_y0] + [w n $c] + $e}]
  set pe [expr {[ardef::r pdiff_y1] - [w p $c] - $e}]
  return [list $ne $pe]
}

# poly of a full gate column (n and p joined through the channel)
proc cell::gate {c} {
  lassign [poly_ends $c] ne pe
  wire [row $c] poly [ardef::r poly_w] [list [x $c] $ne [x $c] $pe]
}

# the n part of a split gate column up to level v, or its p part down to level v
proc cell::half {c part v} {
  lassign [poly_ends $c] ne pe
  set e [expr {$part eq "n" ? $ne : $pe}]
  wire [row $c] poly [ardef::r poly_w] [list [x $c] $e [x $c] $v]
}

# mcon and via1 stacked at (x, level v) of row h
proc cell::stack {h xx v} { mc $h $xx $v; via $h $xx $v }

proc cell::po {h pts} { wire $h poly [ardef::r poly_w] $pts }

# x of the pad of column c
proc cell::px {c} {
  variable PDX
  return [expr {[x $c] + [dict get $PDX $c]}]
}

# x of the jog of the output beside column c
proc cell::jx {c} {
  variable JOGS
  foreach {cc side xj} $JOGS { if {$cc eq $c} { return $xj } }
  error "no jog beside column '$c'"
}

# the bottom row's gates and pads: inverter pads at PAD, the AOI's pads (li long in x) at APAD
proc cell::gates_bottom {} {
  variable PAD; variable APAD
  foreach c {cb c2 pb p c3 c4 a4 ab ak a3} { gate $c }
  foreach c {cb c2 pb p c3 c4} { pad 0 [px $c] $PAD }
  foreach c {a4 ab ak a3} { pad 0 [px $c] $APAD h }
}

# the top row's gates and pads: split input gate (n part to its LO pad right of the column, p part
# to PB's branch), split feedback clock gate (n part to PB's branch, p part to its HI pad), the B
# pad on a poly block joining the feedback and Y gates, the OAI and inverter pads at OPAD
proc cell::gates_top {} {
  variable LO; variable HI; variable MID; variable OPAD; variable PAD
  foreach c {d fb y s a r rb q} { gate $c }
  half tg n $LO; pad 1 [px tg] $LO
  half fc p $HI; pad 1 [px fc] $HI
  set k [expr {[ardef::r poly_w]/2.0}]; set e [expr {[ardef::r licon]/2.0 + [ardef::r pc_enc1]}]
  r 1 poly [expr {[x fb]-$k}] [expr {$MID-$e}] [expr {[x y]+$k}] [expr {$MID+$e}]
  pad 1 [bx] $MID
  pad 1 [px d] $PAD
  foreach c {s a r rb} { pad 1 [px $c] $OPAD }
  pad 1 [px q] [expr {$OPAD-0.01}]
}

# x of the B pad (middle of the feedback/Y poly block)
proc cell::bx {} { return [g [expr {([x fb]+[x y])/2.0}]] }

# the two rail crossings in poly: P (the PB inverter's gate on into the feedback's pmos) and PB
# (from its pad in the bottom channel up through the gap, branching to the input gate's pmos and
# to the feedback's nmos in the top row's channel)
proc cell::crossings {} {
  variable XPB; variable XPBP; variable PBL; variable PBR; variable PAD
  set pt [expr {[ardef::r pdiff_y1] + [ardef::r poly_ext] - 0.005}]
  ardef::po [list [x pb] [y 0 $pt] [x fc] [y 1 $pt]]
  pad 0 $XPBP $PAD
  ardef::po [list $XPB $PAD $XPB [y 1 $PBR]]
  po 1 [list [x tg] [lindex [poly_ends tg] 1] [x tg] $PBL $XPB $PBL]
  po 1 [list $XPB $PBR [x fc] $PBR [x fc] [lindex [poly_ends fc] 0]]
}

# li rectangle from x1 to x2 over the whole row height of row h (n stripe to p stripe)
proc cell::jog {h x1 x2} {
  set e [ardef::r gencell_li_ext]
  r $h locali $x1 [expr {[ardef::r ndiff_y0]-$e}] $x2 [expr {[ardef::r pdiff_y1]+$e}]
}

# the n and p stripes beside column c (side -1 left, +1 right) joined by a vertical li at xj (li
# blocks over the whole stripes from the stripe out to it)
proc cell::ojog {c side xj} {
  set h [row $c]; set xs [sx $c "" $side]
  set k [expr {[ardef::r li_w]/2.0}]; set e [ardef::r gencell_li_ext]
  set n0 [expr {[ardef::r ndiff_y0]-$e}]; set p1 [expr {[ardef::r pdiff_y1]+$e}]
  set x1 [expr {min($xs,$xj)-$k}]; set x2 [expr {max($xs,$xj)+$k}]
  r $h locali $x1 $n0 $x2 [expr {$n0+[w n $c]+2*$e}]
  r $h locali $x1 [expr {$p1-[w p $c]-2*$e}] $x2 $p1
  jog $h [expr {$xj-$k}] [expr {$xj+$k}]
}

# li at the pad level of row h from x1 to x2 (an output jog onto the next gate's pad)
proc cell::merge {h x1 x2 v} {
  set c [expr {[ardef::r li_w]/2.0}]
  r $h locali $x1 [expr {$v-$c}] $x2 [expr {$v+$c}]
}

# the n-to-p joins of the outputs (DN's inside its pair), the li merges onto the next pads (C4, R)
# and the tab of C2's jog under its stack
proc cell::joins {} {
  variable APAD; variable OPAD; variable JOGS; variable XDN; variable XC2; variable C2M
  foreach {c side xj} $JOGS { ojog $c $side $xj }
  merge 0 [jx c4] [px a4] $APAD
  merge 1 [px r] [jx rb] $OPAD
  set k [expr {[ardef::r li_w]/2.0}]
  jog 1 [expr {$XDN-$k}] [expr {$XDN+$k}]
  merge 0 [jx c2] [expr {$XC2+$k}] $C2M
}

# x range of the li block of storage node A in the gap between the input gate and the feedback
proc cell::xa {} { return [list [expr {[px tg]+0.255}] [expr {[x fc]-0.255}]] }

# the storage node A in the gap (li block joined to the input gate's A stripe at the n and p
# levels); the fault variant cuts it from the n side of the feedback
proc cell::storage_node {variant} {
  variable FCUT
  lassign [xa] x1 x2
  set e [ardef::r gencell_li_ext]; set k [ardef::r li_w]
  set n0 [expr {[ardef::r ndiff_y0]-$e}]; set n1 [expr {$n0+[w n tg]+2*$e}]
  set p1 [expr {[ardef::r pdiff_y1]+$e}]; set p0 [expr {$p1-[w p tg]-2*$e}]
  set s [expr {[sx tg "" 1]-$k/2.0}]
  r 1 locali $s $n0 $x1 $n1
  r 1 locali $s $p0 $x1 $p1
  if {$variant eq "fault"} {
    r 1 locali $x1 $FCUT $x2 $p1
    r 1 locali $x1 $n0 [expr {$x1+$k}] $FCUT
  } else {
    jog 1 $x1 $x2
  }
}

# bottom row met1: CB from its stripe to the C2 inverter's pad and up to its met2 via; P from its
# jog to the PB inverter's pad; PX from the P inverter's pad to the AOI's p and n stripes; C3 from
# its jog to the C4 inverter's pad and the AOI's C3 pad; YA along the AOI's p stripes
proc cell::m1_bottom {} {
  variable T0; variable PAD; variable APAD; variable PXN; variable PXL; variable T3; variable CBM
  variable XPX
  mc 0 [sx cb "" -1] $T0
  m1 0 [list [sx cb "" -1] $T0 [px c2] $T0 [px c2] $CBM]
  mc 0 [px c2] $PAD v
  mc 0 [jx p] $T0
  m1 0 [list [jx p] $T0 [px pb] $T0 [px pb] $PAD]
  mc 0 [px pb] $PAD v
  mc 0 [px p] $PAD v
  m1 0 [list [px p] $PAD [px p] $PXL [sx a4 ab] $PXL]
  mc 0 [sx a4 ab] $PXL
  mc 0 [sx ab ak] $PXN
  m1 0 [list [sx ab ak] $PXN $XPX $PXN $XPX $PXL]
  mc 0 [jx c3] $T0
  m1 0 [list [jx c3] $T0 [px a3] $T0 [px a3] $APAD]
  m1 0 [list [px c4] $T0 [px c4] $PAD]
  mc 0 [px c4] $PAD v
  mc 0 [px a3] $APAD v
  foreach xs [list [sx a4 "" -1] [sx ab ak] [sx a3 "" 1]] { mc 0 $xs $T3 }
  m1 0 [list [sx a4 "" -1] $T3 [sx a3 "" 1] $T3]
}

# bottom row met2: CLK, C2 and CB from the left to their pads (mcon and via1 stacked on each pad;
# C2's stack on a tab of its jog; CLK's via1 above its pad, so its pad's met1 stays a pin)
proc cell::m2_bottom {} {
  variable PAD; variable APAD; variable CLKM; variable C2M; variable CBM; variable XC2
  variable CLKV
  mc 0 [px cb] $PAD
  m1 0 [list [px cb] $PAD [px cb] $CLKV]
  via 0 [px cb] $CLKV
  m2 0 [list [px cb] $CLKV [px cb] $CLKM [px ak] $CLKM [px ak] $APAD]
  stack 0 [px ak] $APAD
  stack 0 $XC2 $C2M
  m2 0 [list $XC2 $C2M [px c3] $C2M [px c3] $PAD]
  stack 0 [px c3] $PAD
  via 0 [px c2] $CBM
  m2 0 [list [px c2] $CBM [px ab] $CBM [px ab] $APAD]
  stack 0 [px ab] $APAD
}

# top row met1: P from the feedback's HI pad to the input gate's LO pad; B from the OAI's n and p
# stripes to its pad; Y from its jog to the output inverter's pad; the OAI's XO stripes
proc cell::m1_top {} {
  variable LO; variable HI; variable MID; variable N1; variable B3; variable YT; variable OPAD
  mc 1 [px tg] $LO
  mc 1 [px fc] $HI
  m1 1 [list [px tg] $LO [px tg] $HI [px fc] $HI]
  set bn [sx s "" -1]; set bp [sx s a]
  mc 1 $bn $N1; mc 1 $bp $B3; mc 1 [bx] $MID
  m1 1 [list $bn $N1 [bx] $N1 [bx] $B3 $bp $B3]
  set qv [expr {$OPAD-0.01}]
  mc 1 [jx y] $YT
  m1 1 [list [jx y] $YT [px q] $YT [px q] $qv]
  mc 1 [px q] $qv v
  mc 1 $bp $N1; mc 1 [sx r "" 1] $N1
  m1 1 [list $bp $N1 [sx r "" 1] $N1]
}

# top row met2: storage node A from its li block to the OAI's A pad
proc cell::m2_top {} {
  variable M2A; variable OPAD
  lassign [xa] x1 x2
  set xs [g [expr {($x1+$x2)/2.0}]]
  stack 1 $xs $M2A
  m2 1 [list $xs $M2A [px a] $M2A [px a] $OPAD]
  stack 1 [px a] $OPAD
}

# pins in the kit's order; CLK also on its met1 (the pad's mcon landing and the wire up to below
# its via1: the mcon clips the li pin); label P (not a port) on the latch's clock node at the input
# gate's LO pad
proc cell::pins {} {
  variable PAD; variable OPAD; variable LO; variable CLKV
  in_pin CLK 0 [px cb] $PAD 1 clock
  set xc [px cb]; set c [expr {[ardef::r mcon]/2.0}]
  set e [expr {$c + [ardef::r m1_enc1]}]; set f [expr {$c + [ardef::r m1_enc]}]
  set k [expr {[ardef::r m1_w]/2.0}]; set v [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc]}]
  ardef::pin CLK metal1 [expr {$xc-$e}] [expr {$PAD-$f}] [expr {$xc+$e}] [expr {$PAD+$f}] 1 input clock
  ardef::pin CLK metal1 [expr {$xc-$k}] [expr {$PAD+$f}] [expr {$xc+$k}] [expr {$CLKV-$v}] 1 input clock
  in_pin D 1 [px d] $PAD 2 signal
  in_pin RESET_B 1 [px rb] $OPAD 3 signal
  in_pin SET_B 1 [px s] $OPAD 4 signal
  set i [power_pins 4]
  out_pin Q [jx q] [incr i]
  set e [expr {[ardef::r licon]/2.0}]
  ardef::setbox [expr {[px tg]-$e}] [y 1 [expr {$LO-$e}]] [expr {[px tg]+$e}] [y 1 [expr {$LO+$e}]]
  label P c locali
}

# draw the cell; variant good or fault (the latch's feedback node A cut from the feedback's n side)
proc cell_draw {variant} {
  if {$variant ni {good fault}} { error "unknown variant '$variant'" }
  cell::place
  ardef::flatten_devices
  cell::sd_contact 1 p fb [cell::w p fb] y [cell::w p y]
  cell::rails
  cell::supplies
  cell::gates_bottom
  cell::gates_top
  cell::crossings
  cell::joins
  cell::storage_node $variant
  cell::m1_bottom
  cell::m2_bottom
  cell::m1_top
  cell::m2_top
  cell::pins
  ardef::props $cell::W ardef_sc_dbl [cell::hints]
}
