# dfe_half: the drawn half-rate DFE half of crestrx (schematic spice/dfe_half.sp over the leaf
# cells), by one Magic Tcl script: the kit's PCells placed and every wire drawn here.
#
# Build (make layout): from build/layout,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     ../../layout/dfe_half.tcl
# It reads kit_cells.gds (layout/kit_cells.py: the kit's KLayout PCells of every HBT and poly
# resistor, which Magic's own generators draw wrong: docs/notes/layout-kit-cells.md) and the
# kit's standard cells, both after `gds readonly true`; Magic's own generators draw the MOS and
# MIM devices. It writes dfe_half.gds (no .mag is saved). No GDS is committed: it is built.
#
# Structure: the drawing words; one proc a leaf cell (draw_<leaf>: dfe_sum, tap_dac, tap_sel,
# lat_in1, cml_latch, trim_dac), each a Magic cell with its ports as labelled Metal3 pins on its
# edges, drawn on Metal1-3 (the MIM caps of tap_sel and lat_in1 reach Metal5 and TopMetal1);
# then the block (dfe_half_draw): the leaf cells in one row in the tap-1 loop's order, joined by
# Metal4 columns and Metal5 tracks in a channel above the row (signals) and one below it
# (supplies). Each leaf's floorplan and the reasons for its choices are in its proc's header.

# ---- drawing words (every length in um; every cell's origin at its lower-left) ----
# kit CELL INST X Y ?ORIENT?   a kit PCell from build/layout/kit_cells.gds (layout/kit_cells.py),
#                              its origin at X Y; ORIENT 0, 90 (counterclockwise), 180, 270,
#                              h (x mirrored), v (y mirrored)
# kpin INST KEY ?K?            its terminal KEY's K-th Metal1 rectangle in the edit cell
# kbox INST                    its bounding box in the edit cell
# rect LAYER X0 Y0 X1 Y1       paint; via1 .. via4 are contacts (Magic grows their metals)
# pinlabel NAME LAYER X0 Y0 X1 Y1 a port label on metal, made a port of the edit cell
proc box_um {x0 y0 x1 y1} { box values ${x0}um ${y0}um ${x1}um ${y1}um }
proc rect {layer x0 y0 x1 y1} { box_um $x0 $y0 $x1 $y1; paint $layer }
proc erase_um {layer x0 y0 x1 y1} { box_um $x0 $y0 $x1 $y1; erase $layer }
proc xf {orient ox oy x y} {
  switch -- $orient {
    0 {list [expr {$ox + $x}] [expr {$oy + $y}]}
    90 {list [expr {$ox - $y}] [expr {$oy + $x}]}
    180 {list [expr {$ox - $x}] [expr {$oy - $y}]}
    270 {list [expr {$ox + $y}] [expr {$oy - $x}]}
    h {list [expr {$ox - $x}] [expr {$oy + $y}]}
    v {list [expr {$ox + $x}] [expr {$oy - $y}]}
  }
}
proc xfrect {orient ox oy r} {
  lassign $r x0 y0 x1 y1
  lassign [xf $orient $ox $oy $x0 $y0] a b
  lassign [xf $orient $ox $oy $x1 $y1] c d
  list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
proc kit {cell inst x y {orient 0}} {
  box_um $x $y $x $y
  # Magic's getcell turns 90 clockwise: xf's 90 (counterclockwise) is its 270
  set m [dict get {0 0 90 270 180 180 270 90 h h v v} $orient]
  if {$m eq "0"} { getcell $cell child 0 0 } else { getcell $cell child 0 0 $m }
  identify $inst
  set ::PLACED($inst) [list $cell $x $y $orient]
}
proc kpin {inst key {k 0}} {
  lassign $::PLACED($inst) cell x y orient
  xfrect $orient $x $y [lindex $::KITPIN($cell,$key) $k]
}
proc kbox {inst} {
  lassign $::PLACED($inst) cell x y orient
  xfrect $orient $x $y $::KITBOX($cell)
}
proc pinlabel {name layer x0 y0 x1 y1} {
  box_um $x0 $y0 $x1 $y1
  paint $layer
  label $name c $layer
  port make
}

# ================================================================ dfe_sum
# dfe_sum: the DFE summer of dfe_half (schematic cells/dfe_sum.sch), drawn by explicit placements
# and wires. Needs the drawing words above, the kit cells of kit_cells.gds and their pins file
# already read (this script's main part does that).
#
# Floorplan (cell 46.8 x 43.3 um; C = vertical centre line x = 23.4; every left-half part has its
# mirror image about C on the right, with the _p and _n nets exchanged):
#
#   y 42.3-43.3  pin row (Metal3): vcc out_n t2_p it1n t1_p in_p ib it1p it2n in_n t1_n it2p t2_n out_p
#   y 41.1-42.6  two Metal2 tracks from the it* pin wires to the tops of the four RB resistors
#   y 39.8-40.8  vcc rail (Metal1) over the tops of the loads
#   row U        (y 36.27, npns mirrored in y: collectors face down)  RLn | Q1B1 Q1A1 | Q1A2 Q1B2 | RLp
#   channel      bus A, it2n, bus B, it2p (Metal2, top to bottom)
#   row L        (y 28.71, collectors up)  Q2B1 Q2A1 QM1 | QM2 Q2A2 Q2B2
#   y 21.9-25.0  Re1 | Re2 under QM1 | QM2, Rt centred below them (et between); p+ tap strips beside
#   y 6.2-18.8   tail: row MA = MT(10 fingers) MD(1) MT(10), row MB = MT(11) MD(1) MT(11), MD on C
#   y 0-2.3      vss rail: p+ tap strip on Metal1, Metal2 and a Metal3 rail with the vss pin
#   sides        RB1 (it1p) RB2 (it1n) on the left, RB3 (it2p) RB4 (it2n) on the right: the 40 um
#                rhigh bars run the full height (they set it), tap end up, vss end on the rail.
#
# Why: the two npn rows face each other so that all ten collectors reach the two output buses
# with short Metal1 stubs (out_p / out_n are the fastest nodes). Each quad (Q1A1 Q1A2 Q1B1 Q1B2,
# Q2..) and the main pair QM1 / QM2 sit at mirrored places about C; the buses swap tracks at C
# (out_n on Metal3, out_p on Metal1 for the crossing), so that every out_n stub has an out_p stub
# of the same length at its mirror place, and both nets have the same bus length and the same
# load at the end. Re1 / Re2 are straight under their transistor (equal 3 um emitter leads).
# The tail MT (42 fingers of 5 um) and its diode MD (2 fingers) are two rows, each symmetric about
# C with one MD finger exactly on C. Inside the cell: Metal1 for device terminals and short joins,
# Metal2 for horizontal buses, Metal3 for the vertical wires to the pin row; Metal4 and up free.

set ::dfe_sum_c 23.4

proc dfe_sum_g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
# a rectangle in absolute um, snapped to the 5 nm grid
proc dfe_sum_ra {layer x0 y0 x1 y1} {
  rect $layer [dfe_sum_g $x0] [dfe_sum_g $y0] [dfe_sum_g $x1] [dfe_sum_g $y1]
}
# a rectangle with x given from the centre line C
proc dfe_sum_rc {layer dx0 y0 dx1 y1} {
  set c $::dfe_sum_c
  dfe_sum_ra $layer [expr {$c + $dx0}] $y0 [expr {$c + $dx1}] $y1
}
# a rectangle and its mirror image about C
proc dfe_sum_rm {layer dx0 y0 dx1 y1} {
  dfe_sum_rc $layer $dx0 $y0 $dx1 $y1
  dfe_sum_rc $layer [expr {-$dx1}] $y0 [expr {-$dx0}] $y1
}
# a kit cell with its origin at C+dx, y
proc dfe_sum_kit {cell inst dx y {orient 0}} {
  kit $cell $inst [dfe_sum_g [expr {$::dfe_sum_c + $dx}]] [dfe_sum_g $y] $orient
}
# a Magic MOS gencell placed with its own origin (the middle of its box) at C+dx, y
proc dfe_sum_mos {inst dx y args} {
  set def [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$args]
  set x [dfe_sum_g [expr {$::dfe_sum_c + $dx}]]
  set y [dfe_sum_g $y]
  box_um $x $y $x $y
  getcell $def child 0 0
  identify $inst
}
# a via1 (or via2) square of side s centred at C+dx, y (one cut, 0.1 um of metal around it)
proc dfe_sum_via {layer dx y {s 0.4}} {
  set h [expr {$s / 2.0}]
  dfe_sum_rc $layer [expr {$dx - $h}] [expr {$y - $h}] [expr {$dx + $h}] [expr {$y + $h}]
}
# Metal1 pad -> via1 -> Metal2 -> via2 (0.58 um higher, or lower if up < 0) -> Metal3 column
# from the via2 to the pin row (a signal's way up; the two cuts are not stacked).
proc dfe_sum_up {dx y up ytop} {
  set y2 [expr {$y + $up}]
  dfe_sum_rc metal1 [expr {$dx - 0.25}] [expr {$y - 0.25}] [expr {$dx + 0.25}] [expr {$y + 0.25}]
  dfe_sum_rc metal2 [expr {$dx - 0.25}] [expr {min($y, $y2) - 0.25}] [expr {$dx + 0.25}] [expr {max($y, $y2) + 0.25}]
  dfe_sum_rc metal3 [expr {$dx - 0.25}] [expr {$y2 - 0.25}] [expr {$dx + 0.25}] $ytop
  dfe_sum_via via1 $dx $y
  dfe_sum_via via2 $dx $y2
}
# Metal1 between two kit terminals' rectangles (their bounding box)
proc dfe_sum_join {layer a b} {
  lassign $a x0 y0 x1 y1
  lassign $b u0 v0 u1 v1
  dfe_sum_ra $layer [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
}

proc draw_dfe_sum {} {
  load dfe_sum -silent
  set c $::dfe_sum_c
  set W [expr {2 * $c}]
  set H 43.3
  set pin0 [expr {$H - 1.0}]
  # ---------------- npn rows ----------------
  # row L (y L, collectors up) and row U (y U, mirrored in y, collectors down); the kit boxes
  # (6.7 x 7.11 um) abut: pitch 6.7 in x, U - L = 3.78 + 3.78.
  set L 28.71
  set U 36.27
  # name  dx  row  collector-net  base-net  emitter-net
  set npns {
    QM1 -3.35 L out_n in_p em1   QM2 3.35 L out_p in_n em2
    Q2A1 -10.05 L out_p t2_p it2p  Q2A2 10.05 L out_n t2_n it2p
    Q2B1 -16.75 L out_n t2_p it2n  Q2B2 16.75 L out_p t2_n it2n
    Q1A1 -3.35 U out_p t1_p it1p  Q1A2 3.35 U out_n t1_n it1p
    Q1B1 -10.05 U out_n t1_p it1n  Q1B2 10.05 U out_p t1_n it1n
  }
  foreach {n dx row cn bn en} $npns {
    if {$row eq "L"} { dfe_sum_kit npn13G2_nx1 $n $dx $L } else { dfe_sum_kit npn13G2_nx1 $n $dx $U v }
  }
  # ---------------- output buses (channel between the rows) ----------------
  # track A (y 34.1-34.7) and track B (30.9-31.5), Metal2, 0.6 wide. Left of C: A = out_n,
  # B = out_p; right of C the other way round, so mirror places carry mirror nets. The it2n
  # track runs between A and B, 1.1 um from each: a quiet tail node as a shield (with A and B
  # side by side the out_p - out_n coupling, which counts twice for the differential signal,
  # was 2.8 fF; now 1.1 fF, and each output's total wire capacitance fell from 11 to 8.5 fF).
  set yA0 34.1; set yA1 34.7; set yB0 30.9; set yB1 31.5
  set yA 34.4; set yB 31.2
  dfe_sum_rm metal2 -19.5 $yA0 -0.15 $yA1
  dfe_sum_rm metal2 -10.8 $yB0 -0.15 $yB1
  # the crossing at C: out_n (left A -> right B) over Metal3, out_p (left B -> right A) under
  # Metal1; the same Z shape mirrored, one via pair each, the it2n track between the two.
  dfe_sum_rc via2 -0.5 [expr {$yA - 0.25}] -0.2 [expr {$yA + 0.25}]
  dfe_sum_rc via2 0.2 [expr {$yB - 0.25}] 0.5 [expr {$yB + 0.25}]
  dfe_sum_rc metal3 -0.5 32.65 -0.2 $yA1
  dfe_sum_rc metal3 -0.5 32.65 0.5 32.95
  dfe_sum_rc metal3 0.2 $yB0 0.5 32.95
  dfe_sum_rc metal1 -0.5 $yB0 -0.2 32.95
  dfe_sum_rc metal1 -0.5 32.65 0.5 32.95
  dfe_sum_rc metal1 0.2 32.65 0.5 $yA1
  dfe_sum_rc via1 -0.5 [expr {$yB - 0.25}] -0.2 [expr {$yB + 0.25}]
  dfe_sum_rc via1 0.2 [expr {$yA - 0.25}] 0.5 [expr {$yA + 0.25}]
  # collector stubs (Metal1, 0.4 wide): row L stubs 0.65 um towards C from the npn's middle,
  # row U stubs 0.65 um away from C (the ends of the collector bar), so that where a long stub of
  # one row passes a stub of the other row they are 0.9 um apart; via1 on the own track.
  foreach {n dx row cn bn en} $npns {
    set s [expr {$dx < 0 ? -1 : 1}]
    set left [expr {$dx < 0}]
    if {($cn eq "out_n") == $left} {
      set yt $yA; set y0t $yA0; set y1t $yA1
    } else {
      set yt $yB; set y0t $yB0; set y1t $yB1
    }
    lassign [kpin $n C] cx0 cy0 cx1 cy1
    if {$row eq "L"} {
      set xs [expr {$dx - $s * 0.65}]
      dfe_sum_rc metal1 [expr {$xs - 0.2}] $cy0 [expr {$xs + 0.2}] $y1t
    } else {
      set xs [expr {$dx + $s * 0.65}]
      dfe_sum_rc metal1 [expr {$xs - 0.2}] $y0t [expr {$xs + 0.2}] $cy1
    }
    dfe_sum_via via1 $xs $yt
  }
  # ---------------- loads RLn / RLp (m=2: two kit cells each, 0.5 um apart) ----------------
  # in the free ends of row U, just above track A; bottom terminal (R1) = out, top (R2) = vcc.
  foreach {n dx} {RLn_a -19.4 RLn_b -16.5 RLp_a 17.4 RLp_b 14.5} {
    dfe_sum_kit rppd_w2_l1p08_b0 $n $dx 35.2
    lassign [kpin $n R1] x0 y0 x1 y1
    dfe_sum_ra metal1 $x0 $yA0 $x1 $y1
    dfe_sum_ra via1 [expr {$x0 + 0.2}] [expr {$yA - 0.2}] [expr {$x1 - 0.2}] [expr {$yA + 0.2}]
    lassign [kpin $n R2] x0 y0 x1 y1
    dfe_sum_ra metal1 $x0 $y0 $x1 40.8
  }
  # vcc rail over the loads and row U (1 um wide, full-width risers from the loads); the vcc pin
  # at the far left of the pin row, through 0.9 um via arrays (the cell's whole current).
  dfe_sum_rc metal1 -20.05 39.8 20.05 40.8
  dfe_sum_rc metal2 -20.0 39.85 -19.0 40.75
  dfe_sum_rc via1 -19.95 39.9 -19.05 40.25
  dfe_sum_rc via2 -19.95 40.4 -19.05 40.7
  dfe_sum_rc metal3 -20.0 40.35 -19.0 $H
  # out_n / out_p: straight up from track A between the two load cells to the pin row
  foreach s {-1 1} {
    set dx [expr {$s * 16.95}]
    dfe_sum_via via2 $dx $yA
    dfe_sum_rc metal3 [expr {$dx - 0.25}] $yA0 [expr {$dx + 0.25}] $H
  }
  # ---------------- tap emitters and bases ----------------
  # it2p (y 29.75-30.15, under track B) and it2n (32.6-33.0): Metal2 tracks fed by Metal2 stubs
  # from the emitter pads of row L (0.45 um away from C, clear of the collector stubs; the it2n
  # stubs of Q2B1 / Q2B2 pass outside the ends of track B). it2p runs 0.27 um above the Metal2
  # emitter pads of QM1 QM2 Q2A1 Q2A2 (their top at 29.48), 1.85 um wide, along more than 1 um of
  # each: the kit's M2.e asks 0.24 um beside a line wider than 0.39 um (M2.b's 0.21 is for narrow ones).
  set yP0 29.75; set yP1 30.15; set yP 29.95
  dfe_sum_rc metal2 -10.7 $yP0 10.7 $yP1
  dfe_sum_rc metal2 -17.4 32.6 17.4 33.0
  foreach {n dx row cn bn en} $npns {
    set s [expr {$dx < 0 ? -1 : 1}]
    set xe [expr {$dx + $s * 0.45}]
    if {$row eq "L" && $en eq "it2p"} { dfe_sum_rc metal2 [expr {$xe - 0.2}] 29.3 [expr {$xe + 0.2}] $yP1 }
    if {$row eq "L" && $en eq "it2n"} { dfe_sum_rc metal2 [expr {$xe - 0.2}] 29.3 [expr {$xe + 0.2}] 33.0 }
  }
  # row U: it1p joins the two inner emitter pads directly (Q1A1 - Q1A2, across C); it1n runs on
  # a Metal2 track above the base bars (y 37.97-38.37) from Q1B1 to Q1B2.
  set ypU 36.3
  dfe_sum_rc metal2 -2.6 [expr {$ypU - 0.3}] 2.6 [expr {$ypU + 0.3}]
  dfe_sum_rc metal2 -10.25 37.97 10.25 38.37
  dfe_sum_rm metal2 -10.25 36.9 -9.85 38.37
  # bases: the two bases of a tap pair's half are neighbours and are joined on Metal1; one
  # Metal3 wire each goes up to the pin row. QM1 / QM2 bases go out sideways to their own wire.
  dfe_sum_join metal1 [kpin Q2B1 B] [kpin Q2A1 B]
  dfe_sum_join metal1 [kpin Q2A2 B] [kpin Q2B2 B]
  dfe_sum_join metal1 [kpin Q1B1 B] [kpin Q1A1 B]
  dfe_sum_join metal1 [kpin Q1A2 B] [kpin Q1B2 B]
  lassign [kpin Q2B1 B] x0 y0 x1 y1
  set ybL [expr {($y0 + $y1) / 2}]
  lassign [kpin Q1B1 B] x0 y0 x1 y1
  set ybU [expr {($y0 + $y1) / 2}]
  dfe_sum_up -13.4 $ybL 0.58 $H
  dfe_sum_up 13.4 $ybL 0.58 $H
  dfe_sum_rm metal1 -5.25 [expr {$ybL - 0.12}] -4.3 [expr {$ybL + 0.12}]
  dfe_sum_up -5.0 $ybL 0.58 $H
  dfe_sum_up 5.0 $ybL 0.58 $H
  dfe_sum_up -6.7 $ybU -0.58 $H
  dfe_sum_up 6.7 $ybU -0.58 $H
  # it pins: it1p up from C, it1n from Q1B1's end of its track, it2p and it2n from the channel
  dfe_sum_via via2 0 $ypU
  dfe_sum_rc metal3 -0.25 [expr {$ypU - 0.25}] 0.25 $H
  dfe_sum_via via2 -10.05 38.17
  dfe_sum_rc metal3 -10.3 37.92 -9.8 $H
  dfe_sum_via via2 10.05 $yP
  dfe_sum_rc metal3 9.8 [expr {$yP - 0.25}] 10.3 $H
  dfe_sum_via via2 1.7 32.8
  dfe_sum_rc metal3 1.45 32.55 1.95 $H
  # ---------------- RB1..RB4 (rhigh 0.5 x 40 um) along the two sides ----------------
  foreach {n dx} {RB2 -21.4 RB1 -22.9 RB3 20.9 RB4 22.4} { dfe_sum_kit rhigh_w0p5_l40_b0 $n $dx 0.81 }
  # top band: track a (41.1-41.6) to the inner resistors, track b (42.05-42.55) to the outer
  dfe_sum_rc metal2 -21.4 41.1 -9.8 41.6
  dfe_sum_rc metal2 -22.9 42.05 0.25 42.55
  dfe_sum_rc metal2 9.8 41.1 21.4 41.6
  dfe_sum_rc metal2 1.45 42.05 22.9 42.55
  dfe_sum_via via2 -10.05 41.35
  dfe_sum_via via2 0 42.3
  dfe_sum_via via2 10.05 41.35
  dfe_sum_via via2 1.7 42.3
  foreach {n yt} {RB2 41.35 RB1 42.3 RB3 41.35 RB4 42.3} {
    lassign [kpin $n R2] x0 y0 x1 y1
    dfe_sum_ra metal1 $x0 $y0 $x1 [expr {$yt + 0.25}]
    dfe_sum_ra via1 [expr {$x0 + 0.03}] [expr {$yt - 0.2}] [expr {$x1 - 0.03}] [expr {$yt + 0.2}]
  }
  # bottom ends on Metal1 to the vss rail
  dfe_sum_rm metal1 -22.88 0.4 -20.3 0.66
  # ---------------- Re1 / Re2 / Rt ----------------
  dfe_sum_kit rppd_w4_l1p85_b0 Re1 -5.35 22.5
  dfe_sum_kit rppd_w4_l1p85_b0 Re2 1.35 22.5
  dfe_sum_kit rppd_w4_l1p26_b0 Rt -2.0 19.6
  # emitter leads em1 / em2: Metal2 straight down from the pad to the top terminal of Re
  lassign [kpin Re1 R2] x0 y0 x1 y1
  dfe_sum_rm metal1 -3.75 $y0 -2.95 25.25
  dfe_sum_rm metal2 -3.75 24.75 -2.95 28.3
  dfe_sum_rm via1 -3.55 24.8 -3.15 25.2
  # et: both lower Re terminals and the upper Rt terminal
  dfe_sum_join metal1 [kpin Re1 R1] [kpin Re2 R1]
  lassign [kpin Rt R2] x0 y0 x1 y1
  lassign [kpin Re1 R1] u0 v0 u1 v1
  dfe_sum_ra metal1 $x0 $y0 $x1 $v1
  # ---------------- tail: MT (w 5 x 42 fingers) and MD (2 fingers) ----------------
  # row MA (y 15.475, gate contacts below): MT 10 | MD 1 | MT 10;
  # row MB (y 9.475, gate contacts above): MT 11 | MD 1 | MT 11. MD's fingers are on C.
  # Between the rows: one Metal1 gate bar (ib) and a Metal2 source strap (vss); drains go up (MA)
  # and down (MB) on Metal1 to a dt strap each; the two dt straps meet over Metal3 at both ends.
  set yMA 15.475
  set yMB 9.475
  set pA {w 5 l 1 m 1 topc 0 botc 1 viagate 0}
  set pB {w 5 l 1 m 1 topc 1 botc 0 viagate 0}
  dfe_sum_mos MT_1 -8.29 $yMA nf 10 {*}$pA
  dfe_sum_mos MD_1 0 $yMA nf 1 {*}$pA
  dfe_sum_mos MT_2 8.29 $yMA nf 10 {*}$pA
  dfe_sum_mos MT_3 -8.98 $yMB nf 11 {*}$pB
  dfe_sum_mos MD_2 0 $yMB nf 1 {*}$pB
  dfe_sum_mos MT_4 8.98 $yMB nf 11 {*}$pB
  # diffusion columns (pitch 1.38 um) of each device: net of even / odd columns (nf 1: of column
  # 0 / 1): S = vss (Metal2 column on to the source strap), D = dt (Metal1 on to the dt strap),
  # I = ib (MD's drain: Metal1 on to the gate bar).
  set p 1.38
  foreach {dx nf row kinds} {
    -8.29 10 A {S D} 8.29 10 A {S D} 0 1 A {I S}
    -8.98 11 B {S D} 8.98 11 B {D S} 0 1 B {S I}
  } {
    for {set i 0} {$i <= $nf} {incr i} {
      set xk [expr {$dx + ($i - $nf / 2.0) * $p}]
      set k [lindex $kinds [expr {$i % 2}]]
      if {$row eq "A"} {
        switch $k {
          S { dfe_sum_rc metal2 [expr {$xk - 0.1}] 12.5 [expr {$xk + 0.1}] 13.2 }
          D { dfe_sum_rc metal1 [expr {$xk - 0.15}] 17.9 [expr {$xk + 0.15}] 18.5 }
          I { dfe_sum_rc metal1 [expr {$xk - 0.15}] 12.5 [expr {$xk + 0.15}] 13.3 }
        }
      } else {
        switch $k {
          S { dfe_sum_rc metal2 [expr {$xk - 0.1}] 11.75 [expr {$xk + 0.1}] 12.45 }
          D { dfe_sum_rc metal1 [expr {$xk - 0.15}] 6.5 [expr {$xk + 0.15}] 7.05 }
          I { dfe_sum_rc metal1 [expr {$xk - 0.15}] 11.7 [expr {$xk + 0.15}] 12.5 }
        }
      }
    }
  }
  dfe_sum_rc metal1 -16.4 12.02 16.4 12.93
  dfe_sum_rc metal2 -18.8 12.225 18.8 12.725
  dfe_sum_rc metal1 -17.9 18.3 17.9 18.8
  dfe_sum_rc metal1 -17.9 6.15 17.9 6.65
  # dt from Rt's lower terminal down to the MA strap (full terminal width)
  lassign [kpin Rt R1] x0 y0 x1 y1
  dfe_sum_ra metal1 $x0 18.3 $x1 $y1
  # the two dt straps joined at both ends (Metal3, 0.8 wide, via arrays: half the tail current
  # each), the vss strap down to the rail at both ends (Metal2)
  dfe_sum_rm metal2 -17.9 18.3 -17.1 19.4
  dfe_sum_rm via1 -17.85 18.35 -17.15 18.75
  dfe_sum_rm via2 -17.85 18.95 -17.15 19.35
  dfe_sum_rm metal2 -17.9 5.5 -17.1 6.65
  dfe_sum_rm via1 -17.85 6.2 -17.15 6.6
  dfe_sum_rm via2 -17.85 5.55 -17.15 5.95
  dfe_sum_rm metal3 -17.9 5.5 -17.1 19.4
  dfe_sum_rm metal2 -18.8 1.45 -18.3 24.45
  # ib: down from its pin at C-1.7 to MD_1's drain column (which is joined to the gate bar)
  dfe_sum_rc metal3 -1.95 15.2 -1.45 $H
  dfe_sum_rc metal3 -1.95 15.2 -0.44 15.8
  dfe_sum_rc metal2 -0.94 15.25 -0.44 15.75
  dfe_sum_via via2 -0.69 15.5
  # ---------------- vss rail and substrate taps ----------------
  dfe_sum_rc metal1 -20.4 0.3 20.4 2.3
  dfe_sum_rc psd -20.0 0.4 20.0 1.2
  dfe_sum_rc psc -19.9 0.55 19.9 1.05
  dfe_sum_rc metal2 -20.4 1.45 20.4 2.3
  dfe_sum_ra metal3 0 0 $W 2.3
  foreach a {1 7 13 19} { dfe_sum_rm via1 [expr {-$a - 1.0}] 1.55 [expr {-$a}] 2.2 }
  foreach a {4 10 16} { dfe_sum_rm via2 [expr {-$a - 1.0}] 1.55 [expr {-$a}] 2.2 }
  dfe_sum_rc via1 -0.5 1.55 0.5 2.2
  # taps also up both sides of the tail and in a strip under row L (both sides of Re / Rt): the
  # npns get substrate ties a few um away; joined to the rail on Metal1 and through the vss
  # Metal2 columns (drawn up to the strip).
  dfe_sum_rm metal1 -19.9 0.3 -19.1 24.45
  dfe_sum_rm psd -19.8 0.4 -19.2 24.35
  dfe_sum_rm psc -19.7 0.55 -19.3 24.2
  dfe_sum_rm metal1 -19.9 23.55 -6.2 24.45
  dfe_sum_rm psd -19.8 23.65 -6.3 24.35
  dfe_sum_rm psc -19.7 23.8 -6.4 24.2
  dfe_sum_rm via1 -18.75 23.8 -18.35 24.2
  # ---------------- pins (Metal3, 1 x 1 um) ----------------
  foreach {name dx} {
    vcc -19.5 out_n -16.95 t2_p -13.4 it1n -10.05 t1_p -6.7 in_p -5.0 ib -1.7 it1p 0
    it2n 1.7 in_n 5.0 t1_n 6.7 it2p 10.05 t2_n 13.4 out_p 16.95
  } {
    pinlabel $name metal3 [dfe_sum_g [expr {$c + $dx - 0.5}]] [dfe_sum_g $pin0] [dfe_sum_g [expr {$c + $dx + 0.5}]] [dfe_sum_g $H]
  }
  pinlabel vss metal3 [dfe_sum_g [expr {$c - 0.5}]] 0.75 [dfe_sum_g [expr {$c + 0.5}]] 1.75
}

# ================================================================ tap_dac
# tap_dac: 6-bit signed current-steering DAC (IHP SG13G2), drawn by explicit placements.
# All geometry data lives in the global array tap_dac_g; every proc is named tap_dac_*.
#
# Floorplan (y grows upwards, all um, origin at the lower left, 46.65 x 45 with the
# thick-oxide marker of the right tie column):
#   y 44..45   pins on Metal3 along the top edge (vss is the top of the left Metal3 rail)
#   y 38.3     one row of sg13g2 standard cells: [xipd xis xis2] then per bit k a trio
#              [xn_k xi_k xp_k]
#   y 25.8..37.3  four rows (H0 top .. H3 bottom) of hv NMOS steering switches, split in
#              zones misc (XHNX, the cascode XHC, XMpass/XMpd), b0, b1, b2, b3, b4.  Each
#              zone sits right under its own standard-cell trio, so every gate wire is one
#              straight vertical Metal3 line.
#   y 0..25.35 the current-source array: XM0, XMS0..4 and XMSX as 4 rows x 31 fingers
#              (w=2 l=1: 29 real fingers and an end dummy at each side), common gate g,
#              source vss.  Rows r0..r3 are point-symmetric (r3 = r0 rotated by 180 deg,
#              r2 = r1 rotated, with x0 and xx swapped in the rotated rows), so every source
#              (and the reference XM0 = xr) has its centroid at the array centre; inside a
#              row the units are interdigitated.  The end dummies have D = G = S (vss, or the
#              x_k of the single-drain finger next to them) so LVS drops them.
# Wires: Metal1 vertical stubs on every source/drain, Metal2 horizontal tracks (in the array
# a channel of 6 drain tracks next to each row; in a switch row it_p, x_k, it_n over the
# diffusion), Metal3 vertical lines between blocks.  Metal4 and up are not used.
# it_p / it_n symmetry: the switch strips alternate N..N (H0, H2) and P..P (H1, H3, b0), so
# both nets get the same number of nodes (XHNX's two it_n nodes are the schematic's own
# asymmetry); in every row the it_p (bottom) and it_n (top) tracks are equally long, and the
# two Metal3 risers are equally long and side by side, up to adjacent pins.  Extracted wiring
# capacitance: it_p 51.0 fF, it_n 51.3 fF.
# Wire widths: 0.3 um everywhere (one 0.19 cut per via, 0.055 of metal around it; currents are
# small); pd's line is 0.22 to pass 0.24 from pdb's line under xipd.

# ---------------------------------------------------------------- small helpers
proc tap_dac_r {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }
proc tap_dac_rect {layer x0 y0 x1 y1} {
  rect $layer [tap_dac_r $x0] [tap_dac_r $y0] [tap_dac_r $x1] [tap_dac_r $y1]
}
# a via (via1/via2) centred at x y: its two metals w x h (0.3 x 0.3 by default) and Magic's
# via box 0.1 smaller (the GDS cut is 0.19 square, centred: 0.055 of metal around it)
proc tap_dac_via {layer x y {w 0.3} {h 0.3}} {
  set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer]
  foreach l $m { tap_dac_rect $l [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] }
  set vw [expr {max(0.2, $w - 0.1) / 2}]; set vh [expr {max(0.2, $h - 0.1) / 2}]
  tap_dac_rect $layer [expr {$x - $vw}] [expr {$y - $vh}] [expr {$x + $vw}] [expr {$y + $vh}]
}
# Metal1 -> Metal3 stack at x y: via1 (Metal1 w1 wide), a 0.4 x 0.4 Metal2 pad (M2.d), via2
proc tap_dac_stack {x y {w1 0.3} {w2 0.3}} {
  tap_dac_via via1 $x $y $w1 0.3
  tap_dac_via via2 $x $y $w2 0.3
  tap_dac_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# a vertical Metal3 line of width w centred on x
proc tap_dac_m3v {x y0 y1 {w 0.3}} {
  tap_dac_rect metal3 [expr {$x - $w/2}] [expr {min($y0,$y1)}] [expr {$x + $w/2}] [expr {max($y0,$y1)}]
}
# p+ substrate tie (vss) with contacts and Metal1 over the whole rectangle
proc tap_dac_ptap {x0 y0 x1 y1 {hv 0}} {
  set d [expr {$hv ? "hvpsd" : "psd"}]
  set c [expr {$hv ? "hvpsc" : "psc"}]
  tap_dac_rect $d [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  tap_dac_rect $c [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
  tap_dac_rect metal1 $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------- one diffusion strip
# A strip of n-1 gates (length lg) between n source/drain nodes; end nodes 0.34 wide,
# inner nodes 0.38 (contact 0.16 + 2 x 0.11 to the gates).  Diffusion height w from yd.
# Paints diffusion, gates (0.18 end caps), one contact column per node and a 0.3 wide
# Metal1 stub over it.  Records tap_dac_g(name,c,i) (stub centre), tap_dac_g(name,g,i)
# {gx0 gx1}, tap_dac_g(name,x0/x1).
proc tap_dac_strip {name dev x0 yd w lg n} {
  set diff [expr {$dev eq "hv" ? "hvndiff" : "ndiff"}]
  set cont [expr {$dev eq "hv" ? "hvndc" : "ndc"}]
  set x $x0
  for {set i 0} {$i < $n} {incr i} {
    set wd [expr {($i == 0 || $i == $n - 1) ? 0.34 : 0.38}]
    set nx($i) [list $x [expr {$x + $wd}]]
    set x [expr {$x + $wd}]
    if {$i < $n - 1} {
      set ::tap_dac_g($name,g,$i) [list $x [expr {$x + $lg}]]
      set x [expr {$x + $lg}]
    }
  }
  set x1 $x
  set ::tap_dac_g($name,x0) $x0
  set ::tap_dac_g($name,x1) $x1
  set ::tap_dac_g($name,yd) $yd
  set ::tap_dac_g($name,w) $w
  set ::tap_dac_g($name,n) $n
  tap_dac_rect $diff $x0 $yd $x1 [expr {$yd + $w}]
  for {set i 0} {$i < $n - 1} {incr i} {
    lassign $::tap_dac_g($name,g,$i) gx0 gx1
    tap_dac_rect poly $gx0 [expr {$yd - 0.18}] $gx1 [expr {$yd + $w + 0.18}]
  }
  for {set i 0} {$i < $n} {incr i} {
    lassign $nx($i) a b
    if {$i == 0} { set c [expr {$a + 0.15}] } elseif {$i == $n - 1} { set c [expr {$b - 0.15}] } else { set c [expr {($a + $b) / 2.0}] }
    set ::tap_dac_g($name,c,$i) $c
    tap_dac_rect $cont [expr {$c - 0.08}] [expr {$yd + 0.07}] [expr {$c + 0.08}] [expr {$yd + $w - 0.07}]
    tap_dac_rect metal1 [expr {$c - 0.15}] [expr {$yd + 0.02}] [expr {$c + 0.15}] [expr {$yd + $w - 0.02}]
  }
}

# hv gate i contacted above (side top) or below (side bot) the diffusion: poly pad 0.45 x 0.3,
# contact 0.16, and the gate bus Metal1 is drawn by the caller at y [w+0.22, w+0.52] (top)
# or [-0.52, -0.22] (bottom) relative to the strip.
proc tap_dac_hvpad {name i side} {
  lassign $::tap_dac_g($name,g,$i) gx0 gx1
  set yd $::tap_dac_g($name,yd); set w $::tap_dac_g($name,w)
  set gc [expr {($gx0 + $gx1) / 2.0}]
  if {$side eq "top"} {
    tap_dac_rect poly $gx0 [expr {$yd + $w}] $gx1 [expr {$yd + $w + 0.51}]
    tap_dac_rect pc [expr {$gc - 0.08}] [expr {$yd + $w + 0.28}] [expr {$gc + 0.08}] [expr {$yd + $w + 0.44}]
  } else {
    tap_dac_rect poly $gx0 [expr {$yd - 0.51}] $gx1 $yd
    tap_dac_rect pc [expr {$gc - 0.08}] [expr {$yd - 0.44}] [expr {$gc + 0.08}] [expr {$yd - 0.28}]
  }
}
proc tap_dac_hvbus {name side x0 x1} {
  set yd $::tap_dac_g($name,yd); set w $::tap_dac_g($name,w)
  if {$side eq "top"} {
    tap_dac_rect metal1 $x0 [expr {$yd + $w + 0.22}] $x1 [expr {$yd + $w + 0.52}]
    return [expr {$yd + $w + 0.37}]
  }
  tap_dac_rect metal1 $x0 [expr {$yd - 0.52}] $x1 [expr {$yd - 0.22}]
  return [expr {$yd - 0.37}]
}
# lv thin gate (l=0.13) with a 0.3 x 0.3 poly/Metal1 pad 0.2 off the diffusion; returns its centre
proc tap_dac_lvpad {name i side} {
  set yd $::tap_dac_g($name,yd); set w $::tap_dac_g($name,w)
  lassign $::tap_dac_g($name,g,$i) gx0 gx1
  set gc [expr {($gx0 + $gx1) / 2.0}]
  if {$side eq "top"} {
    tap_dac_rect poly $gx0 [expr {$yd + $w}] $gx1 [expr {$yd + $w + 0.2}]
    set y [expr {$yd + $w + 0.35}]
  } else {
    tap_dac_rect poly $gx0 [expr {$yd - 0.2}] $gx1 $yd
    set y [expr {$yd - 0.35}]
  }
  tap_dac_rect poly [expr {$gc - 0.15}] [expr {$y - 0.15}] [expr {$gc + 0.15}] [expr {$y + 0.15}]
  tap_dac_rect pc [expr {$gc - 0.08}] [expr {$y - 0.08}] [expr {$gc + 0.08}] [expr {$y + 0.08}]
  tap_dac_rect metal1 [expr {$gc - 0.15}] [expr {$y - 0.15}] [expr {$gc + 0.15}] [expr {$y + 0.15}]
  list $gc $y
}

# ---------------------------------------------------------------- current-source array
# Geometry of the array (see the floorplan): finger pitch 1.38, rows of 31 gates.
set ::tap_dac_g(ax0) 1.9
set ::tap_dac_g(ayd) {4.4 7.1 16.6 19.3}
# channel side of each row: -1 = tracks below the row (r0, r2), +1 = above (r1, r3)
set ::tap_dac_g(adir) {-1 1 -1 1}
# drain tracks of a channel, nearest to the diffusion first (x0 and xx share the last one)
set ::tap_dac_g(atracks) {{x4 x3 x2 xr x1 x0} {x4 x3 x2 xr x1 xx} {x4 x3 x2 xr x1 x0} {x4 x3 x2 xr x1 xx}}
# vss rails (Metal1 over p+ ties): bottom, between r1/r2, top
set ::tap_dac_g(arails) {{0.3 0.9} {12.55 13.15} {24.75 25.35}}

# The 14 two-finger drain slots of rows r0 and r1 (4 = x4, 3 = x3, 2 = x2, R = xr, 1 = x1,
# X = xx, 0 = x0); r0 ends with a single x0 finger on the right, r1 starts with a single x1
# finger on the left.  r3 and r2 are r0 and r1 rotated by 180 degrees with x0 <-> xx.
# Per row: x4 6 pairs, x3 3; x2 2/1, xr 2/3, x1 1/single, x0/xx 1: sums 48 24 12 20 6 3 3.
# Centroids: xr, x1..x4 exactly at the array centre; x0 and xx (3 units each) mirror each
# other, 0.46 um left/right of it and 0.68 um above/below (r1's xx pair sits in slot 10 for that).
proc tap_dac_rownets {} {
  set code {4 x4 3 x3 2 x2 R xr 1 x1 X xx 0 x0}
  set s0 {4 3 4 R 2 4 1 3 4 2 R 4 3 4}
  set s1 {3 4 R 4 2 4 R 4 3 4 X R 4 3}
  # r0: E(vss) | dummy | S D S D ... D S | x0 single | dummy | E(x0)
  set r0 {vss vss}
  foreach s $s0 { lappend r0 [dict get $code $s] vss }
  lappend r0 x0 x0
  # r1: E(x1) | dummy | x1 single | S D S ... D S | dummy | E(vss)
  set r1 {x1 x1 vss}
  foreach s $s1 { lappend r1 [dict get $code $s] vss }
  lappend r1 vss
  set swap {x0 xx xx x0}
  set r2 {}; foreach n [lreverse $r1] { lappend r2 [expr {[dict exists $swap $n] ? [dict get $swap $n] : $n}] }
  set r3 {}; foreach n [lreverse $r0] { lappend r3 [expr {[dict exists $swap $n] ? [dict get $swap $n] : $n}] }
  list $r0 $r1 $r2 $r3
}

proc tap_dac_array {} {
  set x0 $::tap_dac_g(ax0)
  set rows [tap_dac_rownets]
  foreach r {0 1 2 3} {
    set nets [lindex $rows $r]
    set yd [lindex $::tap_dac_g(ayd) $r]
    set dir [lindex $::tap_dac_g(adir) $r]
    set name a$r
    tap_dac_strip $name lv $x0 $yd 2.0 1.0 [llength $nets]
    set xe $::tap_dac_g($name,x1)
    set tracks [lindex $::tap_dac_g(atracks) $r]
    # channel tracks: Metal2 0.3 wide on a 0.52 pitch, 0.3 off the diffusion
    foreach t $tracks j {0 1 2 3 4 5} {
      if {$dir < 0} { set yc [expr {$yd - 0.45 - 0.52 * $j}] } else { set yc [expr {$yd + 2.45 + 0.52 * $j}] }
      set ::tap_dac_g(a$r,t,$t) $yc
      tap_dac_rect metal2 [expr {$x0 - 0.1}] [expr {$yc - 0.15}] [expr {$xe + 0.1}] [expr {$yc + 0.15}]
    }
    # the vss rail this row's sources run to
    set rail [expr {$r == 0 ? 0 : ($r == 3 ? 2 : 1)}]
    lassign [lindex $::tap_dac_g(arails) $rail] ry0 ry1
    # stubs: sources to the rail, drains to their own track
    set i 0
    foreach n $nets {
      set c $::tap_dac_g($name,c,$i)
      if {$n eq "vss"} {
        if {$dir < 0} { tap_dac_rect metal1 [expr {$c - 0.15}] $ry1 [expr {$c + 0.15}] [expr {$yd + 0.1}] } else { tap_dac_rect metal1 [expr {$c - 0.15}] [expr {$yd + 1.9}] [expr {$c + 0.15}] $ry0 }
      } else {
        set yc $::tap_dac_g(a$r,t,$n)
        if {$dir < 0} { tap_dac_rect metal1 [expr {$c - 0.15}] [expr {$yc - 0.15}] [expr {$c + 0.15}] [expr {$yd + 0.1}] } else { tap_dac_rect metal1 [expr {$c - 0.15}] [expr {$yd + 1.9}] [expr {$c + 0.15}] [expr {$yc + 0.15}] }
        tap_dac_via via1 $c $yc
      }
      incr i
    }
  }
  # end dummies: gates 0 and 30 of every row are cut off the bar and tied, on the channel
  # side, to both their neighbours (vss at a source end, x_k at a single-drain end), so each
  # dummy has D = G = S and LVS drops it; they keep the same poly/diffusion surroundings for
  # the outer real fingers.
  foreach r {0 1 2 3} {
    set yd [lindex $::tap_dac_g(ayd) $r]
    set dir [lindex $::tap_dac_g(adir) $r]
    foreach {gi na nb} {0 0 1 30 30 31} {
      lassign $::tap_dac_g(a$r,g,$gi) a b
      set gc [expr {($a + $b) / 2.0}]
      if {$dir < 0} { set yp [expr {$yd - 0.44}]; tap_dac_rect poly $a [expr {$yp - 0.15}] $b $yd } else { set yp [expr {$yd + 2.44}]; tap_dac_rect poly $a [expr {$yd + 2.0}] $b [expr {$yp + 0.15}] }
      tap_dac_rect pc [expr {$gc - 0.08}] [expr {$yp - 0.08}] [expr {$gc + 0.08}] [expr {$yp + 0.08}]
      tap_dac_rect metal1 [expr {$::tap_dac_g(a$r,c,$na) - 0.15}] [expr {$yp - 0.15}] [expr {$::tap_dac_g(a$r,c,$nb) + 0.15}] [expr {$yp + 0.15}]
    }
  }
  # gate bars shared by r0/r1 and r2/r3 (real fingers 1..29): poly 0.3 tall, 0.2 off both
  # diffusions, a contact row and a Metal1 bus over it
  foreach {ra rb} {0 1 2 3} {
    set yb [expr {[lindex $::tap_dac_g(ayd) $ra] + 2.2}]
    set gx0 [lindex $::tap_dac_g(a$ra,g,1) 0]
    set gx1 [lindex $::tap_dac_g(a$ra,g,29) 1]
    tap_dac_rect poly $gx0 $yb $gx1 [expr {$yb + 0.3}]
    for {set i 1} {$i < 30} {incr i} {
      lassign $::tap_dac_g(a$ra,g,$i) a b
      tap_dac_rect poly $a [expr {$yb - 0.2}] $b [expr {$yb + 0.5}]
    }
    tap_dac_rect pc [expr {$gx0 + 0.07}] [expr {$yb + 0.07}] [expr {$gx1 - 0.07}] [expr {$yb + 0.23}]
    tap_dac_rect metal1 $gx0 [expr {$yb + 0.02}] $gx1 [expr {$yb + 0.28}]
    set ::tap_dac_g(gbus,$ra) [expr {$yb + 0.15}]
  }
  # vss: three rails and two side columns, p+ ties under all of them
  set xr0 0.3; set xr1 [expr {$::tap_dac_g(a0,x1) + 0.5}]
  set ::tap_dac_g(xring1) [expr {$xr1 + 1.0}]
  foreach rl $::tap_dac_g(arails) {
    lassign $rl y0 y1
    tap_dac_ptap $xr0 $y0 $::tap_dac_g(xring1) $y1
  }
  lassign [lindex $::tap_dac_g(arails) 0] yb0
  lassign [lindex $::tap_dac_g(arails) 2] - yb1
  tap_dac_ptap $xr1 $yb0 $::tap_dac_g(xring1) $yb1
}

# ---------------------------------------------------------------- switch rows (hv NMOS)
# Rows H0..H3 (diffusion 1.5 = the finger width of w=3 ng=2), pitch 3.0.  Tracks over the
# diffusion: it_p at +0.23, the zone's x_k at +0.75, it_n at +1.27.  Gate buses: the gp_k
# fingers are contacted above, the gn_k fingers below.
set ::tap_dac_g(hyd) {35.3 32.3 29.3 26.3}
# zones: name start, and for bits: rows used, gates per strip, strip offset in the zone
set ::tap_dac_g(zs) {misc 1.9 b0 8.1 b1 13.38 b2 18.66 b3 23.94 b4 31.58}
set ::tap_dac_g(zrows) {b0 {0} b1 {0 1} b2 {0 1 2 3} b3 {0 1 2 3} b4 {0 1 2 3}}
set ::tap_dac_g(zgates) {b0 4 b1 4 b2 4 b3 8 b4 16}
set ::tap_dac_g(zoff) {b0 0.83 b1 0.83 b2 0.83 b3 0 b4 0}
proc tap_dac_zs {z} { dict get $::tap_dac_g(zs) $z }
# Metal3 columns of a bit zone: gn_k, x_k, gp_k (gn/gp under the trio's nor2 outputs)
proc tap_dac_col {z what} { expr {[tap_dac_zs $z] + [dict get {gn 1.02 x 2.9 gp 4.77 code 0.515} $what]} }

proc tap_dac_switches {} {
  set rowx {}
  foreach k {0 1 2 3 4} {
    set z b$k
    set zs [tap_dac_zs $z]
    set ng [dict get $::tap_dac_g(zgates) $z]
    set x0 [expr {$zs + [dict get $::tap_dac_g(zoff) $z]}]
    foreach q [dict get $::tap_dac_g(zrows) $z] {
      set yd [lindex $::tap_dac_g(hyd) $q]
      set name s${k}_$q
      # nodes N X P X N ... N (one period = gn gp gp gn) in rows H0/H2, P X N X P ... P in
      # H1/H3 and in b0's only strip: over the whole cell it_p and it_n get the same number
      # of nodes but one (XHNX's two it_n nodes are the schematic's own asymmetry)
      set pp [expr {$q % 2 == 1 || $k == 0}]
      lassign [expr {$pp ? {it_p it_n} : {it_n it_p}}] ne nm
      set nets {}
      for {set p 0} {$p < $ng / 4} {incr p} { lappend nets $ne x$k $nm x$k }
      lappend nets $ne
      tap_dac_strip $name hv $x0 $yd 1.5 0.45 [llength $nets]
      set x1 $::tap_dac_g($name,x1)
      for {set i 0} {$i < $ng} {incr i} {
        set outer [expr {$i % 4 == 0 || $i % 4 == 3}]
        tap_dac_hvpad $name $i [expr {$outer != $pp ? "bot" : "top"}]
      }
      set ytop [tap_dac_hvbus $name top $x0 [expr {max($x1, $zs + 4.97)}]]
      set ybot [tap_dac_hvbus $name bot [expr {min($x0, $zs + 0.82)}] $x1]
      set i 0
      foreach n $nets {
        set dy [expr {$n eq "it_p" ? 0.23 : ($n eq "it_n" ? 1.27 : 0.75)}]
        tap_dac_via via1 $::tap_dac_g($name,c,$i) [expr {$yd + $dy}]
        incr i
      }
      tap_dac_rect metal2 [expr {$x0 - 0.1}] [expr {$yd + 0.6}] [expr {$x1 + 0.1}] [expr {$yd + 0.9}]
      # taps of the zone's Metal3 lines: gate stacks on both buses, x_k via2 on its track
      tap_dac_stack [tap_dac_col $z gn] $ybot
      tap_dac_stack [tap_dac_col $z gp] $ytop
      tap_dac_via via2 [tap_dac_col $z x] [expr {$yd + 0.75}]
      dict lappend rowx $q $x0 $x1
    }
  }
  # XHNX (it_n, sgn, xx): 2 fingers in H0 of the misc zone, right of XHC's gate pads; its
  # gate bus reaches left to the sgn line under xis2.Y
  set yd [lindex $::tap_dac_g(hyd) 0]
  tap_dac_strip hx hv 6.4 $yd 1.5 0.45 3
  foreach i {0 1} { tap_dac_hvpad hx $i top }
  set ::tap_dac_g(sgn_y) [tap_dac_hvbus hx top [expr {$::tap_dac_g(sgn_x) - 0.15}] $::tap_dac_g(hx,x1)]
  tap_dac_via via1 $::tap_dac_g(hx,c,0) [expr {$yd + 1.27}]
  tap_dac_via via1 $::tap_dac_g(hx,c,1) [expr {$yd + 0.75}]
  tap_dac_via via1 $::tap_dac_g(hx,c,2) [expr {$yd + 1.27}]
  tap_dac_rect metal2 6.3 [expr {$yd + 0.6}] [expr {$::tap_dac_g(hx,x1) + 0.1}] [expr {$yd + 0.9}]
  tap_dac_via via2 $::tap_dac_g(xx_x) [expr {$yd + 0.75}]
  dict lappend rowx 0 6.4 $::tap_dac_g(hx,x1)
  # it_p and it_n tracks of each row: the same extent for both (symmetry)
  foreach q {0 1 2 3} {
    set xs [dict get $rowx $q]
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    set yd [lindex $::tap_dac_g(hyd) $q]
    tap_dac_rect metal2 $a [expr {$yd + 0.08}] $b [expr {$yd + 0.38}]
    tap_dac_rect metal2 $a [expr {$yd + 1.12}] $b [expr {$yd + 1.42}]
    tap_dac_via via2 $::tap_dac_g(itp_x) [expr {$yd + 0.23}]
    tap_dac_via via2 $::tap_dac_g(itn_x) [expr {$yd + 1.27}]
  }
}

# ---------------------------------------------------------------- bias: XHC, XMpass, XMpd
# XHC (4 hv fingers w=5, source xr outside) left in the misc zone between H1 and H2; the
# thin pass/pulldown pair (iref | pdb | g | pd | vss) below it, 1 um clear of thick oxide.
proc tap_dac_bias {} {
  tap_dac_strip hc hv 2.5 29.6 5.0 0.45 5
  foreach i {0 1 2 3} { tap_dac_hvpad hc $i top }
  set ::tap_dac_g(pdb_y) [tap_dac_hvbus hc top 2.5 $::tap_dac_g(hc,x1)]
  foreach i {0 1 2 3 4} net {xr iref xr iref xr} {
    tap_dac_via via1 $::tap_dac_g(hc,c,$i) [dict get {xr 32.65 iref 31.15} $net]
  }
  tap_dac_rect metal2 2.4 31.0 [expr {$::tap_dac_g(hc,x1) + 0.1}] 31.3
  tap_dac_rect metal2 2.4 32.5 [expr {$::tap_dac_g(hc,x1) + 0.1}] 32.8
  tap_dac_via via2 $::tap_dac_g(iref_x) 31.15
  tap_dac_via via2 $::tap_dac_g(xr_x) 32.65
  tap_dac_stack $::tap_dac_g(pdb_x) $::tap_dac_g(pdb_y)
  # XMpass (iref_in, pdb, g) and XMpd (g, pd, vss) on one thin-oxide strip
  set yd 27.3
  tap_dac_strip bp lv 3.0 $yd 1.0 0.13 3
  lassign [tap_dac_lvpad bp 0 bot] gx gy
  tap_dac_via via1 $gx $gy
  tap_dac_rect metal2 [expr {$::tap_dac_g(pdb_x) - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
  tap_dac_via via2 $::tap_dac_g(pdb_x) $gy
  set ::tap_dac_g(pdb_y0) $gy
  lassign [tap_dac_lvpad bp 1 top] gx gy
  tap_dac_via via1 $gx $gy
  tap_dac_rect metal2 [expr {$::tap_dac_g(pd_x) - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
  tap_dac_via via2 $::tap_dac_g(pd_x) $gy 0.22 0.3
  set ::tap_dac_g(pd_y0) $gy
  # iref_in: drain stub up, Metal2 over to the iref line
  set c $::tap_dac_g(bp,c,0)
  tap_dac_rect metal1 [expr {$c - 0.15}] [expr {$yd + 0.9}] [expr {$c + 0.15}] [expr {$yd + 2.05}]
  tap_dac_via via1 $c [expr {$yd + 1.9}]
  tap_dac_rect metal2 [expr {$c - 0.15}] [expr {$yd + 1.75}] [expr {$::tap_dac_g(iref_x) + 0.15}] [expr {$yd + 2.05}]
  tap_dac_via via2 $::tap_dac_g(iref_x) [expr {$yd + 1.9}]
  set ::tap_dac_g(iref_y0) [expr {$yd + 1.9}]
  # g: stack on the middle node, the g line comes up from the array
  tap_dac_stack $::tap_dac_g(bp,c,1) [expr {$yd + 0.5}]
  set ::tap_dac_g(g_y1) [expr {$yd + 0.5}]
  # vss: source stub straight down to the top rail of the array
  set c $::tap_dac_g(bp,c,2)
  tap_dac_rect metal1 [expr {$c - 0.15}] [lindex $::tap_dac_g(arails) 2 1] [expr {$c + 0.15}] [expr {$yd + 0.1}]
}

# ---------------------------------------------------------------- standard cells
# One row at y = tap_dac_g(ys): [xipd xis xis2] at x 1.9, then per bit the trio [xn_k xi_k xp_k] at
# the zone start.  Wiring inside the row (y relative to the row):
#   Metal2 y 0.25-0.55  sgn (xis2.Y -> every xp_k.B, jog down from the B pin)
#   Metal2 y 2.25-2.55  sb  (xis.Y  -> every xn_k.B, jog up from the B pin)
#   Metal1 bridges at the pin level: xi_k.Y -> xp_k.A, xis.Y -> xis2.A (abutting cells)
#   Metal3 at the pin level: code_k from its pin to xn_k.A and xi_k.A
#   outputs: gn_k from xn_k.Y (lower part), gp_k from xp_k.Y (upper part), straight down.
set ::tap_dac_g(ys) 38.3
proc tap_dac_std {cell inst x y} {
  box_um [tap_dac_r $x] [tap_dac_r $y] [tap_dac_r $x] [tap_dac_r $y]
  getcell $cell child 0 0
  identify $inst
}
proc tap_dac_cells {} {
  set y $::tap_dac_g(ys)
  tap_dac_std sg13g2_inv_1 xipd 1.9 $y
  tap_dac_std sg13g2_inv_1 xis 3.34 $y
  tap_dac_std sg13g2_inv_1 xis2 4.78 $y
  # pd in (xipd.A), pdb out (xipd.Y), code5 in (xis.A)
  tap_dac_stack 2.37 [expr {$y + 1.685}] 0.3 0.22
  tap_dac_stack 2.87 [expr {$y + 1.01}] 0.21 0.3
  tap_dac_stack 3.81 [expr {$y + 1.685}]
  # sb: xis.Y straight onto its track, and on Metal1 into xis2.A
  tap_dac_via via1 4.31 [expr {$y + 2.4}] 0.21 0.3
  tap_dac_rect metal1 4.195 [expr {$y + 1.56}] 5.405 [expr {$y + 1.81}]
  # sgn: xis2.Y down onto its track; the sgn line to XHNX starts there
  tap_dac_via via1 5.75 [expr {$y + 0.78}] 0.21 0.3
  tap_dac_rect metal2 5.6 [expr {$y + 0.25}] 5.9 [expr {$y + 0.93}]
  tap_dac_via via2 5.75 [expr {$y + 0.4}]
  foreach k {0 1 2 3 4} {
    set zs [tap_dac_zs b$k]
    tap_dac_std sg13g2_nor2_1 xn$k $zs $y
    tap_dac_std sg13g2_inv_1 xi$k [expr {$zs + 1.92}] $y
    tap_dac_std sg13g2_nor2_1 xp$k [expr {$zs + 3.36}] $y
    # code_k -> xn.A and xi.A
    tap_dac_stack [expr {$zs + 0.515}] [expr {$y + 1.685}]
    tap_dac_stack [expr {$zs + 2.39}] [expr {$y + 1.685}]
    tap_dac_rect metal3 [expr {$zs + 0.365}] [expr {$y + 1.535}] [expr {$zs + 2.54}] [expr {$y + 1.835}]
    # sb -> xn.B (up), sgn -> xp.B (down)
    tap_dac_via via1 [expr {$zs + 1.41}] [expr {$y + 1.685}]
    tap_dac_rect metal2 [expr {$zs + 1.26}] [expr {$y + 1.535}] [expr {$zs + 1.56}] [expr {$y + 2.55}]
    tap_dac_via via1 [expr {$zs + 4.77}] [expr {$y + 1.685}]
    tap_dac_rect metal2 [expr {$zs + 4.62}] [expr {$y + 0.25}] [expr {$zs + 4.92}] [expr {$y + 1.835}]
    # cb_k: xi.Y -> xp.A on Metal1
    tap_dac_rect metal1 [expr {$zs + 2.775}] [expr {$y + 1.56}] [expr {$zs + 4.04}] [expr {$y + 1.81}]
    # outputs
    tap_dac_stack [expr {$zs + 1.02}] [expr {$y + 1.01}]
    tap_dac_stack [expr {$zs + 4.77}] [expr {$y + 2.97}]
  }
  set zs4 [tap_dac_zs b4]
  tap_dac_rect metal2 5.6 [expr {$y + 0.25}] [expr {$zs4 + 4.92}] [expr {$y + 0.55}]
  tap_dac_rect metal2 4.205 [expr {$y + 2.25}] [expr {$zs4 + 1.56}] [expr {$y + 2.55}]
  # supply rails: VSS bridged to the left vss column, VDD out to the vdd pin
  tap_dac_rect metal1 0.3 [expr {$y - 0.22}] [expr {$zs4 + 5.28}] [expr {$y + 0.22}]
  tap_dac_rect metal1 1.9 [expr {$y + 3.56}] 44.1 [expr {$y + 4.0}]
}

# ---------------------------------------------------------------- pins
# A pin is a 1 x 1 Metal3 square on the top edge; a via2 and a short Metal2 piece take it down
# to its line, which starts 0.55 under the square (no other Metal3 within 0.5 of a pin).
proc tap_dac_pin {name px {col ""} {w 0.3}} {
  set H $::tap_dac_g(H)
  if {$col eq ""} { set col $px }
  pinlabel $name metal3 [tap_dac_r [expr {$px - 0.5}]] [tap_dac_r [expr {$H - 1.0}]] [tap_dac_r [expr {$px + 0.5}]] [tap_dac_r $H]
  tap_dac_via via2 $px [expr {$H - 0.5}]
  tap_dac_rect metal2 [expr {$px - 0.15}] [expr {$H - 1.85}] [expr {$px + 0.15}] [expr {$H - 0.35}]
  if {$col != $px} {
    tap_dac_rect metal2 [expr {min($px, $col) - 0.15}] [expr {$H - 1.85}] [expr {max($px, $col) + 0.15}] [expr {$H - 1.55}]
  }
  tap_dac_via via2 $col [expr {$H - 1.7}] $w 0.3
  expr {$H - 1.55}
}

# ---------------------------------------------------------------- the cell
proc draw_tap_dac {} {
  load tap_dac -silent
  set ::tap_dac_g(H) 45.0
  # Metal3 columns of the misc zone (see the floorplan): pd, pdb, g, code5, iref_in, xr, sgn, xx
  array set ::tap_dac_g {pd_x 2.37 pdb_x 2.87 g_x 3.66 code5_x 3.81 iref_x 4.65 xr_x 5.35 sgn_x 5.75 xx_x 6.85 itp_x 39.7 itn_x 41.25}
  tap_dac_array
  tap_dac_switches
  tap_dac_bias
  tap_dac_cells
  set ys $::tap_dac_g(ys)
  # vss: left column (p+ tie, Metal1) from the bottom rail up to the cell row's VSS rail, a
  # 1 um Metal3 rail over it (the vss pin is its top), stacks every 3 um; right hv tie column
  tap_dac_ptap 0.3 0.3 1.3 [expr {$ys - 0.6}]
  tap_dac_rect metal1 0.3 [expr {$ys - 0.6}] 1.3 [expr {$ys + 0.22}]
  tap_dac_rect metal3 0 0 1.3 $::tap_dac_g(H)
  tap_dac_rect metal1 0 0 1.3 [expr {$ys + 0.22}]
  tap_dac_rect metal1 0 0 $::tap_dac_g(xring1) 0.9
  for {set y 1.0} {$y < $ys} {set y [expr {$y + 3.0}]} { tap_dac_stack 0.8 $y }
  pinlabel vss metal3 0.3 [expr {$::tap_dac_g(H) - 1.0}] 1.3 $::tap_dac_g(H)
  tap_dac_ptap 45.48 26.0 46.48 37.6 1
  tap_dac_rect metal1 45.48 25.35 46.48 26.0
  # Metal3 lines of the bit zones
  foreach k {0 1 2 3 4} {
    set z b$k
    set rows [dict get $::tap_dac_g(zrows) $z]
    set ql [lindex $rows end]
    set ydl [lindex $::tap_dac_g(hyd) $ql]
    set top [tap_dac_pin code$k [tap_dac_col $z code]]
    tap_dac_m3v [tap_dac_col $z code] [expr {$ys + 1.535}] $top
    tap_dac_m3v [tap_dac_col $z gn] [expr {$ys + 1.16}] [expr {$ydl - 0.52}]
    tap_dac_m3v [tap_dac_col $z gp] [expr {$ys + 3.12}] [expr {$ydl + 1.72}]
    set lo 1e9
    foreach r {0 1 2 3} {
      if {[info exists ::tap_dac_g(a$r,t,x$k)]} {
        tap_dac_via via2 [tap_dac_col $z x] $::tap_dac_g(a$r,t,x$k)
        set lo [expr {min($lo, $::tap_dac_g(a$r,t,x$k))}]
      }
    }
    tap_dac_m3v [tap_dac_col $z x] [expr {$lo - 0.15}] [expr {[lindex $::tap_dac_g(hyd) 0] + 0.9}]
  }
  # misc zone lines
  set top [tap_dac_pin pd 2.37 $::tap_dac_g(pd_x) 0.22]
  tap_dac_m3v $::tap_dac_g(pd_x) [expr {$::tap_dac_g(pd_y0) - 0.15}] $top 0.22
  tap_dac_m3v $::tap_dac_g(pdb_x) [expr {$::tap_dac_g(pdb_y0) - 0.15}] [expr {$ys + 1.16}]
  set top [tap_dac_pin code5 4.0 $::tap_dac_g(code5_x)]
  tap_dac_m3v $::tap_dac_g(code5_x) [expr {$ys + 1.535}] $top
  set top [tap_dac_pin iref_in 5.6 $::tap_dac_g(iref_x)]
  tap_dac_m3v $::tap_dac_g(iref_x) [expr {$::tap_dac_g(iref_y0) - 0.15}] $top
  tap_dac_stack $::tap_dac_g(sgn_x) $::tap_dac_g(sgn_y)
  tap_dac_m3v $::tap_dac_g(sgn_x) [expr {$::tap_dac_g(sgn_y) - 0.15}] [expr {$ys + 0.55}]
  foreach {net col} [list xr $::tap_dac_g(xr_x) xx $::tap_dac_g(xx_x)] {
    set lo 1e9
    foreach r {0 1 2 3} {
      if {[info exists ::tap_dac_g(a$r,t,$net)]} {
        tap_dac_via via2 $col $::tap_dac_g(a$r,t,$net)
        set lo [expr {min($lo, $::tap_dac_g(a$r,t,$net))}]
      }
    }
    set hi [expr {$net eq "xr" ? 32.8 : [lindex $::tap_dac_g(hyd) 0] + 0.9}]
    tap_dac_m3v $col [expr {$lo - 0.15}] $hi
  }
  foreach ra {0 2} { tap_dac_stack $::tap_dac_g(g_x) $::tap_dac_g(gbus,$ra) }
  tap_dac_m3v $::tap_dac_g(g_x) [expr {$::tap_dac_g(gbus,0) - 0.15}] [expr {$::tap_dac_g(g_y1) + 0.15}]
  # it_p / it_n: two equal lines side by side from H3 up to adjacent pins
  set y0 [expr {[lindex $::tap_dac_g(hyd) 3] + 0.08}]
  set top [tap_dac_pin it_p $::tap_dac_g(itp_x)]
  tap_dac_m3v $::tap_dac_g(itp_x) $y0 $top
  set top [tap_dac_pin it_n $::tap_dac_g(itn_x)]
  tap_dac_m3v $::tap_dac_g(itn_x) $y0 $top
  # vdd: pin, Metal2 straight down onto the VDD rail
  set H $::tap_dac_g(H)
  pinlabel vdd metal3 43.3 [expr {$H - 1.0}] 44.3 $H
  tap_dac_via via2 43.8 [expr {$H - 0.5}]
  tap_dac_rect metal2 43.65 [expr {$ys + 3.63}] 43.95 [expr {$H - 0.35}]
  tap_dac_via via1 43.8 [expr {$ys + 3.78}]
}

# ================================================================ tap_sel
# tap_sel: the tap-1 selector of dfe_half (schematic cells/tap_sel.sch, netlist build/cells/tap_sel.spice).
#
# Floorplan, 65.0 x 49.7 um (y grows upwards; Xc = 32.5 is the cell's vertical centre line):
#
#   top edge   pins  sel ib ....... b_p out_n a_p | a_n out_p b_n  vcc      (Metal3 islands, y 49.0)
#              vcc Metal1 rail (0.8 wide: both pairs' tail current); loads R2 (out_n) / R1 (out_p) at
#              Xc -/+ 7.1, straight above the collectors they load
#   HBTs       Q3 Q1 | Q2 Q4 at Xc -10.65 -3.55 | +3.55 +10.65: the a pair (tap-1 feedback, the critical
#              path) is the inner pair, mirrored about Xc, so a_p/a_n and out_p/out_n run straight up to
#              their pins (a: ~11 um, out: ~7 um) and the two halves of every net are mirror images.
#              Collectors up (towards loads and out pins), bases down; each HBT gets the same base pad.
#              eA: one Metal2 bar between the Q1/Q2 emitters, tapped on Xc; eB: Metal2 drops on the inner
#              side of Q3/Q4 and a Metal3 line under the bases (eA's Metal3 line runs left to RB1,
#              eB's right to RB2)
#   tails      RtA (left of Xc) and RtB (right), mirrored; MCA (left) and MCB (right) mirrored beside
#              them, drains to the tails, sources down the cA / cB tracks; p+ tap strip under them
#   array      MA/MB: 2 rows x 9 units (nf=2, w=5 per finger, l=2), checkerboard A/B: A and B have the
#              same centroid in x (the array is mirrored about Xc), and 5/4 vs 4/5 units per row in y
#   bottom     SWA (left) ... MPI MNI | MD SWD ... SWB (right); MD is the array's unit, under its centre;
#              selb / sel / vcg Metal3 lines above them, vdd and vss Metal3 rails below (vss also Metal1
#              with p+ taps; inner vss Metal1 columns with taps at both sides of the array, LU.b)
#   edges      RB1 (eA bleed) and RG2 (vcg to vss) on the left, RB2 (eB bleed) and RG1 (vcc to vcg) on
#              the right: the long rhigh bodies stand upright along the sides; vcc comes down the right
#              edge to RG1
#   corner     CG (cap_cmim, Metal5/MIM/TopMetal1) over the bottom-left corner (x 0.3..15.6,
#              y 0.3..13.5): the only thing of the cell above Metal3, as a MIM cap exists only between
#              Metal5 and TopMetal1 in SG13G2.
#
# Layer use: Metal1 device-local, gate bars, taps, vcc rail; Metal2 mostly vertical (side tracks sA cA
# vcg ib sel on the left, sB cB vcg on the right); Metal3 mostly horizontal lines, plus the input runs
# over the HBTs. Every signal pin is a Metal3 island fed by a via2 from Metal2 underneath, so that no
# other Metal3 comes within 0.5 um of it.
#
# Magic's gencell (magic::gencell) changes the edit cell and misnames instances in a -dnull session,
# so the MOS and MIM cells are built here with the kit's own _defaults/_check/_draw procedures
# (tap_sel_gen) and placed with getcell through the prelude's kit word.

# ---------------------------------------------------------------- helpers
proc tap_sel_g {v} { expr {round($v * 200.0) / 200.0} }
proc tap_sel_r {layer x0 y0 x1 y1} {
  set a [tap_sel_g [expr {min($x0,$x1)}]]; set b [tap_sel_g [expr {min($y0,$y1)}]]
  set c [tap_sel_g [expr {max($x0,$x1)}]]; set d [tap_sel_g [expr {max($y0,$y1)}]]
  box values ${a}um ${b}um ${c}um ${d}um
  paint $layer
}
# a square contact of 0.3 um centred at x y (Magic paints the metals on both sides)
proc tap_sel_v {layer x y {h 0.15}} { tap_sel_r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# Metal1 -> Metal3 stack; its Metal2 grown to 0.4 x 0.4 (M2.d: 0.144 um2 at least)
proc tap_sel_v12 {x y} {
  tap_sel_v via1 $x $y; tap_sel_v via2 $x $y
  tap_sel_r metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# Metal3 -> Metal5 stack (Metal4 pad 0.4 x 0.4, M4.d)
proc tap_sel_v34 {x y} {
  tap_sel_v via3 $x $y; tap_sel_v via4 $x $y
  tap_sel_r metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# vertical / horizontal wire of width wd centred on a line
proc tap_sel_wv {layer x y0 y1 {wd 0.3}} { tap_sel_r $layer [expr {$x-$wd/2.0}] $y0 [expr {$x+$wd/2.0}] $y1 }
proc tap_sel_wh {layer y x0 x1 {wd 0.5}} { tap_sel_r $layer $x0 [expr {$y-$wd/2.0}] $x1 [expr {$y+$wd/2.0}] }

# build one device cell with the kit's generator code (no instance, no dialog); cached per parameters
proc tap_sel_gen {dev args} {
  set p [magic::gencell_defaults $dev sg13g2 [dict create {*}$args]]
  catch {set p [sg13g2::${dev}_check $p]}
  set g ${dev}_[magic::get_gencell_hash $p]
  if {![info exists ::tap_sel_DEF($g)]} {
    cellname create $g
    pushstack $g
    sg13g2::${dev}_draw $p
    property library sg13g2
    property gencell $dev
    property parameters $p
    popstack
    set ::tap_sel_DEF($g) 1
  }
  return $g
}

# MOS local geometry (generator origin = device centre; topc 1 botc 0): stripe i = 0..nf
proc tap_sel_mosp {inst w l nf} { set ::tap_sel_MOS($inst) [list $w $l $nf] }
proc tap_sel_sx {inst i} {
  lassign $::tap_sel_MOS($inst) w l nf
  expr {($i - $nf / 2.0) * ($l + 0.38)}
}
# a local rectangle of an instance in the edit cell
proc tap_sel_lr {inst x0 y0 x1 y1} {
  lassign $::PLACED($inst) cell x y orient
  xfrect $orient $x $y [list $x0 $y0 $x1 $y1]
}
# centre x of stripe i, and the y span of its Metal1 (m1) or Metal2 (m2) in the edit cell
proc tap_sel_stripe {inst i layer} {
  lassign $::tap_sel_MOS($inst) w l nf
  set sx [tap_sel_sx $inst $i]
  set yc -0.095
  if {$layer eq "m1"} { set e 0.07; set hw 0.15 } else { set e 0.03; set hw 0.1 }
  tap_sel_lr $inst [expr {$sx-$hw}] [expr {$yc-$w/2.0+$e}] [expr {$sx+$hw}] [expr {$yc+$w/2.0-$e}]
}
# gate bar (Metal1 of the poly contacts, all fingers joined: conn_gates 1)
proc tap_sel_gbar {inst} {
  lassign $::tap_sel_MOS($inst) w l nf
  set yc -0.095
  if {$nf == 1} { set hx 0.13 } else { set hx [expr {$nf / 2.0 * ($l + 0.38)}] }
  tap_sel_lr $inst -$hx [expr {$yc+$w/2.0+0.14}] $hx [expr {$yc+$w/2.0+0.30}]
}
proc tap_sel_cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }

# an island pin: Metal3 square of 1 um over a via2, fed by Metal2 from below (top y of the M2 = pin centre)
proc tap_sel_pin {name x yc} {
  tap_sel_v via2 $x $yc
  pinlabel $name metal3 [tap_sel_g [expr {$x-0.5}]] [tap_sel_g [expr {$yc-0.5}]] [tap_sel_g [expr {$x+0.5}]] [tap_sel_g [expr {$yc+0.5}]]
}

# ---------------------------------------------------------------- the cell
proc draw_tap_sel {} {
  load tap_sel -silent
  # the device cells (the generator pushes into each and pops back to tap_sel)
  set dU  [tap_sel_gen sg13_lv_nmos w 5 l 2 nf 2 m 1 topc 1 botc 0 conn_gates 1 viagate 0 guard 0]
  set dMC [tap_sel_gen sg13_hv_nmos w 5 l 0.45 nf 12 m 1 topc 1 botc 0 conn_gates 1 viagate 0 guard 0]
  set dSW [tap_sel_gen sg13_lv_nmos w 4 l 0.13 nf 8 m 1 topc 1 botc 0 conn_gates 1 viagate 0 guard 0]
  set dN1 [tap_sel_gen sg13_lv_nmos w 4 l 0.13 nf 1 m 1 topc 1 botc 0 viagate 0 guard 0]
  set dP2 [tap_sel_gen sg13_lv_pmos w 4 l 0.13 nf 2 m 1 topc 1 botc 0 conn_gates 1 viagate 0 guard 0]
  set dCG [tap_sel_gen cap_cmim w 12 l 12]
  load tap_sel
  box values 0 0 0 0

  # ---- the grid (see the floorplan above)
  set Xc 32.5
  set W  [expr {2.0 * $Xc}]         ;# outline symmetric about Xc
  set H  49.7
  set P  7.1                     ;# HBT pitch (pSD rings 0.4 apart, pSD.b)
  set pu 5.4                     ;# mirror unit pitch
  # side tracks (Metal2 verticals), measured from Xc
  set tS 24.75 ; set tC 25.45 ; set tG 26.15 ; set tIB 26.85 ; set tSEL 27.55
  set tRing 28.35                ;# inner vss Metal1 verticals (0.5 wide)
  set xRB  29.65                 ;# rhigh RB origin offset (body 0.5 wide)
  set xRG  31.05                 ;# rhigh RG body side nearest the centre (SalBlock 0.5 from RB, Sal.b)

  # y levels
  set yVss 0.7 ; set yVdd 2.3          ;# rail centres (vss Metal1+Metal3 1.0 tall, vdd Metal3 1.0 tall)
  set yBd  5.0                         ;# bottom band device centres
  set yDb  7.8                         ;# switch drain bars (Metal2)
  set ySelb 8.45 ; set ySel 9.35 ; set yVcg 10.25
  set yR1 15.3 ; set yR0 23.6          ;# array rows (row 1 mirrored in y)
  set yTn 27.15 ; set yTf 28.05        ;# channel T lines (near: cA, far: cB)
  set yBn 11.95 ; set yBf 11.15        ;# channel B lines (near: cA, far: cB)
  set yMa 19.9 ; set yMb 19.0          ;# channel M lines (sA upper, sB lower)
  set yTap 29.2                        ;# p+ tap strip centre (1.0 tall)
  set yMC 33.15                        ;# cascode centres
  set yDd 36.55                        ;# cascode drain bars (Metal2)
  set yRt 30.7                         ;# tail resistor origins (RtA, RtB side by side)
  set yEa 36.3 ; set yEb 37.2          ;# eA / eB Metal3 lines
  set yQ 39.6                          ;# HBT centres
  set yL [expr {$yQ + 4.89}]           ;# load resistor origins
  set yVcc [expr {$yQ + 8.0}]          ;# vcc Metal1 rail centre (0.8 tall)
  set yPin [expr {$yQ + 9.4}]          ;# pin centres

  # ================================================================ HBT core
  # Q1/Q2 (input a, the tap-1 feedback) are the inner pair, mirrored about Xc; Q3/Q4 (input b) outside.
  # Collectors up towards the loads and the out pins, bases down: every HBT gets the same base pad.
  set qx [dict create Q3 [expr {$Xc-1.5*$P}] Q1 [expr {$Xc-0.5*$P}] Q2 [expr {$Xc+0.5*$P}] Q4 [expr {$Xc+1.5*$P}]]
  dict for {q x} $qx { kit npn13G2_nx1 $q $x $yQ }
  foreach q {Q3 Q1 Q2 Q4} {
    set x [dict get $qx $q]
    # base pad: Metal1 tongue under the base bar, via1+via2, Metal3 up to the pin row
    tap_sel_r metal1 [expr {$x-0.25}] [expr {$yQ-1.75}] [expr {$x+0.25}] [expr {$yQ-1.02}]
    tap_sel_v12 $x [expr {$yQ-1.45}]
  }
  # input pins: Metal3 straight up over the HBT, then Metal2 under the pin (island pins)
  foreach {q pin} {Q3 b_p Q1 a_p Q2 a_n Q4 b_n} {
    set x [dict get $qx $q]
    tap_sel_wv metal3 $x [expr {$yQ-1.6}] [expr {$yVcc-0.55}] 0.4
    tap_sel_v via2 $x [expr {$yVcc-0.75}]
    tap_sel_wv metal2 $x [expr {$yVcc-0.9}] [expr {$yPin+0.15}]
    tap_sel_pin $pin $x $yPin
  }
  # emitters: eA on one Metal2 bar joining Q1 and Q2 (symmetric about Xc), taken down on Xc; the bar is
  # as tall as the emitter pads (1.55 um) so that it adds no resistance that could differ between halves
  set q1 [dict get $qx Q1]; set q2 [dict get $qx Q2]; set q3 [dict get $qx Q3]; set q4 [dict get $qx Q4]
  tap_sel_r metal2 [expr {$q1+0.9}] [expr {$yQ-0.785}] [expr {$q2-0.9}] [expr {$yQ+0.77}]
  # eB: a Metal2 drop from each outer emitter (on the side towards Xc), then Metal3 across
  tap_sel_r metal2 [expr {$q3+0.55}] $yEb [expr {$q3+0.925}] [expr {$yQ-0.7}]
  tap_sel_r metal2 [expr {$q4-0.925}] $yEb [expr {$q4-0.55}] [expr {$yQ-0.7}]
  tap_sel_v via2 [expr {$q3+0.74}] $yEb
  tap_sel_v via2 [expr {$q4-0.74}] $yEb
  # collectors: Metal1 bar (0.49 wide: a whole pair's current can flow in one side) over both collector
  # bars of a side, up to its load
  tap_sel_r metal1 [expr {$q3-0.925}] [expr {$yQ+1.01}] [expr {$q1+0.925}] [expr {$yQ+1.5}]
  tap_sel_r metal1 [expr {$q2-0.925}] [expr {$yQ+1.01}] [expr {$q4+0.925}] [expr {$yQ+1.5}]
  # loads: R2 (out_n) at Xc-P, R1 (out_p) at Xc+P, both straight above the collector bars
  kit rppd_w2_l1p92_b0 R2 [expr {$Xc-$P-1.0}] $yL
  kit rppd_w2_l1p92_b0 R1 [expr {$Xc+$P-1.0}] $yL
  foreach {r pin sx} {R2 out_n -1 R1 out_p 1} {
    set x [expr {$Xc + $sx*$P}]
    lassign [kpin $r R1] a b c d
    tap_sel_r metal1 [expr {$x-0.5}] [expr {$yQ+1.2}] [expr {$x+0.5}] $d
    # the out pin straight above on Metal2 (no Metal2 between the HBTs there)
    tap_sel_v via1 $x [expr {$yQ+2.6}]
    tap_sel_wv metal2 $x [expr {$yQ+2.45}] [expr {$yPin+0.15}] 0.4
    tap_sel_pin $pin $x $yPin
    # vcc: top terminal up into the vcc rail
    lassign [kpin $r R2] a b c d
    tap_sel_r metal1 $a $b $c [expr {$yVcc+0.4}]
  }
  # vcc rail (Metal1, under the Metal2 pin feeds), to the right edge where it drops to RG1
  set xVccV [expr {$Xc + $xRG + 0.93}]   ;# over RG1's outer terminal
  tap_sel_r metal1 [expr {$Xc-$P-1.0}] [expr {$yVcc-0.4}] [expr {$xVccV+0.15}] [expr {$yVcc+0.4}]
  tap_sel_v via1 [expr {$Xc+14.5}] $yVcc
  tap_sel_wv metal2 [expr {$Xc+14.5}] [expr {$yVcc-0.15}] [expr {$yPin+0.15}]
  tap_sel_pin vcc [expr {$Xc+14.5}] $yPin

  # ================================================================ tails
  # RtA (left) and RtB (right) side by side, mirrored about Xc: dA runs left to MCA, dB right to MCB
  kit rppd_w2_l4p35_b0 RtA [expr {$Xc-2.8}] $yRt
  kit rppd_w2_l4p35_b0 RtB [expr {$Xc+0.8}] $yRt
  # eA: Metal2 from the middle of the emitter bar straight down Xc, then onto RtA's top terminal;
  # a Metal3 branch to RB1
  lassign [kpin RtA R2] a b c d
  set yt [expr {($b+$d)/2.0}]
  tap_sel_r metal2 [expr {$Xc-0.3}] [expr {$yt-0.15}] [expr {$Xc+0.3}] [expr {$yQ-0.7}]
  tap_sel_r metal2 [expr {$c-1.3}] [expr {$yt-0.15}] $Xc [expr {$yt+0.15}]
  tap_sel_v via1 [expr {$c-0.3}] $yt
  tap_sel_v via1 [expr {$c-1.0}] $yt
  tap_sel_r metal2 [expr {$Xc-1.65}] [expr {$yEa-0.2}] [expr {$Xc}] [expr {$yEa+0.2}]
  tap_sel_v via2 [expr {$Xc-1.45}] $yEa
  # eB: Metal3 line between the two drops (and on to RB2), down onto RtB's top terminal
  tap_sel_wh metal3 $yEb [expr {$q3+0.55}] [expr {$Xc+$xRB+0.4}] 0.5
  lassign [kpin RtB R2] a b c d
  set xb [expr {($a+$c)/2.0}]
  tap_sel_wv metal3 $xb $yt $yEb 0.5
  tap_sel_v12 $xb $yt
  # dA / dB: bottom terminals out sideways on Metal1, via1, Metal2 up to the cascodes' drain bars
  lassign [kpin RtA R1] a b c d
  tap_sel_r metal1 [expr {$a-0.85}] $b $c $d
  tap_sel_v via1 [expr {$a-0.55}] [expr {($b+$d)/2.0}]
  tap_sel_wv metal2 [expr {$a-0.55}] [expr {($b+$d)/2.0}] [expr {$yDd+0.2}]
  lassign [kpin RtB R1] a b c d
  tap_sel_r metal1 $a $b [expr {$c+0.85}] $d
  tap_sel_v via1 [expr {$c+0.55}] [expr {($b+$d)/2.0}]
  tap_sel_wv metal2 [expr {$c+0.55}] [expr {($b+$d)/2.0}] [expr {$yDd+0.2}]

  # ================================================================ cascodes
  # MCA left, MCB right, mirrored; sources (odd stripes) joined by a Metal1 bar underneath and taken to
  # the cA/cB tracks; drains (even stripes) up over the gate bar to a Metal2 bar towards the centre.
  foreach {m sx} {MCA -1 MCB 1} {
    set x [expr {$Xc + $sx*19.0}]
    kit $dMC $m $x $yMC
    tap_sel_mosp $m 5 0.45 12
    set ub [expr {$yMC-2.9}]
    for {set i 1} {$i <= 11} {incr i 2} {
      lassign [tap_sel_stripe $m $i m1] a b c d
      tap_sel_r metal1 $a [expr {$ub-0.15}] $c $b
    }
    set xs0 [tap_sel_cx [tap_sel_stripe $m 1 m1]]; set xs1 [tap_sel_cx [tap_sel_stripe $m 11 m1]]
    set xt [expr {$Xc + $sx*$tC}]
    tap_sel_r metal1 $xt [expr {$ub-0.15}] [expr {$sx < 0 ? $xs1+0.15 : $xs0-0.15}] [expr {$ub+0.15}]
    tap_sel_v via1 $xt $ub
    for {set i 0} {$i <= 12} {incr i 2} {
      lassign [tap_sel_stripe $m $i m2] a b c d
      tap_sel_r metal2 $a $d $c [expr {$yDd+0.2}]
    }
    set xd0 [tap_sel_cx [tap_sel_stripe $m 0 m2]]; set xd1 [tap_sel_cx [tap_sel_stripe $m 12 m2]]
    if {$sx < 0} {
      tap_sel_r metal2 [expr {$xd0-0.1}] [expr {$yDd-0.2}] [expr {$Xc-3.18}] [expr {$yDd+0.2}]
    } else {
      tap_sel_r metal2 [expr {$Xc+3.18}] [expr {$yDd-0.2}] [expr {$xd1+0.1}] [expr {$yDd+0.2}]
    }
    # gate bar widened to 0.29 and run out to the vcg track
    lassign [tap_sel_gbar $m] a b c d
    set xg [expr {$Xc + $sx*$tG}]
    tap_sel_r metal1 [expr {$sx < 0 ? $xg-0.15 : $a}] $b [expr {$sx < 0 ? $c : $xg+0.15}] [expr {$b+0.29}]
    tap_sel_v via1 $xg [expr {$b+0.145}]
    tap_sel_wv metal2 $xg $yVcg [expr {$b+0.3}]
    tap_sel_v via2 $xg $yVcg
    # cA / cB track from channel B up to the source bar
    tap_sel_wv metal2 $xt [expr {$yBn-0.15}] [expr {$ub+0.15}]
  }
  # the cA track meets the near lines, the cB track the far ones
  tap_sel_v via2 [expr {$Xc-$tC}] $yBn
  tap_sel_v via2 [expr {$Xc-$tC}] $yTn
  tap_sel_r metal2 [expr {$Xc+$tC-0.15}] [expr {$yBf-0.15}] [expr {$Xc+$tC+0.15}] $yBn
  tap_sel_v via2 [expr {$Xc+$tC}] $yBf
  tap_sel_v via2 [expr {$Xc+$tC}] $yTf

  # ================================================================ mirror array MA/MB
  # checkerboard: unit (r, c) is MA where r+c is even. Row 0 upright (gate bar up, drains up to channel
  # T), row 1 mirrored (gate bar down, drains down to channel B); both rows' sources meet in channel M.
  # Sources of a unit are joined by a Metal1 bar (its two outer stripes); row 0 drops at x-1.19, row 1
  # rises at x+1.19, so the two rows' Metal2 never meet.
  set xA0 [expr {$Xc - 4*$pu}]
  for {set r 0} {$r < 2} {incr r} {
    set y [expr {$r == 0 ? $yR0 : $yR1}]
    set o [expr {$r == 0 ? "0" : "v"}]
    for {set c 0} {$c < 9} {incr c} {
      set u U${r}_$c
      set x [expr {$xA0 + $c*$pu}]
      kit $dU $u $x $y $o
      tap_sel_mosp $u 5 2 2
      set isA [expr {($r + $c) % 2 == 0}]
      # source bar (local y -3.05..-2.75) and the outer stripes down to it
      foreach i {0 2} {
        lassign [tap_sel_lr $u [expr {[tap_sel_sx $u $i]-0.15}] -2.9 [expr {[tap_sel_sx $u $i]+0.15}] -2.5] a b cc d
        tap_sel_r metal1 $a $b $cc $d
      }
      lassign [tap_sel_lr $u -2.53 -3.05 2.53 -2.75] a b cc d
      tap_sel_r metal1 $a $b $cc $d
      set ysb [expr {($b + $d) / 2.0}]
      set xs [expr {$r == 0 ? $x-1.19 : $x+1.19}]
      set yl [expr {$isA ? $yMa : $yMb}]
      tap_sel_v via1 $xs $ysb
      tap_sel_wv metal2 $xs [expr {min($ysb,$yl)-0.15}] [expr {max($ysb,$yl)+0.15}]
      tap_sel_v via2 $xs $yl
      # drain (centre stripe) to its line
      if {$r == 0} { set yd [expr {$isA ? $yTn : $yTf}] } else { set yd [expr {$isA ? $yBn : $yBf}] }
      lassign [tap_sel_stripe $u 1 m2] a b cc d
      tap_sel_r metal2 $a [expr {min($b,$yd-0.15)}] $cc [expr {max($d,$yd+0.15)}]
      tap_sel_v via2 $x $yd
      # gate bar widened to 0.29
      lassign [tap_sel_gbar $u] a b cc d
      if {$r == 0} { tap_sel_r metal1 $a $b $cc [expr {$b+0.29}] } else { tap_sel_r metal1 $a [expr {$d-0.29}] $cc $d }
    }
    # the row's gate bar runs out to the ib track
    lassign [tap_sel_gbar U${r}_8] a b cc d
    set xi [expr {$Xc-$tIB}]
    if {$r == 0} { set g0 $b; set g1 [expr {$b+0.29}] } else { set g0 [expr {$d-0.29}]; set g1 $d }
    tap_sel_r metal1 [expr {$xi-0.15}] $g0 $cc $g1
    tap_sel_v via1 $xi [expr {($g0+$g1)/2.0}]
    set ::tap_sel_G($r) [expr {($g0+$g1)/2.0}]
  }
  # lines (Metal3, 0.5 tall) of channels T, M and B
  set xa [expr {$Xc-$tC-0.15}] ; set xb [expr {$Xc+$tC+0.15}]
  tap_sel_wh metal3 $yTn $xa [expr {$xA0+8*$pu+0.25}]
  tap_sel_wh metal3 $yTf [expr {$xA0+$pu-0.25}] $xb
  tap_sel_wh metal3 $yBn $xa [expr {$xA0+7*$pu+0.25}]
  tap_sel_wh metal3 $yBf [expr {$xA0-0.25}] $xb
  tap_sel_wh metal3 $yMa [expr {$Xc-$tS-0.15}] [expr {$xA0+8*$pu+1.45}]
  tap_sel_wh metal3 $yMb [expr {$xA0-1.45}] [expr {$Xc+$tS+0.15}]
  # sA / sB tracks down to the switches' drain bars
  foreach sx {-1 1} yl [list $yMa $yMb] {
    set xt [expr {$Xc + $sx*$tS}]
    tap_sel_v via2 $xt $yl
    tap_sel_wv metal2 $xt [expr {$yDb-0.2}] [expr {$yl+0.15}]
  }
  # ib track: from its pin down to row 1's gate bar
  set xi [expr {$Xc-$tIB}]
  tap_sel_wv metal2 $xi [expr {$::tap_sel_G(1)-0.15}] [expr {$yPin+0.15}]
  tap_sel_pin ib $xi $yPin

  # ================================================================ bottom band
  # switches: drains (even stripes) up over the gate bar to a Metal2 bar meeting the s track, sources
  # (odd) straight down to the vss rail, gate bar out towards the centre and up to its line.
  foreach {m sx yg} [list SWA -1 $ySelb SWB 1 $ySel] {
    set x [expr {$Xc + $sx*20.0}]
    kit $dSW $m $x $yBd
    tap_sel_mosp $m 4 0.13 8
    for {set i 0} {$i <= 8} {incr i} {
      if {$i % 2 == 0} {
        lassign [tap_sel_stripe $m $i m2] a b c d
        tap_sel_r metal2 $a $d $c [expr {$yDb+0.2}]
      } else {
        lassign [tap_sel_stripe $m $i m1] a b c d
        tap_sel_r metal1 $a [expr {$yVss}] $c $b
      }
    }
    set xd0 [tap_sel_cx [tap_sel_stripe $m 0 m2]]; set xd1 [tap_sel_cx [tap_sel_stripe $m 8 m2]]
    set xt [expr {$Xc + $sx*$tS}]
    tap_sel_r metal2 [expr {$sx < 0 ? $xt-0.15 : $xd0-0.1}] [expr {$yDb-0.2}] [expr {$sx < 0 ? $xd1+0.1 : $xt+0.15}] [expr {$yDb+0.2}]
    lassign [tap_sel_gbar $m] a b c d
    set xg [expr {$sx < 0 ? $c+0.85 : $a-0.85}]
    tap_sel_r metal1 [expr {min($a,$xg-0.15)}] $b [expr {max($c,$xg+0.15)}] [expr {$b+0.29}]
    tap_sel_v via1 $xg [expr {$b+0.145}]
    tap_sel_wv metal2 $xg [expr {$b}] [expr {$yg+0.15}]
    tap_sel_v via2 $xg $yg
  }
  # MD: the same unit as the array, under its centre; drain tied to its gate, gate up to row 1's bar
  kit $dU MD $Xc $yBd
  tap_sel_mosp MD 5 2 2
  foreach i {0 2} {
    lassign [tap_sel_lr MD [expr {[tap_sel_sx MD $i]-0.15}] -2.9 [expr {[tap_sel_sx MD $i]+0.15}] -2.5] a b c d
    tap_sel_r metal1 $a $b $c $d
  }
  tap_sel_r metal1 {*}[tap_sel_lr MD -2.53 -3.05 2.53 -2.75]
  lassign [tap_sel_gbar MD] a b c d
  tap_sel_r metal1 $a $b $c [expr {$b+0.29}]
  set ygm [expr {$b+0.145}]
  lassign [tap_sel_stripe MD 1 m2] a b c d
  tap_sel_r metal2 $a $d $c [expr {$ygm+0.15}]
  tap_sel_v via1 $Xc $ygm
  tap_sel_v via1 [expr {$Xc+1.19}] $ygm
  tap_sel_wv metal2 [expr {$Xc+1.19}] [expr {$ygm-0.15}] [expr {$::tap_sel_G(1)+0.15}]
  tap_sel_v via1 [expr {$Xc+1.19}] $::tap_sel_G(1)
  # SWD: drain = MD's source (Metal2 link between the stripes), gate vdd, source vss
  set xw [expr {$Xc+4.0}]
  kit $dN1 SWD $xw $yBd
  tap_sel_mosp SWD 4 0.13 1
  lassign [tap_sel_stripe MD 2 m2] a b c d
  lassign [tap_sel_stripe SWD 0 m2] e f g h
  tap_sel_r metal2 $a [expr {$yBd-0.7}] $g [expr {$yBd-0.3}]
  lassign [tap_sel_stripe SWD 1 m1] a b c d
  tap_sel_r metal1 $a $yVss $c $b
  lassign [tap_sel_gbar SWD] a b c d
  tap_sel_r metal1 $a $b [expr {$c+0.85}] [expr {$b+0.29}]
  tap_sel_v via1 [expr {$c+0.7}] [expr {$b+0.145}]
  tap_sel_wv metal2 [expr {$c+0.7}] [expr {$yVdd-0.15}] [expr {$b+0.3}]
  tap_sel_v via2 [expr {$c+0.7}] $yVdd
  # inverter: MNI at Xc-4, MPI (two fingers of 4 um) at Xc-7.5 in an nwell with its n tap
  set xn [expr {$Xc-4.0}] ; set xp [expr {$Xc-7.5}]
  kit $dN1 MNI $xn $yBd
  tap_sel_mosp MNI 4 0.13 1
  kit $dP2 MPI $xp $yBd
  tap_sel_mosp MPI 4 0.13 2
  lassign [tap_sel_stripe MNI 1 m1] a b c d
  tap_sel_r metal1 $a $yVss $c $b
  foreach {m i} {MNI 0 MPI 0 MPI 2} {
    lassign [tap_sel_stripe $m $i m2] a b c d
    tap_sel_r metal2 $a $d $c [expr {$ySelb+0.15}]
    tap_sel_v via2 [tap_sel_cx [list $a $b $c $d]] $ySelb
  }
  foreach m {MNI MPI} {
    lassign [tap_sel_gbar $m] a b c d
    tap_sel_r metal1 $a $b [expr {$c+0.85}] [expr {$b+0.29}]
    tap_sel_v via1 [expr {$c+0.7}] [expr {$b+0.145}]
    tap_sel_wv metal2 [expr {$c+0.7}] [expr {$b}] [expr {$ySel+0.15}]
    tap_sel_v via2 [expr {$c+0.7}] $ySel
  }
  lassign [tap_sel_stripe MPI 1 m2] a b c d
  tap_sel_r metal2 $a [expr {$yVdd-0.15}] $c $b
  tap_sel_v via2 $xp $yVdd
  kit ntap1_1x1 NT1 [expr {$xp-2.5}] [expr {$yBd-0.5}]
  lassign [kpin NT1 T] a b c d
  tap_sel_r metal1 $a [expr {$yVdd-0.15}] $c $d
  tap_sel_v12 [expr {($a+$c)/2.0}] $yVdd
  tap_sel_r nwell [expr {$xp-2.75}] [expr {$yBd-2.41}] [expr {$xp+0.97}] [expr {$yBd+2.22}]
  # lines of the bottom band
  tap_sel_wh metal3 $ySelb [expr {$Xc-20.0+2.04+0.7}] [expr {$xn-0.1}]
  tap_sel_wh metal3 $ySel [expr {$Xc-$tSEL-0.15}] [expr {$Xc+20.0-2.04-0.7}]
  set xSel [expr {$Xc-$tSEL}]
  tap_sel_v via2 $xSel $ySel
  # sel track up to its pin (jogs left at the top so that the sel and ib pins keep apart)
  set xSelPin [expr {$Xc-29.6}]
  set yJog [expr {$yVcc-1.6}]
  tap_sel_wv metal2 $xSel [expr {$ySel-0.15}] [expr {$yJog+0.15}]
  tap_sel_r metal2 [expr {$xSelPin-0.15}] [expr {$yJog-0.15}] [expr {$xSel+0.15}] [expr {$yJog+0.15}]
  tap_sel_wv metal2 $xSelPin [expr {$yJog-0.15}] [expr {$yPin+0.15}]
  tap_sel_pin sel $xSelPin $yPin

  # ================================================================ edge resistors
  set yRes 2.07
  kit rhigh_w0p5_l40_b0 RB1 [expr {$Xc-$xRB-0.5}] $yRes
  kit rhigh_w0p5_l40_b0 RB2 [expr {$Xc+$xRB}] $yRes
  kit rhigh_w0p5_l46p66_b1 RG2 [expr {$Xc-$xRG-1.18}] 2.0
  kit rhigh_w0p5_l26p16_b1 RG1 [expr {$Xc+$xRG}] 2.0
  # RB1 / RB2: top (R2) = eA / eB, from their Metal3 line up a Metal2 riser over the body; bottom = vss
  foreach {rb yl} [list RB1 $yEa RB2 $yEb] {
    lassign [kpin $rb R2] a b c d
    set x [expr {($a+$c)/2.0}]; set yt [expr {($b+$d)/2.0}]
    tap_sel_v via2 $x $yl
    tap_sel_wv metal2 $x [expr {$yl-0.15}] [expr {$yt+0.15}]
    tap_sel_v via1 $x $yt
  }
  tap_sel_wh metal3 $yEa [expr {$Xc-$xRB-0.4}] [expr {$Xc-1.3}] 0.5
  foreach rb {RB1 RB2} {
    lassign [kpin $rb R1] a b c d
    tap_sel_r metal1 $a [expr {$yVss}] $c $d
  }
  # RG2: outer terminal vss, inner terminal vcg (Metal2 up over its own body to the vcg line)
  lassign [kpin RG2 R1] a b c d
  tap_sel_r metal1 $a [expr {$yVss}] $c $d
  lassign [kpin RG2 R2] a b c d
  set x [expr {($a+$c)/2.0}]
  tap_sel_v via1 $x [expr {($b+$d)/2.0}]
  tap_sel_wv metal2 $x [expr {($b+$d)/2.0-0.15}] [expr {$yVcg+0.15}]
  tap_sel_v via2 $x $yVcg
  # RG1: inner terminal vcg (same way), outer terminal vcc from the right-edge vcc track
  lassign [kpin RG1 R1] a b c d
  set x [expr {($a+$c)/2.0}]
  tap_sel_v via1 $x [expr {($b+$d)/2.0}]
  tap_sel_wv metal2 $x [expr {($b+$d)/2.0-0.15}] [expr {$yVcg+0.15}]
  tap_sel_v via2 $x $yVcg
  lassign [kpin RG1 R2] a b c d
  tap_sel_v via1 $xVccV [expr {($b+$d)/2.0}]
  tap_sel_wv metal2 $xVccV [expr {($b+$d)/2.0-0.15}] [expr {$yVcc+0.15}]
  tap_sel_v via1 $xVccV $yVcc
  # vcg line across the bottom band
  lassign [kpin RG2 R2] a b c d
  tap_sel_wh metal3 $yVcg [expr {$a}] [expr {$Xc+$xRG+0.5}]

  # ================================================================ CG (bottom-left corner)
  set xCG 6.9 ; set yCG 6.9
  kit $dCG CG $xCG $yCG
  # top plate (TopMetal1) out to the right onto a Metal5 island, down to the vcg line
  set xi [expr {$xCG+7.7}]
  tap_sel_r metal6 [expr {$xCG+5.0}] [expr {$yVcg-1.0}] [expr {$xi+1.0}] [expr {$yVcg+1.0}]
  tap_sel_r metal5 [expr {$xi-0.6}] [expr {$yVcg-0.6}] [expr {$xi+0.6}] [expr {$yVcg+0.6}]
  tap_sel_v via5 $xi $yVcg 0.31
  tap_sel_v34 $xi $yVcg
  # bottom plate (Metal5) down to the vss rail
  foreach x {3.0 6.9 10.8} {
    tap_sel_v34 $x $yVss
  }

  # ================================================================ vss: rails, taps
  tap_sel_r metal1 0.3 [expr {$yVss-0.5}] [expr {$W-0.3}] [expr {$yVss+0.5}]
  tap_sel_r metal3 0.3 [expr {$yVss-0.5}] [expr {$W-0.3}] [expr {$yVss+0.5}]
  for {set x [expr {$Xc-26.0}]} {$x <= $Xc+26.5} {set x [expr {$x+4.0}]} {
    kit ptap1_1x1 PT_b[expr {int($x*10)}] [expr {$x-0.5}] [expr {$yVss-0.5}]
    tap_sel_v12 [expr {$x+1.0}] $yVss
  }
  # vdd rail (Metal3)
  tap_sel_r metal3 [expr {$Xc-10.3}] [expr {$yVdd-0.5}] [expr {$Xc+5.4}] [expr {$yVdd+0.5}]
  # inner vss verticals with taps, and the tap strip over the array
  foreach sx {-1 1} {
    set x [expr {$Xc + $sx*$tRing}]
    tap_sel_r metal1 [expr {$x-0.25}] [expr {$yVss}] [expr {$x+0.25}] [expr {$yTap+0.5}]
    foreach y {6.0 14.0 22.0} {
      kit ptap1_1x1 PT_s[expr {$sx > 0 ? "r" : "l"}][expr {int($y)}] [expr {$x-0.5}] [expr {$y-0.5}]
    }
  }
  tap_sel_r metal1 [expr {$Xc-$tRing-0.25}] [expr {$yTap-0.5}] [expr {$Xc+$tRing+0.25}] [expr {$yTap+0.5}]
  for {set x [expr {$Xc-24.0}]} {$x <= $Xc+24.5} {set x [expr {$x+4.0}]} {
    if {abs($x-$Xc) < 2.5} continue
    kit ptap1_1x1 PT_t[expr {int($x*10)}] [expr {$x-0.5}] [expr {$yTap-0.5}]
  }

  # supply pins
  pinlabel vss metal3 [expr {$Xc+10.0}] [expr {$yVss-0.5}] [expr {$Xc+11.0}] [expr {$yVss+0.5}]
  pinlabel vdd metal3 [expr {$Xc-1.5}] [expr {$yVdd-0.5}] [expr {$Xc-0.5}] [expr {$yVdd+0.5}]

  # the outline (abutment box, written as prBoundary 189/4): lower-left at the origin, W x H
  # (the property is read in the current units: set internal units, 5 nm, for it)
  set un [units]
  units internal
  property FIXED_BBOX "0 0 [expr {round($W*200)}] [expr {round($H*200)}]"
  units {*}$un
}

# ================================================================ lat_in1
# lat_in1: the slicer's input switch (IHP SG13G2), drawn by explicit placements and wires.
#
# Floorplan (um, origin lower-left, W x H = 28.1 x 19.9):
#
#   y 18.9-19.9  pins on Metal3:  a_p out_p cm out_n a_n (mirror-symmetric about xc = 13.75),
#                cal and vdd at the upper right; vcc pin on the left strap, vss on the bottom rail.
#   centre       one vcc n-well (x 7.7-19.8):
#                  row C1 (lv): MSP | MCS1+MCS2 | MSN, mirrored about xc
#                  row C2 (hv): MPU+MPUC pair | MCP+MCN | MLC3+MLC4 pair, mirrored boxes about xc
#   left         R1 (vertical, vcc-vb), MPD in its own n-well tied to sa, MPDC in its own n-well
#                tied to sc (stacked, 1.8 um of p-well between the wells: NW.b1).
#   right        hv NMOS MLC1+MLC5 (one 2-finger series stack, gcs is the shared diffusion), MLC2,
#                the three cal inverters (vdd n-well) above them.
#   row A        RE (left) and R2 (right), lying horizontal, y 8.7-10.1.
#   bottom       QF (npn Nx=4) | QD1 | QD2 over the vss p+ tap rail (M1) and the vss Metal3 rail.
#   Metal5/TopMetal1: the three MIM caps CG (vg/vcc), CD1 (cd1/vss), CD2 (cald/vss) lie over the
#                npn row; their bottom plates are supplies, which shield the devices underneath.
#
# Signal symmetry: a_p/out_p and a_n/out_n are exact mirror images about x = xc (devices, vias,
# Metal2 bars and Metal3 drops).  MCS1 and MCS2 (same gate sc, both between out_p and out_n) are
# drawn as one centred 4 um device: left diffusion out_p, right diffusion out_n, so it is its own
# mirror image; MCP and MCN are one 2-finger device out_p | cm | out_n centred on xc (cm in the
# middle is its own image).  The gate nets sa, sc and gc are single horizontal Metal2 bars that
# span both halves symmetrically.
#
# Layers: Metal1 for device stripes and short links, Metal2 horizontal bars, Metal3 for pins, the
# vertical signal drops, vg/vcc straps and the cap nodes.  Metal4 is used only in the via stacks of
# the MIM caps (unavoidable: cap_cmim is Metal5/MIM/TopMetal1).

proc lat_in1_r {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

# rectangle, its coordinates rounded to the 5 nm grid
proc lat_in1_rect {layer x0 y0 x1 y1} {
  rect $layer [lat_in1_r [expr {min($x0,$x1)}]] [lat_in1_r [expr {min($y0,$y1)}]] \
              [lat_in1_r [expr {max($x0,$x1)}]] [lat_in1_r [expr {max($y0,$y1)}]]
}
# horizontal / vertical wire of width w through the given centre points (ends grown by w/2)
proc lat_in1_hw {layer x0 x1 y {w 0.3}} {
  set h [expr {$w / 2.0}]
  lat_in1_rect $layer [expr {min($x0,$x1) - $h}] [expr {$y - $h}] [expr {max($x0,$x1) + $h}] [expr {$y + $h}]
}
proc lat_in1_vw {layer x y0 y1 {w 0.3}} {
  set h [expr {$w / 2.0}]
  lat_in1_rect $layer [expr {$x - $h}] [expr {min($y0,$y1) - $h}] [expr {$x + $h}] [expr {max($y0,$y1) + $h}]
}
# one via (n = 1..4) as a 0.3 um square contact centred at x y (Magic grows both metals)
proc lat_in1_via {n x y {s 0.3}} {
  set h [expr {$s / 2.0}]
  lat_in1_rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a stack of vias from metal a up to metal b at one point, with 0.4 um pads on the metals between
# (M2.d/M3.d/M4.d minimum area)
proc lat_in1_stack {a b x y} {
  for {set n $a} {$n < $b} {incr n} {
    lat_in1_via $n $x $y
    if {$n > $a} { lat_in1_rect metal$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
  }
}

# gencell placement with the bounding box's lower-left at x y.  (A word that re-loads
# [cellname list self] after a gencell call finds the new device, not the edit cell: this one
# returns to the window's root cell; docs/notes/layout-kit-cells.md item 6.)
proc lat_in1_mos {inst dev x y args} {
  set parent [cellname list window]
  box_um $x $y $x $y
  magic::gencell sg13g2::$dev $inst {*}$args
  select cell $inst
  set def [instance list celldef]
  load $def
  select top cell
  lassign [box values] cx0 cy0 cx1 cy1
  load $parent
  select cell $inst
  move to ${x}um ${y}um
  select clear
  set ::GEN($inst) [list $def [expr {$x - $cx0}] [expr {$y - $cy0}] \
      [list $x $y [expr {$x + $cx1 - $cx0}] [expr {$y + $cy1 - $cy0}]]]
}
# a gencell port label's point in the edit cell
proc lat_in1_pin {inst label} {
  goto $inst/$label
  lmap v [lrange [box values] 0 1] {lat_in1_r $v}
}
# kit cell placement; ORIENT as in the prelude's kit (90 = counterclockwise)
proc lat_in1_kit {cell inst x y {orient 0}} {
  kit $cell $inst $x $y $orient
}
# centre of a kit terminal rectangle
proc lat_in1_kc {inst key {k 0}} {
  lassign [kpin $inst $key $k] x0 y0 x1 y1
  list [lat_in1_r [expr {($x0 + $x1) / 2.0}]] [lat_in1_r [expr {($y0 + $y1) / 2.0}]]
}

# taps: p+ to the substrate (vss), n+ in a well (lv or hv, the hv one sits inside ThickGateOx)
proc lat_in1_tap {kind x0 y0 x1 y1} {
  switch $kind {
    p  { set d psd;   set c psc }
    n  { set d nsd;   set c nsc }
    hn { set d hvnsd; set c hvnsc }
  }
  lat_in1_rect $d $x0 $y0 $x1 $y1
  lat_in1_rect $c [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  lat_in1_rect metal1 $x0 $y0 $x1 $y1
}

proc draw_lat_in1 {} {
  load lat_in1 -silent
  box values 0 0 0 0
  set W 28.1
  set H 19.9
  set xc 13.75
  set V {viasrc 0 viadrn 0 viagate 0}

  # ---------------------------------------------------------------- devices
  # (the gencell's w is per finger: MSP w=6u ng=2 is drawn w 3 nf 2)
  # row C2 (hv PMOS, vcc well): boxes mirrored about xc; gate contacts at the bottom only, so
  # the drains/sources are reached from above.  MPU+MPUC share their vcc source (D0 = sa,
  # S1 = vcc, D2 = sc), as do MLC3+MLC4 (D0 = gc, S1 = vcc, D2 = gcb, cross-coupled gates).
  lat_in1_mos mpu   sg13_hv_pmos  8.65 11.9 w 1.5 l 0.4 nf 2 m 1 conn_gates 0 topc 0 {*}$V
  lat_in1_mos mcpn  sg13_hv_pmos 12.2  11.9 w 1.0 l 0.4 nf 2 m 1 conn_gates 1 topc 0 {*}$V
  lat_in1_mos mlc34 sg13_hv_pmos 15.75 11.9 w 0.5 l 0.4 nf 2 m 1 conn_gates 0 topc 0 {*}$V
  # row C1 (lv PMOS, vcc well): the switches (2 fingers of 3 um each) and the centred MCS
  lat_in1_mos msp sg13_lv_pmos 10.78  15.2 w 3 l 0.13 nf 2 m 1 conn_gates 1 topc 0 {*}$V
  lat_in1_mos msn sg13_lv_pmos 14.78  15.2 w 3 l 0.13 nf 2 m 1 conn_gates 1 topc 0 {*}$V
  lat_in1_mos mcs sg13_lv_pmos 13.035 14.2 w 4 l 0.13 nf 1 m 1 topc 0 {*}$V
  # left: MPD, MPDC in their own wells
  lat_in1_mos mpd  sg13_hv_pmos 2.4 10.9  w 2.0 l 0.4 nf 1 m 1 topc 0 {*}$V
  lat_in1_mos mpdc sg13_hv_pmos 2.4 15.95 w 1.5 l 0.4 nf 1 m 1 topc 0 {*}$V
  # right: level-shifter NMOS (gate contacts on top) and the inverters.  MLC1 and MLC5 are one
  # series stack (gc | cal | gcs | cald | vss); MLC2 (6 um) is folded into 2 x 3 um (vss | gcb |
  # vss) to match the row height.  Inverters left to right: MDP2/MDN2, MDP1/MDN1, MIP1/MIN1.
  lat_in1_mos mlc15 sg13_hv_nmos 20.6 10.9 w 6 l 0.45 nf 2 m 1 conn_gates 0 botc 0 {*}$V
  lat_in1_mos mlc2  sg13_hv_nmos 23.2 10.9 w 3 l 0.45 nf 2 m 1 conn_gates 1 botc 0 {*}$V
  foreach {n p x} {mdn2 mdp2 23.9  mdn1 mdp1 25.5  min1 mip1 27.1} {
    lat_in1_mos $n sg13_lv_nmos [expr {$x - 0.405}] 15.3 w 0.5 l 0.13 nf 1 m 1 botc 0 {*}$V
    lat_in1_mos $p sg13_lv_pmos [expr {$x - 0.715}] 17.0 w 1.0 l 0.13 nf 1 m 1 topc 0 {*}$V
  }
  # kit cells: npn row and resistors
  lat_in1_kit npn13G2_nx4 qf   3.65 4.53
  lat_in1_kit npn13G2_nx1 qd1 16.5  4.53
  lat_in1_kit npn13G2_nx1 qd2 23.8  4.53
  lat_in1_kit rhigh_w1_l9p86_b0  r1  0.5  9.31
  lat_in1_kit rhigh_w1_l9p6_b0   re  3.01 9.9 270
  lat_in1_kit rhigh_w1_l11p84_b0 r2 14.51 9.9 270
  # MIM caps (Metal5 bottom plate, TopMetal1 top plate)
  lat_in1_mos cg  cap_cmim  1.2  0.3 w 6.0 l 6.0
  lat_in1_mos cd1 cap_cmim 12.0  0.3 w 6.3 l 6.3
  lat_in1_mos cd2 cap_cmim 20.1  0.3 w 6.3 l 6.3

  # ---------------------------------------------------------------- bottom: vss rails
  # p+ substrate tap rail along the bottom edge (Metal1) and the vss Metal3 rail over it (1 um
  # wide: it is the cell's ground rail for the block level and carries the CD1/CD2 plates)
  lat_in1_tap p 0.3 0.2 28.05 0.7
  lat_in1_rect metal3 0 0 $W 1.0
  foreach x {0.8 5.0 9.0 14.3 20.0 26.5} { lat_in1_stack 1 3 $x 0.45 }

  # ---------------------------------------------------------------- npn row and resistors
  # vb: R1 bottom -> down the left edge -> QF base bar -> QD1 base bar; QD1 is a diode (C=B),
  # its collector joined to the base on its left side
  lassign [kpin r1 R1] x0 y0 x1 y1
  lat_in1_rect metal1 0.52 3.27 0.82 $y1
  lat_in1_rect metal1 0.52 3.27 2.8 3.51
  lat_in1_rect metal1 10.1 3.27 15.6 3.51
  lat_in1_rect metal1 15.0 3.27 15.3 5.78
  lat_in1_rect metal1 15.0 5.54 15.6 5.78
  # vx: R2's right end -> QD2 collector/base (diode, joined on its right side)
  lassign [kpin r2 R2] x0 y0 x1 y1
  lat_in1_rect metal1 $x0 5.54 $x1 $y1
  lat_in1_rect metal1 24.7 5.54 $x1 5.78
  lat_in1_rect metal1 25.1 3.27 25.4 5.78
  lat_in1_rect metal1 24.7 3.27 25.4 3.51
  # vm: R2's left end -> QD1 emitter (the emitter Metal2 is in the kit cell)
  lassign [lat_in1_kc r2 R1] x y
  lat_in1_rect metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
  lat_in1_via 1 $x 9.4
  lat_in1_hw metal2 $x 15.85 9.4
  lat_in1_vw metal2 15.85 4.5 9.4
  # QD2 emitter -> vss rail (Metal2 down through its base bar)
  lat_in1_vw metal2 23.8 0.45 4.5
  lat_in1_stack 1 3 23.8 0.45
  # RE's right end (vss) -> Metal2 down the gap between QF and QD1 to the rail
  lassign [lat_in1_kc re R2] x y
  lat_in1_via 1 $x 9.4
  lat_in1_vw metal2 $x 0.45 9.4
  lat_in1_stack 1 3 $x 0.45
  # vcc: QF collector bar extended left to the vcc Metal3 strap (x 1.75, up to the vcc bar)
  lat_in1_rect metal1 1.45 5.55 2.8 5.99
  lat_in1_stack 1 3 1.75 5.77
  lat_in1_vw metal3 1.75 5.77 13.6
  pinlabel vcc metal3 1.25 10.6 2.25 11.6
  # CG bottom plate (vcc) straight down onto the QF collector bar
  lat_in1_stack 1 5 7.5 5.77
  # vg: QF emitter (Metal2) up to RE's left end, then the vg Metal3 strap to MPD, MPDC and CG
  lat_in1_vw metal2 3.17 4.5 9.4
  lassign [kpin re R1] x0 y0 x1 y1
  lat_in1_rect metal1 $x0 9.25 3.32 9.55
  lat_in1_stack 1 3 3.17 9.4
  lat_in1_vw metal3 3.17 9.4 17.32
  # MIM top plates: a TopMetal1 tab leaves each cap upwards to a TopVia1 on a Metal5 island,
  # then Via4/Via3 down to Metal3 (TopVia1 is 0.42 um in a 0.62 um box: 0.1 um Metal5 border)
  foreach {c x} {cg 3.17 cd1 17.82 cd2 25.9} {
    set y 10.0
    lat_in1_rect metal6 [expr {$x-0.82}] 4.0 [expr {$x+0.82}] 10.85
    lat_in1_rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    lat_in1_via 4 $x $y
    lat_in1_rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    lat_in1_via 3 $x $y
    lat_in1_rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  }
  # CD1/CD2 bottom plates (vss) straight down onto the vss Metal3 rail
  foreach x {13.0 18.5 21.1 26.6} {
    lat_in1_via 3 $x 0.5
    lat_in1_rect metal4 [expr {$x-0.2}] 0.3 [expr {$x+0.2}] 0.7
    lat_in1_via 4 $x 0.5
  }

  # ---------------------------------------------------------------- left: MPD, MPDC wells
  foreach {m y0 y1} {mpd 10.9 14.14 mpdc 15.95 18.69} {
    lassign [lat_in1_pin $m S] sx sy
    set h [expr {$m eq "mpd" ? 0.93 : 0.68}]
    # own n-well with an hv n+ tap next to the source: the body is the source (sa or sc)
    lat_in1_rect nwell 2.4 $y0 5.52 $y1
    lat_in1_tap hn 4.4 [expr {$sy-$h}] 4.9 [expr {$sy+$h}]
    lat_in1_rect metal1 [expr {$sx-0.13}] [expr {$sy-$h}] 4.9 [expr {$sy+$h}]
    # drain: vg strap
    lassign [lat_in1_pin $m D] dx dy
    lat_in1_stack 1 3 $dx $dy
  }
  # MPD gate (gcb) straight down to the gcb bar
  lassign [lat_in1_pin mpd G] gx gy
  lat_in1_rect metal1 [expr {$gx-0.15}] 10.8 [expr {$gx+0.15}] [expr {$gy+0.08}]
  lat_in1_via 1 $gx 10.95
  # MPDC gate (gc): Metal1 riser at x 6.0 from the gc bar
  lassign [lat_in1_pin mpdc G] gx gy
  # (the run to x 6.0 stays 0.39 um below the source/tap Metal1: M1.e)
  lat_in1_rect metal1 [expr {$gx-0.18}] 15.95 [expr {$gx+0.18}] [expr {$gy+0.08}]
  lat_in1_rect metal1 [expr {$gx-0.18}] 15.95 6.15 16.2
  lat_in1_vw metal1 6.0 11.5 16.05
  lat_in1_via 1 6.0 11.5
  # sa: MPD source/tap -> Metal2 at y 13.0 -> MPU drain (D0)
  lat_in1_via 1 4.65 13.0
  lat_in1_hw metal2 4.65 9.42 13.0
  lat_in1_via 1 9.42 13.0
  # sc: MPDC source/tap -> Metal2 at y 17.32 -> Metal1 down at x 7.5 -> sc bar
  lat_in1_via 1 4.65 17.32
  lat_in1_hw metal2 4.65 7.5 17.32
  lat_in1_via 1 7.5 17.32
  lat_in1_vw metal1 7.5 14.15 17.32
  lat_in1_via 1 7.5 14.15
  # vcc bar (Metal2, y 13.6) also feeds R1's top end: Metal2 up the left edge
  lassign [lat_in1_kc r1 R2] x y
  lat_in1_via 1 1.0 $y
  lat_in1_vw metal2 1.0 13.6 $y
  lat_in1_via 2 1.75 13.6

  # ---------------------------------------------------------------- centre: vcc well
  # one n-well for every vcc-bodied PMOS, lv n+ tap strips at both ends (mirrored)
  lat_in1_rect nwell 7.7 11.9 19.8 18.88
  lat_in1_tap n 8.0 12.2 8.4 18.4
  lat_in1_tap n 19.1 12.2 19.5 18.4
  # horizontal Metal2 bars, each spanning both halves: gcb 10.95, gc 11.5, vcc 13.6, sc 14.15,
  # sa 15.2.  sc and sa are fed from the left; their bars run on to the mirror image of the
  # feed point (dead ends on the right) so that out_p/a_p and out_n/a_n cross the same gate
  # metal
  lat_in1_hw metal2 3.56 24.18 10.95
  lat_in1_hw metal2 6.0 20.75 11.5
  lat_in1_hw metal2 1.0 19.3 13.6
  lat_in1_hw metal2 7.5 [expr {2 * $xc - 7.5}] 14.15
  lat_in1_hw metal2 9.42 [expr {2 * $xc - 9.42}] 15.2
  lat_in1_via 1 8.2 13.6
  lat_in1_via 1 19.3 13.6
  # C2 gates (pads at the bottom) down to their bars: gc via at y 11.5, gcb via at y 10.95
  foreach {i g y} {mpu G0 11.5  mpu G1 10.95  mlc34 G0 10.95  mlc34 G1 11.5} {
    lassign [lat_in1_pin $i $g] gx gy
    lat_in1_rect metal1 [expr {$gx-0.15}] [expr {$y-0.15}] [expr {$gx+0.15}] [expr {$gy+0.08}]
    lat_in1_via 1 $gx $y
  }
  lat_in1_rect metal1 [expr {$xc-0.15}] 11.35 [expr {$xc+0.15}] 12.38
  lat_in1_via 1 $xc 11.5
  # MPU/MPUC pair: S1 = vcc (via on the vcc bar), D0 = sa and D2 = sc rise on Metal1
  lat_in1_via 1 10.2 13.6
  lat_in1_vw metal1 9.42 13.27 15.2
  lat_in1_via 1 9.42 15.2
  # its mirror image as a dead-end sa stub, so that the switch rows see the same metal
  lat_in1_vw metal1 [expr {2 * $xc - 9.42}] 14.0 15.2
  lat_in1_via 1 [expr {2 * $xc - 9.42}] 15.2
  lat_in1_vw metal1 10.98 13.27 14.15
  lat_in1_via 1 10.98 14.15
  # MLC3/MLC4 pair: S1 = vcc stub up, D0 = gc by Metal2 down, D2 = gcb by Metal1 on its right
  lat_in1_vw metal1 17.3 12.77 13.6 0.26
  lat_in1_via 1 17.3 13.6
  lat_in1_via 1 16.52 12.77
  lat_in1_vw metal2 16.52 11.5 12.77
  lat_in1_rect metal1 18.0 12.59 18.65 12.95
  lat_in1_vw metal1 18.5 10.95 12.77
  lat_in1_via 1 18.5 10.95
  # cm: MCP/MCN middle diffusion straight up on Metal3 to the cm pin
  lat_in1_stack 1 3 $xc 13.02
  lat_in1_vw metal3 $xc 13.02 [expr {$H - 0.5}]
  # MCS gate (sc) down to the sc bar
  lat_in1_rect metal1 [expr {$xc-0.15}] 14.0 [expr {$xc+0.15}] 14.455
  lat_in1_via 1 $xc 14.15
  # the two mirrored signal halves: s = -1 left (a_p, out_p), s = +1 right (a_n, out_n)
  foreach {s dev pa po} {-1 msp a_p out_p  1 msn a_n out_n} {
    set xo [expr {$xc + $s * 2.0}]
    # switch gate (sa): via on the joined gate pads
    set xg [expr {$xc + $s * 2.25}]
    lat_in1_rect metal1 [expr {$xg-0.15}] 15.05 [expr {$xg+0.15}] 15.43
    lat_in1_via 1 $xg 15.2
    # input a_x: outer diffusions joined by a Metal2 bar at y 18.2, Metal3 up to the pin
    set xa [expr {$xc + $s * 4.0}]
    foreach d {-0.51 0.51} { lat_in1_via 1 [expr {$xo + $d}] 18.2 }
    lat_in1_hw metal2 $xa [expr {$xo - $s * 0.51}] 18.2
    lat_in1_via 2 $xa 18.2
    lat_in1_vw metal3 $xa 18.2 [expr {$H - 0.5}]
    pinlabel $pa metal3 [expr {$xa-0.5}] [expr {$H-1.0}] [expr {$xa+0.5}] $H
    # output out_x: middle diffusion, Metal2 bar at y 16.0 to MCS's outer diffusion,
    # Metal3 up to the pin, Metal1 down to MCP/MCN's outer diffusion
    set xm [expr {$xc + $s * 0.255}]
    lat_in1_stack 1 3 $xo 16.0
    lat_in1_hw metal2 $xo $xm 16.0
    lat_in1_via 1 $xm 16.0
    lat_in1_vw metal3 $xo 16.0 [expr {$H - 0.5}]
    pinlabel $po metal3 [expr {$xo-0.5}] [expr {$H-1.0}] [expr {$xo+0.5}] $H
    set xk [expr {$xc + $s * 0.78}]
    lat_in1_rect metal1 [expr {$s < 0 ? $xk - 0.13 : $xm - 0.13}] 14.75 \
                        [expr {$s < 0 ? $xm + 0.13 : $xk + 0.13}] 15.05
    lat_in1_rect metal1 [expr {$xk-0.13}] 13.3 [expr {$xk+0.13}] 15.05
  }
  pinlabel cm metal3 [expr {$xc-0.5}] [expr {$H-1.0}] [expr {$xc+0.5}] $H

  # ---------------------------------------------------------------- right: level shifter
  # vss Metal1: a line under MLC1..5/MLC2 (y 10.45), one under the inverter NMOS (y 14.9), both
  # to a Metal1 strap down the right edge to the bottom tap rail
  lat_in1_hw metal1 22.41 27.9 10.45
  lat_in1_hw metal1 24.155 27.9 14.9
  lat_in1_vw metal1 27.9 0.45 14.9
  foreach x {22.41 23.35 25.01} { lat_in1_vw metal1 $x 10.45 11.3 0.26 }
  # MLC1 drain (gc) on the gc bar, MLC2 middle (gcb) on the gcb bar
  lat_in1_via 1 20.75 11.5
  lat_in1_vw metal1 24.18 10.95 11.3 0.26
  lat_in1_via 1 24.18 10.95
  # vdd well with an n+ tap strip on top; the vdd pin above it
  lat_in1_rect nwell 23.2 17.0 27.85 19.5
  lat_in1_tap n 23.45 18.8 27.6 19.2
  pinlabel vdd metal3 26.6 [expr {$H-1.0}] 27.6 $H
  lat_in1_stack 1 3 27.1 19.0
  # the inverters: gate joined NMOS top pad to PMOS bottom pad, output diffusions (left) joined
  # by a Metal1 column 0.75 um left of the gate, sources (right) to vss / vdd
  foreach {n p} {mdn2 mdp2  mdn1 mdp1  min1 mip1} {
    lassign [lat_in1_pin $n G] gx gy0
    lassign [lat_in1_pin $p G] gx gy1
    lat_in1_rect metal1 [expr {$gx-0.1}] [expr {$gy0-0.08}] [expr {$gx+0.1}] [expr {$gy1+0.08}]
    lassign [lat_in1_pin $n D] dx dyn
    lassign [lat_in1_pin $p D] dx dyp
    set xo [expr {$gx - 0.75}]
    lat_in1_rect metal1 [expr {$xo-0.15}] [expr {$dyn-0.15}] [expr {$dx+0.13}] [expr {$dyn+0.15}]
    lat_in1_rect metal1 [expr {$xo-0.15}] [expr {$dyp-0.15}] [expr {$dx+0.13}] [expr {$dyp+0.15}]
    lat_in1_vw metal1 $xo $dyn $dyp
    lassign [lat_in1_pin $n S] sx sy
    lat_in1_vw metal1 $sx 14.9 $sy 0.26
    lassign [lat_in1_pin $p S] sx sy
    lat_in1_vw metal1 $sx $sy 19.0 0.26
  }
  # cal: Metal2 bar at y 16.7 over the gate columns of MDN1/MDP1 and MIN1/MIP1, up to MLC1's
  # gate pad; the cal pin's Metal3 drop lands on it at x 23.0
  lat_in1_hw metal2 21.165 27.1 16.7
  lat_in1_via 1 25.5 16.7
  lat_in1_via 1 27.1 16.7
  lassign [lat_in1_pin mlc15 G0] gx gy
  lat_in1_rect metal1 [expr {$gx-0.15}] [expr {$gy-0.08}] [expr {$gx+0.15}] 17.7
  lat_in1_via 1 $gx 17.55
  lat_in1_vw metal2 $gx 16.7 17.55
  lat_in1_via 2 23.0 16.7
  lat_in1_vw metal3 23.0 16.7 [expr {$H - 0.5}]
  pinlabel cal metal3 22.5 [expr {$H-1.0}] 23.5 $H
  # cd1: MDN1/MDP1 output column -> MDN2/MDP2 gate column (Metal1 at y 16.7); CD1's top plate
  # by Metal3 (y 10.0, then up x 24.75)
  lat_in1_hw metal1 23.9 24.75 16.7
  lat_in1_stack 1 3 24.75 16.1
  lat_in1_hw metal3 17.82 24.75 10.0
  lat_in1_vw metal3 24.75 10.0 16.1
  # cald: MDN2/MDP2 output column -> Metal2 at y 17.87 -> MLC5's gate pad; CD2's top plate by
  # Metal3 up x 25.9
  lassign [lat_in1_pin mlc15 G1] gx gy
  lat_in1_rect metal1 [expr {$gx-0.15}] [expr {$gy-0.08}] [expr {$gx+0.15}] 18.02
  lat_in1_via 1 $gx 17.87
  lat_in1_via 1 23.15 17.87
  lat_in1_hw metal2 $gx 25.9 17.87
  lat_in1_via 2 25.9 17.87
  lat_in1_vw metal3 25.9 10.0 17.87
  # calb: MIN1/MIP1 output column -> Metal2 down and left -> MLC2's gate pad
  lat_in1_via 1 26.35 15.73
  lat_in1_vw metal2 26.35 14.37 15.73
  lat_in1_hw metal2 24.85 26.35 14.37
  lat_in1_rect metal1 24.7 14.22 25.0 14.52
  lat_in1_via 1 24.85 14.37
  # vss pin between the CG and CD1 plates (nothing above it up to TopMetal2)
  pinlabel vss metal3 9.7 0 10.7 1.0
}

# ================================================================ cml_latch
# cml_latch: the HBT CML data latch of the 10 Gb/s DFE (schematic build/cells/cml_latch.spice).
# Drawn by explicit placements and wires; `draw_cml_latch` builds the Magic cell `cml_latch`
# (the caller saves it). Needs the drawing words above, the kit cells of kit_cells.gds (read
# with `gds readonly true`) and their pins file.
#
# Floorplan (56.0 x 37.5 um, origin lower-left, centre line XC = 28.0; every pair is mirrored
# about XC, the left half holding d_p, e1 and io_n, the right half d_n, e2 and io_p):
#
#   y 36.5  pins (Metal3, 1x1, top edge): io_n ck_p ib  d_p  q_p vdd q_n  d_n  pd ck_n io_p
#   y 34.0  vcc rail (Metal3, full width); RL1 | RL2 (rppd loads) just below it
#   y 27.1  row A (flipped, bases up): QN1 Q1 Q3 | Q4 Q2 QN2  (neighbours share their Activ
#           ring to keep the row short); d_p/d_n tie QN1+Q1 / Q2+QN2 bases at the top,
#           q_p/q_n go straight up from Q3/Q4 bases to RL1/RL2 and the q pins
#   y 23-26 q channel: three Metal3 tracks 0.7 um apart; q_n runs on the upper track left of XC
#           and on the lower one right of it, q_p the mirror way, crossing once at XC on a short
#           middle track, so that both nets have the same length and mirrored stubs (extracted:
#           8.6 / 8.7 fF of wiring on q_p / q_n, 2.8 / 2.8 fF on d_p / d_n)
#   y 21    RE1 | RE2 (emitter resistors), their et ends tied by one Metal1 bar across XC
#   y 16.6  row C: Q12 Q11 Q5 [MSW] Q6 Q9 Q10 (collectors up): the hv switch MSW sits between
#           the clock pair so that the tail node t is a short symmetric Metal3 bar
#   y 12    ck channel: ck_p and ck_n on two Metal3 tracks of equal length under row C
#   y 8.4   MOS row: Q13 MD_L [MT, 20 fingers] MD_R MPD: the mirror MD is split into two single
#           fingers at both ends of MT (common centroid about XC)
#   y 4.7   vss rail (Metal1 with a p+ tap stripe, Metal3 on top)
#   y 0-4   RG and RB, the two bent rhigh, lying horizontally; RP2 | RP1 stand at both edges
#   The edge columns (over RP2/RP1) carry the long Metal2 verticals: left io_n ck_p vcc ib dmp,
#   right io_p ck_n vcc pd gsw (mirror positions).
#
# Layers: Metal1 device terminals and short links, Metal2 verticals, Metal3 horizontal tracks
# and the rails; Metal4 and up are left free. Orientations are the drawing words' (kit: 90 is
# counterclockwise, as kpin's transform).

proc cml_latch_g {v} { expr {round($v / 0.005) * 0.005} }

proc cml_latch_r {layer x0 y0 x1 y1} {
  set a [cml_latch_g [expr {min($x0, $x1)}]]; set b [cml_latch_g [expr {min($y0, $y1)}]]
  set c [cml_latch_g [expr {max($x0, $x1)}]]; set d [cml_latch_g [expr {max($y0, $y1)}]]
  rect $layer $a $b $c $d
}
# via1 (m1-m2), via2 (m2-m3) or both (a stacked m1-m3 contact) on one box
proc cml_latch_v {which x0 y0 x1 y1} {
  foreach v $which { cml_latch_r $v $x0 $y0 $x1 $y1 }
}

# a kit cell; ORIENT as in the prelude's kit (90 = counterclockwise)
proc cml_latch_kit {inst cell x y {orient 0}} {
  kit $cell $inst $x $y $orient
}

# an npn13G2 kit cell by the centre x of its emitters (its symmetry axis)
proc cml_latch_npn {inst nx xc y orient} {
  set off [expr {($nx - 1) * 0.925}]
  if {$orient eq "h" || $orient eq "180"} { set ox [expr {$xc + $off}] } else { set ox [expr {$xc - $off}] }
  cml_latch_kit $inst npn13G2_nx$nx [cml_latch_g $ox] $y $orient
}

# one of Magic's MOS generators, its own origin (the device centre) put at XC YC. (A word that
# reads the parent's name while the new instance is still selected puts every later device
# inside the previous one: this one clears the selection first.)
proc cml_latch_mos {inst dev xc yc args} {
  select clear
  set parent [cellname list self]
  box_um 0 0 0 0
  magic::gencell sg13g2::$dev $inst {*}$args
  select cell $inst
  set def [instance list celldef]
  load $def
  select top cell
  lassign [box values] cx0 cy0 cx1 cy1
  load $parent
  select clear
  select cell $inst
  move to [cml_latch_g [expr {$xc + $cx0}]]um [cml_latch_g [expr {$yc + $cy0}]]um
  select clear
  set ::GEN($inst) [list $def $xc $yc [list [expr {$xc + $cx0}] [expr {$yc + $cy0}] [expr {$xc + $cx1}] [expr {$yc + $cy1}]]]
}

# a signal pin: a 1 x 1 Metal3 square centred at X (its row at YP), fed by a via2 from the
# Metal2 vertical at VX0..VX1 under it
proc cml_latch_pin {name x yp {vx0 {}} {vx1 {}}} {
  if {$vx0 ne {}} { cml_latch_v via2 $vx0 [expr {$yp + 0.35}] $vx1 [expr {$yp + 0.65}] }
  pinlabel $name metal3 [cml_latch_g [expr {$x - 0.5}]] $yp [cml_latch_g [expr {$x + 0.5}]] [expr {$yp + 1.0}]
}

proc draw_cml_latch {} {
  load cml_latch -silent
  # start from an empty cell even if a saved cml_latch.mag was found
  select top cell
  select area
  delete
  select clear
  set XC 28.0

  # ------------------------------------------------------------------ devices
  # row A (flipped: bases up, collectors down), neighbours sharing their Activ ring (0.9 um)
  set yA 27.1
  cml_latch_npn QN1 2 8.875 $yA v
  cml_latch_npn Q1 1 15.6 $yA v
  cml_latch_npn Q3 3 23.25 $yA v
  cml_latch_npn Q4 3 32.75 $yA 180
  cml_latch_npn Q2 1 40.4 $yA 180
  cml_latch_npn QN2 2 47.125 $yA 180
  # row C (collectors up); MSW between the clock pair
  set yC 16.63
  cml_latch_npn Q12 1 11.05 $yC 0
  cml_latch_npn Q11 1 16.85 $yC 0
  cml_latch_npn Q5 1 22.65 $yC 0
  cml_latch_npn Q6 1 33.35 $yC h
  cml_latch_npn Q9 1 39.15 $yC h
  cml_latch_npn Q10 1 44.95 $yC h
  # resistors: loads under the vcc rail, emitter resistors between row A and row C
  cml_latch_kit RL1 rppd_w2_l1p65_b0 22.25 32.3 0
  cml_latch_kit RL2 rppd_w2_l1p65_b0 33.75 32.3 h
  cml_latch_kit RE1 rppd_w2_l0p885_b0 15.2 21.37 0
  cml_latch_kit RE2 rppd_w2_l0p885_b0 40.8 21.37 h
  cml_latch_kit RP2 rhigh_w0p5_l36_b0 0.5 0.61 0
  cml_latch_kit RP1 rhigh_w0p5_l36_b0 55.5 0.61 h
  # the bent rhigh lie along the bottom: RG with its ends at the right (vcc, gsw near MPD),
  # RB with its ends at the left (dmp near Q13, vss)
  cml_latch_kit RG rhigh_w0p5_l39p66_b1 50.3 0.5 90
  cml_latch_kit RB rhigh_w0p5_l35p66_b1 5.3 3.7 270
  # MOS row: MT (w 5 x 20 fingers = 100 um) centred, MD (2 x 5.25 um) one finger at each end
  set yM 8.4
  set yMD [expr {$yM - 0.125}]   ;# its gate contacts at the height of MT's
  cml_latch_mos MT sg13_lv_nmos $XC $yM w 5 l 1 nf 20 m 1 botc 0 viagate 0
  cml_latch_mos MD_L sg13_lv_nmos 12.71 $yMD w 5.25 l 1 nf 1 m 1 botc 0 viagate 0
  cml_latch_mos MD_R sg13_lv_nmos 43.29 $yMD w 5.25 l 1 nf 1 m 1 botc 0 viagate 0
  set yS [expr {$yC - 0.2}]
  cml_latch_mos MSW sg13_hv_nmos $XC $yS w 5 l 0.45 nf 2 m 1 botc 0 viagate 0
  cml_latch_mos MPD sg13_hv_nmos 49.5 6.6 w 1 l 0.45 nf 1 m 1 botc 0 viagate 0
  cml_latch_npn Q13 1 7.9 8.9 0

  cml_latch_wire_rails
  cml_latch_wire_mos $XC $yM $yMD
  cml_latch_wire_rowc $XC $yC $yS
  cml_latch_wire_rowa $XC $yA
  cml_latch_wire_pins
}

# ------------------------------------------------------------------ wiring
# Metal2 verticals of the edge columns (x0 x1), mirror images of each other
array set ::CML_LATCH_COL {
  io_n {0.6 0.9}  ck_p {2.1 2.4}  vccl {2.95 3.25}  ib {3.6 3.9}  dmp {4.45 4.75}
  io_p {55.1 55.4} ck_n {53.6 53.9} vccr {52.75 53.05} pd {52.1 52.4} gsw {51.25 51.55}
}
proc cml_latch_col {net y0 y1} {
  lassign $::CML_LATCH_COL($net) x0 x1
  cml_latch_r metal2 $x0 $y0 $x1 $y1
}
# a via (1, 2 or both) on column NET between Y0 and Y1
proc cml_latch_colvia {net which y0 y1} {
  lassign $::CML_LATCH_COL($net) x0 x1
  cml_latch_v $which $x0 $y0 $x1 $y1
}

# vss rail (Metal1 over a p+ tap stripe, Metal3 on top) above the bent resistors, and the
# vcc rail (Metal3) under the pin row; the resistor ends that sit on them
proc cml_latch_wire_rails {} {
  # vss: Metal1 4.1..5.3 over the whole width; the tap stripe keeps 0.4 um from RP's EXTBlock
  cml_latch_r metal1 0.0 4.1 56.0 5.3
  cml_latch_r psd 1.7 4.35 54.3 5.05
  cml_latch_r psc 1.8 4.45 54.2 4.95
  cml_latch_r metal3 0.0 4.1 56.0 5.3
  # Metal1-Metal3 stacks along the rail, clear of the Metal2 columns that cross it (dmp, gsw, vccr)
  foreach x {6.5 10.5 14.5 18.5 22.5 26.5 29.5 33.5 37.5 41.5 45.5 49.5 54.5 1.5} {
    cml_latch_v {via1 via2} $x 4.5 [expr {$x + 0.5}] 4.9
  }
  # RP2 / RP1 lower ends (vss) straight up into the rail
  foreach r {RP2 RP1} {
    lassign [kpin $r R1] x0 y0 x1 y1
    cml_latch_r metal1 $x0 $y0 $x1 4.2
  }
  # RB: R1 (upper end) vss up into the rail, R2 (lower end) dmp left into the dmp column
  lassign [kpin RB R1] x0 y0 x1 y1
  cml_latch_r metal1 $x0 $y0 $x1 4.2
  lassign [kpin RB R2] x0 y0 x1 y1
  lassign $::CML_LATCH_COL(dmp) c0 c1
  cml_latch_r metal1 $c0 $y0 $x1 $y1
  cml_latch_v via1 $c0 $y0 $c1 $y1
  cml_latch_col dmp $y0 20.3
  # RG: R1 (lower end) vcc right to the vccr column, R2 (upper end) gsw to the gsw column
  lassign [kpin RG R1] x0 y0 x1 y1
  lassign $::CML_LATCH_COL(vccr) c0 c1
  cml_latch_r metal1 $x0 $y0 $c1 $y1
  cml_latch_v via1 $c0 $y0 $c1 $y1
  cml_latch_col vccr $y0 35.3
  lassign [kpin RG R2] x0 y0 x1 y1
  lassign $::CML_LATCH_COL(gsw) c0 c1
  cml_latch_r metal1 $x0 $y0 $c1 $y1
  cml_latch_v via1 $c0 $y0 $c1 $y1
  cml_latch_col gsw $y0 19.35
  # vcc rail and the two vcc columns into it
  cml_latch_r metal3 0.0 34.0 56.0 35.3
  cml_latch_colvia vccr via2 34.5 34.8
  cml_latch_colvia vccl via2 34.5 34.8
}

# MOS row: MT sources (even columns) down into the vss rail, drains (odd columns) on a Metal3
# bar, two drain columns next to the centre carried up to MSW (ts); one Metal1 gate bar (ib)
# over MT and both MD fingers, each MD drain tied to it; Q13 (vcc, dmp) and MPD (gsw, pd)
proc cml_latch_wire_mos {XC yM yMD} {
  set xk0 [expr {$XC - 13.95}]
  for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$xk0 + 1.38 * $k}]
    if {$k % 2 == 0} {
      cml_latch_r metal1 $x 5.2 [expr {$x + 0.3}] [expr {$yM - 2.4}]
    } else {
      cml_latch_v via2 [expr {$x}] [expr {$yM - 0.2}] [expr {$x + 0.3}] [expr {$yM + 0.1}]
    }
  }
  cml_latch_r metal3 [expr {$xk0 + 1.38 - 0.05}] [expr {$yM - 0.25}] [expr {$xk0 + 1.38 * 19 + 0.35}] [expr {$yM + 0.15}]
  # ts up to MSW on the drain columns k = 9 and 11 (x = XC -/+ 1.38)
  foreach k {9 11} {
    set x [expr {$xk0 + 1.38 * $k}]
    cml_latch_r metal2 $x [expr {$yM + 1.6}] [expr {$x + 0.3}] 13.6
    cml_latch_v via1 $x 13.3 [expr {$x + 0.3}] 13.6
  }
  # gate bar (ib) from the ib column to MD_R, over all gate contacts (MT pads at yM+2.545)
  set g0 [expr {$yM + 2.545}]; set g1 [expr {$yM + 2.9}]
  lassign $::CML_LATCH_COL(ib) c0 c1
  cml_latch_r metal1 $c0 $g0 [expr {43.29 + 0.84}] $g1
  cml_latch_v via1 $c0 $g0 $c1 $g1
  cml_latch_col ib $g0 37.2
  # MD fingers: outer column = drain (ib) to the gate bar over Metal2, inner column = source
  foreach {xd xs} {12.02 13.40 43.98 42.60} {
    set xd [expr {$xd - 0.15}]
    set xs [expr {$xs - 0.15}]
    cml_latch_r metal2 $xd [expr {$yMD + 1.6}] [expr {$xd + 0.3}] [expr {$g1 - 0.02}]
    cml_latch_v via1 $xd [expr {$g0 + 0.03}] [expr {$xd + 0.3}] [expr {$g1 - 0.02}]
    cml_latch_r metal1 $xs 5.2 [expr {$xs + 0.3}] [expr {$yMD - 2.5}]
  }
  # Q13: collector and base (vcc) joined on its left, emitter (dmp) to the dmp column
  set b [kpin Q13 B]; set c [kpin Q13 C]; set e [kpin Q13 E]
  set sx0 [expr {[lindex $b 0] - 0.575}]; set sx1 [expr {[lindex $b 0] - 0.275}]
  cml_latch_r metal1 $sx0 [lindex $b 1] $sx1 [lindex $c 3]
  cml_latch_r metal1 $sx0 [lindex $b 1] [lindex $b 0] [lindex $b 3]
  cml_latch_r metal1 $sx0 [lindex $c 1] [expr {[lindex $c 0] + 0.05}] [lindex $c 3]
  lassign $::CML_LATCH_COL(vccl) c0 c1
  cml_latch_r metal1 $c0 8.7 $sx1 9.0
  cml_latch_v via1 $c0 8.7 $c1 9.0
  cml_latch_col vccl 8.7 35.3
  lassign $::CML_LATCH_COL(dmp) c0 c1
  cml_latch_r metal2 $c0 9.1 [lindex $e 0] 9.5
  # MPD: left column source (vss), right column drain (gsw), gate to the pd column
  cml_latch_r metal1 [expr {49.5 - 0.565}] 5.2 [expr {49.5 - 0.265}] [expr {6.6 - 0.4}]
  lassign $::CML_LATCH_COL(gsw) c0 c1
  cml_latch_r metal2 [expr {49.5 + 0.315}] 6.3 $c1 6.7
  lassign $::CML_LATCH_COL(pd) c0 c1
  cml_latch_r metal1 [expr {49.5 - 0.205}] [expr {6.6 + 0.545}] [expr {49.5 + 0.205}] 7.7
  cml_latch_r metal1 [expr {49.5 - 0.205}] 7.4 $c1 7.7
  cml_latch_v via1 $c0 7.4 $c1 7.7
  cml_latch_col pd 7.4 37.2
}

# a Metal1 patch from a kit bar BAR (x0 y0 x1 y1) at X0..X1, reaching to Y (up or down)
proc cml_latch_stub {bar x0 x1 y} {
  lassign $bar b0 b1 b2 b3
  cml_latch_r metal1 $x0 [expr {min($y, $b1)}] $x1 [expr {max($y, $b3)}]
}

# row C: ck stubs, t, io, dmp, et, eh, e1/e2 landings and the MSW connections
proc cml_latch_wire_rowc {XC yC yS} {
  # ck_p on the upper track (12.9..13.3), ck_n on the lower one (11.5..11.9), 1 um apart to keep
  # their mutual capacitance low; every base drops a 0.4 um Metal1 stub to a Metal1-Metal3 stack
  # on its track
  foreach {q net} {Q11 ck_p Q5 ck_p Q9 ck_p Q12 ck_n Q6 ck_n Q10 ck_n} {
    set xc [expr {([lindex [kpin $q B] 0] + [lindex [kpin $q B] 2]) / 2.0}]
    set t0 [expr {$net eq "ck_p" ? 12.9 : 11.5}]
    cml_latch_stub [kpin $q B] [expr {$xc - 0.2}] [expr {$xc + 0.2}] $t0
    cml_latch_v {via1 via2} [expr {$xc - 0.2}] $t0 [expr {$xc + 0.2}] [expr {$t0 + 0.4}]
  }
  lassign $::CML_LATCH_COL(ck_p) c0 c1
  # ck_p runs as far right as ck_n runs left, so that both tracks have the same length
  cml_latch_r metal3 $c0 12.9 [expr {56.0 - 11.05 + 0.2}] 13.3
  cml_latch_colvia ck_p via2 12.95 13.25
  cml_latch_col ck_p 12.9 37.2
  lassign $::CML_LATCH_COL(ck_n) c0 c1
  cml_latch_r metal3 [expr {11.05 - 0.2}] 11.5 $c1 11.9
  cml_latch_colvia ck_n via2 11.55 11.85
  cml_latch_col ck_n 11.5 37.2
  # MSW: outer columns (ts) joined under the device, met by the two ts columns from MT
  set xm0 [expr {$XC - 0.98}]; set xm1 [expr {$XC + 0.68}]
  cml_latch_r metal1 [expr {$XC - 1.6}] 13.3 [expr {$XC + 1.6}] 13.6
  cml_latch_r metal1 $xm0 13.3 [expr {$xm0 + 0.3}] [expr {$yS - 2.4}]
  cml_latch_r metal1 $xm1 13.3 [expr {$xm1 + 0.3}] [expr {$yS - 2.4}]
  # MSW gate contacts joined (gsw), and gsw over Metal1 from the gsw column
  cml_latch_r metal1 [expr {$XC - 0.62}] [expr {$yS + 2.545}] [expr {$XC + 0.62}] [expr {$yS + 2.92}]
  lassign $::CML_LATCH_COL(gsw) c0 c1
  cml_latch_r metal1 [expr {$XC + 0.5}] [expr {$yS + 2.545}] $c1 [expr {$yS + 2.92}]
  cml_latch_v via1 $c0 [expr {$yS + 2.57}] $c1 [expr {$yS + 2.9}]
  # t: Q5 and Q6 emitters and the MSW middle column on one Metal3 bar
  set e5 [kpin Q5 E]; set e6 [kpin Q6 E]
  cml_latch_v via2 [expr {[lindex $e5 0] - 0.2}] 16.4 [expr {[lindex $e5 2] + 0.2}] 16.8
  cml_latch_v via2 [expr {[lindex $e6 0] - 0.2}] 16.4 [expr {[lindex $e6 2] + 0.2}] 16.8
  cml_latch_v via2 [expr {$XC - 0.15}] 16.45 [expr {$XC + 0.15}] 16.75
  cml_latch_r metal3 [expr {[lindex $e5 0] - 0.2}] 16.4 [expr {[lindex $e6 2] + 0.2}] 16.8
  # io_n: Q12 and Q11 emitters on Metal2, to the io_n column on Metal3; io_p the mirror
  foreach {qa qb net} {Q12 Q11 io_n Q10 Q9 io_p} {
    set ea [kpin $qa E]; set eb [kpin $qb E]
    set xa [expr {([lindex $ea 0] + [lindex $ea 2]) / 2.0}]
    set xb [expr {([lindex $eb 0] + [lindex $eb 2]) / 2.0}]
    cml_latch_r metal2 $xa 16.4 $xb 16.8
    lassign $::CML_LATCH_COL($net) c0 c1
    # the stack sits on the outer emitter, 0.75 um off its centre towards the edge
    set xs [expr {$xa < $XC ? $xa - 0.75 : $xa + 0.45}]
    cml_latch_v via2 $xs 16.45 [expr {$xs + 0.3}] 16.75
    cml_latch_r metal3 [expr {min($c0, $xs)}] 16.4 [expr {max($c1, $xs + 0.3)}] 16.8
    cml_latch_colvia $net via2 16.45 16.75
  }
  cml_latch_col io_n 16.4 37.2
  cml_latch_col io_p 16.4 37.2
  # dmp: Q12 and Q10 collectors up on Metal3 to one line over row C, and to the dmp column
  foreach q {Q12 Q10} {
    set c [kpin $q C]
    set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
    cml_latch_stub $c [expr {$xc - 0.2}] [expr {$xc + 0.2}] 18.3
    cml_latch_v {via1 via2} [expr {$xc - 0.2}] 17.9 [expr {$xc + 0.2}] 18.3
    cml_latch_r metal3 [expr {$xc - 0.2}] 17.9 [expr {$xc + 0.2}] 20.3
  }
  lassign $::CML_LATCH_COL(dmp) c0 c1
  cml_latch_r metal3 $c0 19.9 [expr {44.95 + 0.2}] 20.3
  cml_latch_colvia dmp via2 19.95 20.25
  # et: RE1 and RE2 lower ends on one Metal1 bar, down to Q5's collector
  set r1 [kpin RE1 R1]; set r2 [kpin RE2 R1]
  cml_latch_r metal1 [lindex $r1 0] [lindex $r1 1] [lindex $r2 2] [lindex $r1 3]
  set c [kpin Q5 C]
  set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
  cml_latch_stub $c [expr {$xc - 0.2}] [expr {$xc + 0.2}] [lindex $r1 1]
  # e1 / e2: from Q1 / Q2 emitters (row A) down over RE1 / RE2's upper end to Q11 / Q9 collectors
  foreach {qa re qc} {Q1 RE1 Q11 Q2 RE2 Q9} {
    set xc [expr {([lindex [kpin $qa E] 0] + [lindex [kpin $qa E] 2]) / 2.0}]
    set x0 [expr {$xc < $XC ? $xc + 0.35 : $xc - 0.85}]
    set x1 [expr {$x0 + 0.5}]
    cml_latch_r metal2 $x0 17.88 $x1 [expr {[lindex [kpin $qa E] 1] + 0.3}]
    set r [kpin $re R2]
    cml_latch_v via1 $x0 [lindex $r 1] $x1 [lindex $r 3]
    cml_latch_stub [kpin $qc C] $x0 $x1 18.2
    cml_latch_v via1 $x0 17.88 $x1 18.2
  }
  # eh: Q3 and Q4 emitters joined on Metal2 across XC (row A), down at XC, over to Q6's collector
  set e3 [kpin Q3 E 2]; set e4 [kpin Q4 E 2]
  cml_latch_r metal2 [expr {[lindex $e3 0]}] 26.6 [expr {[lindex $e4 2]}] 27.6
  cml_latch_r metal2 [expr {$XC - 0.15}] 19.5 [expr {$XC + 0.15}] 27.0
  set c [kpin Q6 C]
  set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
  cml_latch_r metal2 [expr {$XC - 0.15}] 19.5 [expr {$xc + 0.2}] 19.8
  cml_latch_r metal2 [expr {$xc - 0.2}] 17.88 [expr {$xc + 0.2}] 19.8
  cml_latch_stub $c [expr {$xc - 0.2}] [expr {$xc + 0.2}] 18.2
  cml_latch_v via1 [expr {$xc - 0.2}] 17.88 [expr {$xc + 0.2}] 18.2
}

# row A: collector stubs and the q channel (three Metal3 tracks with one crossing near XC),
# the Q3/Q4 base straps, d_p/d_n at the top, the loads and the q pins' verticals
proc cml_latch_wire_rowa {XC yA} {
  set y2 23.0; set ym 24.1; set y1 25.2   ;# lower edges of the 0.4 um tracks (0.7 um apart)
  # collector stubs: {device stub-x0 track}
  foreach {q x0 t} {Q1 14.7 y1  Q3 23.05 y1  QN1 8.675 y2  Q2 40.9 y1  Q4 32.55 y1  QN2 46.925 y2} {
    set ty [set $t]
    cml_latch_stub [kpin $q C] $x0 [expr {$x0 + 0.4}] $ty
    cml_latch_v {via1 via2} $x0 $ty [expr {$x0 + 0.4}] [expr {$ty + 0.4}]
  }
  # Q3 / Q4 base straps (q_p / q_n) beside the collector bar, down to the tracks
  foreach {q x0 dir} {Q3 26.25 1 Q4 29.35 -1} {
    set b [kpin $q B]
    if {$dir > 0} {
      cml_latch_r metal1 [lindex $b 2] [lindex $b 1] [expr {$x0 + 0.4}] [lindex $b 3]
    } else {
      cml_latch_r metal1 $x0 [lindex $b 1] [lindex $b 0] [lindex $b 3]
    }
    cml_latch_r metal1 $x0 $y2 [expr {$x0 + 0.4}] [lindex $b 3]
    cml_latch_v {via1 via2} $x0 $y2 [expr {$x0 + 0.4}] [expr {$y2 + 0.4}]
  }
  # Q3's strap also lands on the middle track (the q_p crossing)
  cml_latch_v {via1 via2} 26.25 $ym 26.65 [expr {$ym + 0.4}]
  # the crossing: q_n jogs down at XC-0.7, q_p up at XC+0.7 (both 0.4 um from eh at XC)
  cml_latch_r metal2 27.15 $y2 27.45 [expr {$y1 + 0.4}]
  cml_latch_v via2 27.15 [expr {$y1 + 0.05}] 27.45 [expr {$y1 + 0.35}]
  cml_latch_v via2 27.15 [expr {$y2 + 0.05}] 27.45 [expr {$y2 + 0.35}]
  cml_latch_r metal2 28.55 $ym 28.85 [expr {$y1 + 0.4}]
  cml_latch_v via2 28.55 [expr {$ym + 0.05}] 28.85 [expr {$ym + 0.35}]
  cml_latch_v via2 28.55 [expr {$y1 + 0.05}] 28.85 [expr {$y1 + 0.35}]
  # tracks
  cml_latch_r metal3 14.7 $y1 27.45 [expr {$y1 + 0.4}]     ;# q_n, left
  cml_latch_r metal3 28.55 $y1 41.3 [expr {$y1 + 0.4}]     ;# q_p, right
  cml_latch_r metal3 26.25 $ym 28.85 [expr {$ym + 0.4}]    ;# q_p, crossing
  cml_latch_r metal3 8.675 $y2 26.65 [expr {$y2 + 0.4}]    ;# q_p, left
  cml_latch_r metal3 27.15 $y2 47.325 [expr {$y2 + 0.4}]   ;# q_n, right
  # d_p: QN1 and Q1 bases linked on Metal1, QN1's emitter up on Metal2 to the d_p vertical;
  # d_n the mirror
  foreach {qn q xv dir} {QN1 Q1 12.05 1 QN2 Q2 43.65 -1} {
    set bn [kpin $qn B]; set b [kpin $q B]
    if {$dir > 0} {
      set l0 [expr {[lindex $bn 2] - 0.3}]; set l1 [expr {[lindex $b 0] + 0.3}]
      set ex [expr {[lindex [kpin $qn E 1] 2] + 0.2}]
    } else {
      set l0 [expr {[lindex $b 2] - 0.3}]; set l1 [expr {[lindex $bn 0] + 0.3}]
      set ex [expr {[lindex [kpin $qn E 1] 0] - 0.2}]
    }
    set yb0 [lindex $b 1]
    cml_latch_r metal1 $l0 $yb0 $l1 [expr {$yb0 + 0.48}]
    cml_latch_r metal2 $xv [expr {$yb0 + 0.08}] [expr {$xv + 0.3}] 37.2
    cml_latch_v via1 $xv [expr {$yb0 + 0.08}] [expr {$xv + 0.3}] [expr {$yb0 + 0.43}]
    # emitter: Metal2 from the emitter pad's edge up and over to the vertical
    set ez0 [expr {min($ex, $ex - 0.4 * $dir)}]; set ez1 [expr {max($ex, $ex - 0.4 * $dir)}]
    cml_latch_r metal2 $ez0 27.5 $ez1 [expr {$yb0 + 0.78}]
    cml_latch_r metal2 [expr {min($ez0, $xv)}] [expr {$yb0 + 0.48}] [expr {max($ez1, $xv + 0.3)}] [expr {$yb0 + 0.78}]
  }
  # loads: Q3 / Q4 bases straight up to RL1 / RL2 lower ends; upper ends into the vcc rail
  foreach {q rl xv} {Q3 RL1 24.65 Q4 RL2 31.05} {
    set b [kpin $q B]; set r [kpin $rl R1]; set r2 [kpin $rl R2]
    set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    cml_latch_r metal1 [expr {$xc - 0.3}] [lindex $b 1] [expr {$xc + 0.3}] [lindex $r 3]
    cml_latch_v {via1 via2} [expr {[lindex $r2 0] + 0.1}] [lindex $r2 1] [expr {[lindex $r2 2] - 0.1}] [lindex $r2 3]
    # the q pin's vertical lands on the base bar
    cml_latch_stub $b $xv [expr {$xv + 0.3}] [expr {[lindex $b 1] + 0.33}]
    cml_latch_v via1 $xv [lindex $b 1] [expr {$xv + 0.3}] [expr {[lindex $b 1] + 0.33}]
    cml_latch_r metal2 $xv [lindex $b 1] [expr {$xv + 0.3}] 37.2
  }
  # RP2 / RP1 upper ends (io_n / io_p) onto their columns
  foreach {r net} {RP2 io_n RP1 io_p} {
    set t [kpin $r R2]
    lassign $::CML_LATCH_COL($net) c0 c1
    cml_latch_v via1 $c0 [expr {[lindex $t 1] - 0.03}] $c1 [expr {[lindex $t 3] + 0.03}]
  }
}

# pins: one row at the top edge (y 36.3..37.3); vcc and vss on their rails
proc cml_latch_wire_pins {} {
  set yp 36.5
  # pins sit 0.6 um apart (1.6 um pitch) over the edge columns, the others over their verticals
  foreach {name x col} {io_n 0.75 io_n ck_p 2.35 ck_p ib 3.95 ib pd 52.05 pd ck_n 53.65 ck_n io_p 55.25 io_p} {
    lassign $::CML_LATCH_COL($col) c0 c1
    cml_latch_pin $name $x $yp $c0 $c1
  }
  foreach {name x} {d_p 12.2 q_p 24.8 q_n 31.2 d_n 43.8} {
    cml_latch_pin $name $x $yp [expr {$x - 0.15}] [expr {$x + 0.15}]
  }
  # vdd is a port of the subckt that no device uses: a lone pin between q_p and q_n
  cml_latch_pin vdd 28.0 $yp
  pinlabel vcc metal3 27.5 34.15 28.5 35.15
  pinlabel vss metal3 27.5 4.2 28.5 5.2
}

# ================================================================ trim_dac
# trim_dac: 7-bit signed offset-trim DAC (XMS0..5, XMSX) and 6-bit level DAC (XML0..5),
# all mirrored from the diode XMREF (gate iref_in), with their lv NMOS switches, seven small
# inverters at vdd and the output switches XMCP/XMCN to io_p/io_n.
#
# Floorplan (y up, um; cell 94.0 x 66.3):
#   0.0 .. 1.5    vss rail: Metal1/2/3 stack over a p+ tap, full width (it returns the whole
#                 DAC current, up to 2.8 mA); the vss pin sits on it.
#   1.0 .. 49.4   current-source array, 14 rows x 36 fingers of l=2u in one unbroken diffusion
#                 per row, so every finger sees the same neighbours (end fingers are dummies).
#                 Rows 0-4 and 9-13 hold the w=2u fingers (XMREF, XML0..5), rows 5-8 the
#                 w=2.25u fingers (XMS0..5, XMSX): the trim block in the middle, the level block
#                 around it.  Two fingers share one drain ("slot"): vss | g | drain | g | vss ..;
#                 17 slots a row (16 in rows 4 and 9, which also hold the odd finger of XMREF,
#                 left end of row 4, and of XML0, right end of row 9: point-symmetric places).
#                 Slot pattern of every row: 5 4 5 3 5 4 5 o 2 o 5 4 5 3 5 4 5, a palindrome,
#                 and row r is the point mirror of row 13-r, so bits 5..2 (and s1) have their
#                 centroid exactly at the array centre in x and y; the "o" slots next to the
#                 centre take the small bits (1, 0, X) and the REF slots (rows 2-4 and 9-11,
#                 the w=2u rows nearest the centre).  What is left off-centre is the odd
#                 unit of each odd-sized device (REF 2.3 um, l0 8.0 um, l1 3.9 um, s0/sx 5 um
#                 from the centre, s0 and sx mirror each other).  Unused slots are dummies.
#                 Rows pair up (A below, B above) round a shared gate strip: the iref fingers run
#                 on into it and meet a poly bar, contacted to the iref Metal2 verticals at both
#                 array ends.  Every dummy finger (row ends, unused slots) is cut off that bar and
#                 has its gate on its own diffusion net (vss; l0 next to XML0's odd finger; the
#                 one next to XMREF's odd finger is all iref), so it is a dropped, shorted dummy.
#                 Sources go to Metal1 vss bars (with p+ taps, LU) between the pairs.  Each drain
#                 strip takes a via1 to its net's Metal2 track over its row (at most six nets a
#                 row); one Metal3 trunk per bit, at the x of the switch it feeds, collects the
#                 tracks of all rows and rises to the switch row.
#   50.0 .. 58.6  switch row: level switches XMLS5..0 (left), XMCP | XMCN mirrored about the
#                 cell centre x = 47, then XMX and the XMA/XMB pairs (right; each pair shares
#                 its source s_k in one diffusion: x | code_k | s_k | cb_k | y).  The trunks end
#                 in via stacks under the switch sources (50.0 .. 51.6).
#                 Currents (iref_in = 100 uA): l5 0.94 mA, l4 0.47, s5 0.42, x and y up to
#                 0.85, io_p up to 2.7 mA (all level bits and the trim sum), the whole DAC
#                 2.8 mA into vss.  Kit EM limits (11 y at 105 C): Metal1 1 mA/um (0.36 mA for
#                 narrow lines), Metal2/3 2 mA/um, 0.4 mA a via, 0.3 mA a contact.  So: x and y
#                 are 0.8 wide Metal2 buses (low over the 2 um right-hand switches, high over
#                 XMCP/XMCN, one jog each); io_p is a 1.2 tall Metal3 bus over the level
#                 switches and XMCP and rises 1.6 wide into its pin; io_n rises from XMCN the
#                 same way (mirror image); every io drain has a two-cut via1/via2 stack; the
#                 heavy source/drain regions are 0.8 wide with 0.6 Metal1 strips.  x crosses
#                 XMCN on its way to XMCP, so y runs on over XMCP too: both outputs see the
#                 same two buses.
#   60.0 .. 65.0  seven inverters (code_k -> cb_k, code6 -> sb) above their switches, each with
#                 its input column on the x of the XMA gate and its output on the x of the XMB
#                 gate, so code_k and cb_k drop straight down; nwell with n taps on vdd; vdd
#                 Metal3 rail over them.
#   65.3 .. 66.3  pins: iref_in, lev5..lev0 over their switches, io_p/io_n symmetric about
#                 x = 47 straight over XMCP/XMCN, code6, code0..code5 over their inverters.
#
# The MOS devices are painted explicitly (diffusion, gate, contact strips) with the kit
# generator's own dimensions (end region 0.34, contact 0.16 at 0.11 from the gate), so that one
# diffusion can carry fingers of many drain nets.

proc trim_dac_g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc trim_dac_r {layer x0 y0 x1 y1} {
  rect $layer [trim_dac_g $x0] [trim_dac_g $y0] [trim_dac_g $x1] [trim_dac_g $y1]
}
# a via1/via2 cut of 0.29 um centred at x y (gives one 0.19 cut with 0.05 enclosure)
proc trim_dac_via {v x y} {
  trim_dac_r $v [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# geometry of a finger row without painting: {diffusion centres} {gate centres} x_end
proc trim_dac_geom {x0 l sds} {
  set dcs [list [expr {$x0 + 0.15}]]
  set gcs {}
  set x [expr {$x0 + 0.34}]
  set nf [expr {[llength $sds] + 1}]
  for {set i 0} {$i < $nf} {incr i} {
    lappend gcs [expr {$x + $l / 2.0}]
    set x [expr {$x + $l}]
    if {$i < $nf - 1} {
      set sd [lindex $sds $i]
      lappend dcs [expr {$x + $sd / 2.0}]
      set x [expr {$x + $sd}]
    } else {
      lappend dcs [expr {$x + 0.19}]
      set x [expr {$x + 0.34}]
    }
  }
  list $dcs $gcs $x
}
# One row of MOS fingers in one diffusion.  pol n/p, diffusion from x0, bottom yd, finger width
# w, length l, sds = widths of the inner source/drain regions (one fewer than fingers); end
# regions are 0.34 (contact 0.07 from the edge, 0.11 from the gate), as the kit generator draws.
# Paints diffusion, gates, contact strips and poly end caps (eb below, et above).
# Returns {diffusion centres} {gate centres} x_end.
proc trim_dac_fet {pol x0 yd w l sds eb et} {
  if {$pol eq "n"} { set dif ndiff; set gat nmos; set con ndc } else { set dif pdiff; set gat pmos; set con pdc }
  lassign [trim_dac_geom $x0 $l $sds] dcs gcs x
  set y1 [expr {$yd + $w}]
  trim_dac_r $dif $x0 $yd $x $y1
  foreach gc $gcs {
    set gx [expr {$gc - $l / 2.0}]
    trim_dac_r $gat $gx $yd [expr {$gx + $l}] $y1
    if {$eb > 0} { trim_dac_r poly $gx [expr {$yd - $eb}] [expr {$gx + $l}] $yd }
    if {$et > 0} { trim_dac_r poly $gx $y1 [expr {$gx + $l}] [expr {$y1 + $et}] }
  }
  foreach dc $dcs {
    trim_dac_r $con [expr {$dc - 0.08}] [expr {$yd + 0.07}] [expr {$dc + 0.08}] [expr {$y1 - 0.07}]
  }
  list $dcs $gcs $x
}

# Metal1 strip 0.3 wide centred on a contact column
proc trim_dac_m1s {cx y0 y1} { trim_dac_r metal1 [expr {$cx - 0.15}] $y0 [expr {$cx + 0.15}] $y1 }
# array drain strip: 0.4 wide, so that a via1 at the strip's end is still enclosed sideways
proc trim_dac_m1d {cx y0 y1} { trim_dac_r metal1 [expr {$cx - 0.2}] $y0 [expr {$cx + 0.2}] $y1 }

# poly contact with a 0.4 x 0.4 Metal1 pad centred at x y; the poly under it must already
# extend 0.07 past the 0.16 cut (callers paint a 0.3 x 0.3 poly head or a 0.3/0.4 bar)
proc trim_dac_pc {x y} {
  trim_dac_r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  trim_dac_r pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
  trim_dac_r metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# p+ substrate tap strip (vss) of length along x (or y when vertical), centred on a line
proc trim_dac_ptap_h {x0 x1 yc} {
  trim_dac_r psd $x0 [expr {$yc - 0.15}] $x1 [expr {$yc + 0.15}]
  trim_dac_r psc [expr {$x0 + 0.07}] [expr {$yc - 0.08}] [expr {$x1 - 0.07}] [expr {$yc + 0.08}]
}
proc trim_dac_ptap_v {xc y0 y1} {
  trim_dac_r psd [expr {$xc - 0.15}] $y0 [expr {$xc + 0.15}] $y1
  trim_dac_r psc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
}

# the nets of the 37 diffusion regions of one array row from its slot codes
proc trim_dac_rownets {kind codes special} {
  set m {}
  foreach c $codes {
    switch -- $c {
      - { lappend m vss }
      R { lappend m iref }
      X { lappend m sx }
      default { lappend m [expr {$kind eq "L" ? "l$c" : "s$c"}] }
    }
  }
  set d [lrepeat 37 vss]
  switch -- $special {
    none {
      # d0 vss | dummy | d1 vss | slot c: drain d(2+2c) | ... | d35 vss | dummy | d36 vss
      for {set c 0} {$c < 17} {incr c} { lset d [expr {2 + 2 * $c}] [lindex $m $c] }
    }
    refleft {
      # d0 iref | shorted dummy | d1 iref | REF finger | d2 vss | slots at d(3+2k) | 2 dummies
      lset d 0 iref; lset d 1 iref
      for {set k 0} {$k < 16} {incr k} { lset d [expr {3 + 2 * $k}] [lindex $m $k] }
    }
    l0right {
      # 2 dummies | slots at d(3+2k) | d34 vss | XML0 finger | d35 l0 | shorted dummy | d36 l0
      for {set k 0} {$k < 16} {incr k} { lset d [expr {3 + 2 * $k}] [lindex $m $k] }
      lset d 35 l0; lset d 36 l0
    }
  }
  return $d
}

# a Metal2 vertical 0.3 wide from y0 to y1 at x, via1 at each y in vias
proc trim_dac_m2v {x y0 y1 vias} {
  set lo [tcl::mathfunc::min $y0 $y1 {*}$vias]; set hi [tcl::mathfunc::max $y0 $y1 {*}$vias]
  trim_dac_r metal2 [expr {$x - 0.15}] [expr {$lo - 0.2}] [expr {$x + 0.15}] [expr {$hi + 0.2}]
  foreach y $vias { trim_dac_via via1 $x $y }
}
proc trim_dac_pin {name x pin0 ytop} {
  set pinc [expr {$ytop - 0.5}]
  trim_dac_via via2 $x $pinc
  pinlabel $name metal3 [trim_dac_g [expr {$x - 0.5}]] [trim_dac_g $pin0] [trim_dac_g [expr {$x + 0.5}]] [trim_dac_g $ytop]
}

# the gate net of each of the 36 fingers of a row: iref, except a finger whose two sides are
# one net (end dummies, spare slots): its gate goes to that net too
proc trim_dac_rowgates {d} {
  set g {}
  for {set f 0} {$f < 36} {incr f} {
    set a [lindex $d $f]
    lappend g [expr {$a eq [lindex $d [expr {$f + 1}]] ? $a : "iref"}]
  }
  return $g
}

# a two-cut via (0.29 x 0.7, cuts one above the other) centred at x y
proc trim_dac_via2c {v x y} {
  trim_dac_r $v [expr {$x - 0.145}] [expr {$y - 0.35}] [expr {$x + 0.145}] [expr {$y + 0.35}]
}

proc draw_trim_dac {} {
  load trim_dac -silent
  box values 0 0 0 0

  # ------------------------------------------------------------------ heights
  set YLAND 50.0                    ;# trunk landing stacks (under the switch sources)
  set Yd 52.0                       ;# bottom of every switch diffusion
  set Yi 60.0                       ;# inverter row (its vss rail)
  set ytop 66.3; set pin0 [expr {$ytop - 1.0}]; set pinc [expr {$ytop - 0.5}]

  # ------------------------------------------------------------------ switch row data
  # name x0 w(finger) inner-source/drain-widths nets-of-diffusions gate-kind bus-level.
  # Diffusions that carry more than 0.36 mA (XMLS5 l5/io_p, XMLS4 l4, XMCP/XMCN inner,
  # XMA5/XMB5 s5) are 0.8 wide with a 0.6 Metal1 strip (Metal1 1 mA/um, narrow lines 0.36 mA)
  # and two-cut vias; currents at iref = 100 uA: l5 0.94 mA, l4 0.47, s5 0.42, x/y <= 0.85.
  set devs {
    XMLS5 14.0 5 {0.8 0.8 0.8} {io_p l5 io_p l5 io_p} comb L
    XMLS4 20.0 5 {0.8} {io_p l4 io_p} comb L
    XMLS3 26.0 6 {} {l3 io_p} single L
    XMLS2 31.0 4 {} {l2 io_p} single L
    XMLS01 36.0 2 {0.6} {l0 io_p l1} pair L
    XMCP 42.4 5 {0.8 0.8 0.8} {x io_p x io_p x} comb C
    XMCN 48.0 5 {0.8 0.8 0.8} {y io_n y io_n y} comb C
    XMX 54.0 2 {} {sx y} single R
    XMAB0 57.5 2 {0.6} {x s0 y} pair R
    XMAB1 61.5 2 {0.6} {x s1 y} pair R
    XMAB2 65.5 2 {0.6} {x s2 y} pair R
    XMAB3 69.5 4 {0.6} {x s3 y} pair R
    XMAB4 73.5 6 {0.6} {x s4 y} pair R
    XMA5 77.5 6 {0.8} {x s5 x} comb R
    XMB5 80.0 6 {0.8} {y s5 y} comb R
  }
  # trunk x = the x of the switch source it feeds; a device with two source diffusions of
  # one net (XMLS5) gets its trunk between them and a Metal1 plate under them
  foreach {name x0 w sdsw nets gk lev} $devs {
    lassign [trim_dac_geom $x0 0.13 $sdsw] dcs
    set xs {}
    foreach cx $dcs n $nets { if {[string match {[ls][0-9x]} $n]} { lappend xs $n $cx } }
    if {[llength $xs] == 4 && [lindex $xs 0] eq [lindex $xs 2]} {
      lappend trunkx([lindex $xs 0]) [expr {([lindex $xs 1] + [lindex $xs 3]) / 2.0}]
      set PLATE($name) [list [lindex $xs 1] [lindex $xs 3]]
    } else {
      foreach {n cx} $xs { lappend trunkx($n) $cx }
    }
  }

  # ------------------------------------------------------------------ array
  set X0 4.01                       ;# left edge of every row's diffusion
  set NF 36
  set X1 [expr {$X0 + 0.68 + $NF * 2.0 + ($NF - 1) * 0.38}]   ;# 89.99; centre 47.0
  set sds [lrepeat [expr {$NF - 1}] 0.38]
  set rows {
    {L "5 4 5 3 5 4 5 1 2 1 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 1 2 - 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 R 2 0 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 R 2 R 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 R 2 5 4 5 3 5 4 5" refleft}
    {S "5 4 5 3 5 4 5 - 2 - 5 4 5 3 5 4 5" none}
    {S "5 4 5 3 5 4 5 0 2 1 5 4 5 3 5 4 5" none}
    {S "5 4 5 3 5 4 5 1 2 X 5 4 5 3 5 4 5" none}
    {S "5 4 5 3 5 4 5 - 2 - 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 2 R 5 4 5 3 5 4 5" l0right}
    {L "5 4 5 3 5 4 5 R 2 R 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 0 2 R 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 - 2 - 5 4 5 3 5 4 5" none}
    {L "5 4 5 3 5 4 5 1 2 1 5 4 5 3 5 4 5" none}
  }
  set order {l5 l4 l3 l2 l1 l0 iref s5 s4 s3 s2 s1 s0 sx}
  foreach n [array names trunkx] { set trunklo($n) 1e9 }
  # vss Metal1 verticals at both array ends, 1.5 wide: each carries up to half the DAC
  # current (~1.4 mA of 2.8 mA) down to the rail (Metal1: 1 mA/um)
  set vsslx0 [expr {$X0 - 3.1}]; set vsslx1 [expr {$X0 - 1.6}]
  set vssrx0 [expr {$X1 + 1.6}]; set vssrx1 [expr {$X1 + 3.1}]
  set irl [expr {$X0 - 0.8}]; set irr [expr {$X1 + 0.8}]           ;# iref Metal2 verticals

  # bottom vss rail: Metal1 bar 0..1.5 (p+ tap), Metal2/Metal3 0..1.2 with via arrays; it
  # carries the whole DAC current (<= 2.8 mA) to wherever the level above taps it
  trim_dac_r metal1 $vsslx0 0 $vssrx1 1.5
  trim_dac_ptap_h [expr {$vsslx0 + 0.1}] [expr {$vssrx1 - 0.1}] 1.25
  trim_dac_r metal2 $vsslx0 0 $vssrx1 1.2
  trim_dac_r metal3 0 0 94.0 1.2
  trim_dac_r via1 [expr {$vsslx0 + 0.1}] 0.7 [expr {$vssrx1 - 0.1}] 1.1
  trim_dac_r via2 [expr {$vsslx0 + 0.1}] 0.05 [expr {$vssrx1 - 0.1}] 0.45

  set Yb 1.0
  set irlo 1e9; set irhi 0
  for {set p 0} {$p < 7} {incr p} {
    set rA [lindex $rows [expr {2 * $p}]]
    set rB [lindex $rows [expr {2 * $p + 1}]]
    set WA [expr {[lindex $rA 0] eq "L" ? 2.0 : 2.25}]
    set WB [expr {[lindex $rB 0] eq "L" ? 2.0 : 2.25}]
    set ya0 [expr {$Yb + 1.1}]; set ya1 [expr {$ya0 + $WA}]
    set yb0 [expr {$ya1 + 1.0}]; set yb1 [expr {$yb0 + $WB}]
    set Ybn [expr {$yb1 + 0.6}]
    # vss bar under this pair (the first one is the rail above)
    if {$p > 0} {
      trim_dac_r metal1 $vsslx0 $Yb $vssrx1 [expr {$Yb + 0.5}]
      trim_dac_ptap_h [expr {$vsslx1 + 0.3}] [expr {$vssrx0 - 0.3}] [expr {$Yb + 0.25}]
    }
    set rA_ [trim_dac_fet n $X0 $ya0 $WA 2.0 $sds 0 0]
    set rB_ [trim_dac_fet n $X0 $yb0 $WB 2.0 $sds 0 0]
    set dcs [lindex $rA_ 0]; set gcs [lindex $rA_ 1]
    # shared gate strip: the iref fingers continue into it and meet a poly bar 0.28 tall,
    # contacted at both array ends.  Dummy fingers stop short of the bar (0.18 poly space) and
    # have their gate tied to their own diffusion net on the row's outer side (the checker
    # drops a device only when drain, gate and source are one net).
    set ybar [expr {$ya1 + 0.5}]
    trim_dac_r poly [expr {$X0 - 1.0}] [expr {$ybar - 0.14}] [expr {$X1 + 1.0}] [expr {$ybar + 0.14}]
    foreach xg [list $irl $irr] {
      trim_dac_r poly [expr {$xg - 0.2}] [expr {$ybar - 0.2}] [expr {$xg + 0.2}] [expr {$ybar + 0.2}]
      trim_dac_pc $xg $ybar
      trim_dac_via via1 $xg $ybar
    }
    foreach side {A B} row [list $rA $rB] {
      set dn [trim_dac_rownets {*}$row]
      set gn [trim_dac_rowgates $dn]
      for {set f 0} {$f < $NF} {incr f} {
        set gc [lindex $gcs $f]; set gx0 [expr {$gc - 1.0}]; set gx1 [expr {$gc + 1.0}]
        set g [lindex $gn $f]
        if {$side eq "A"} {
          set yin0 $ya1; set yout $ya0; set s -1
        } else {
          set yin0 $yb0; set yout $yb1; set s 1
        }
        if {$g eq "iref"} {
          # into the bar / the usual 0.18 end cap outside
          if {$side eq "A"} { trim_dac_r poly $gx0 $ya1 $gx1 [expr {$ybar + 0.14}] } else { trim_dac_r poly $gx0 [expr {$ybar - 0.14}] $gx1 $yb0 }
          if {$side eq "A"} { trim_dac_r poly $gx0 [expr {$ya0 - 0.18}] $gx1 $ya0 } else { trim_dac_r poly $gx0 $yb1 $gx1 [expr {$yb1 + 0.18}] }
        } else {
          # end cap toward the bar, poly contact on the outer side
          if {$side eq "A"} { trim_dac_r poly $gx0 $ya1 $gx1 [expr {$ya1 + 0.18}] } else { trim_dac_r poly $gx0 [expr {$yb0 - 0.18}] $gx1 $yb0 }
          set ya [expr {$yout + $s * 0.45}]
          trim_dac_r poly $gx0 [expr {min($yout, $ya)}] $gx1 [expr {max($yout, $ya)}]
          set yc [expr {$yout + $s * 0.25}]
          trim_dac_r pc [expr {$gc - 0.08}] [expr {$yc - 0.08}] [expr {$gc + 0.08}] [expr {$yc + 0.08}]
          set ym [expr {$yout + $s * 0.1}]
          if {$g eq "vss"} {
            # Metal1 pad down (up) into the vss bar
            set yv [expr {$side eq "A" ? $Yb + 0.3 : $Ybn + 0.2}]
            trim_dac_r metal1 [expr {$gc - 0.2}] [expr {min($ym, $yv)}] [expr {$gc + 0.2}] [expr {max($ym, $yv)}]
          } else {
            # Metal1 across to the two neighbouring strips of the same net
            set yv [expr {$yout + $s * 0.37}]
            trim_dac_r metal1 [expr {[lindex $dcs $f] - 0.2}] [expr {min($ym, $yv)}] [expr {[lindex $dcs [expr {$f + 1}]] + 0.2}] [expr {max($ym, $yv)}]
          }
        }
      }
    }
    set irlo [expr {min($irlo, $ybar - 0.2)}]; set irhi [expr {max($irhi, $ybar + 0.2)}]
    # the two rows: strips, tracks, vias
    foreach side {A B} row [list $rA $rB] {
      lassign $row kind codes special
      set nets [trim_dac_rownets $kind $codes $special]
      set tn {}
      foreach n $order { if {$n in $nets} { lappend tn $n } }
      if {[llength $tn] > 6} { error "row with more than 6 nets" }
      foreach n $tn {
        set k [lsearch $tn $n]
        if {$side eq "A"} {
          set t0 [expr {$Yb + 0.685 + 0.5 * $k}]
        } else {
          set t0 [expr {$Ybn - 0.475 - 0.5 * $k}]
        }
        set ty($n) [expr {$t0 + 0.145}]
        if {$n eq "iref"} { set tx0 [expr {$X0 - 1.0}]; set tx1 [expr {$X1 + 1.0}] } else { set tx0 [expr {$X0 - 0.25}]; set tx1 [expr {$X1 + 0.25}] }
        trim_dac_r metal2 $tx0 $t0 $tx1 [expr {$t0 + 0.29}]
        if {[info exists trunkx($n)]} {
          foreach x $trunkx($n) { trim_dac_via via2 $x $ty($n) }
          set trunklo($n) [expr {min($trunklo($n), $t0)}]
        }
      }
      for {set j 0} {$j < 37} {incr j} {
        set cx [lindex $dcs $j]
        set n [lindex $nets $j]
        if {$side eq "A"} {
          if {$n eq "vss"} { trim_dac_m1s $cx $Yb $ya1 } else { trim_dac_m1d $cx [expr {$Yb + 0.68}] [expr {$ya1 + 0.41}] }
        } else {
          if {$n eq "vss"} { trim_dac_m1s $cx $yb0 [expr {$Ybn + 0.5}] } else { trim_dac_m1d $cx [expr {$yb0 - 0.41}] [expr {$Ybn - 0.18}] }
        }
        if {$n ne "vss"} { trim_dac_via via1 $cx $ty($n) }
      }
      array unset ty
    }
    set Yb $Ybn
  }
  # top vss bar
  set Ytb $Yb
  trim_dac_r metal1 $vsslx0 $Ytb $vssrx1 [expr {$Ytb + 0.5}]
  trim_dac_ptap_h [expr {$vsslx1 + 0.3}] [expr {$vssrx0 - 0.3}] [expr {$Ytb + 0.25}]
  # vss verticals at both ends (p+ taps under them), joining all bars and the rail
  trim_dac_r metal1 $vsslx0 0 $vsslx1 [expr {$Ytb + 0.5}]
  trim_dac_r metal1 $vssrx0 0 $vssrx1 [expr {$Yi + 0.5}]
  trim_dac_ptap_v [expr {($vsslx0 + $vsslx1) / 2}] 1.2 [expr {$Ytb + 0.4}]
  trim_dac_ptap_v [expr {($vssrx0 + $vssrx1) / 2}] 1.2 [expr {$Ytb + 0.4}]
  # iref verticals on Metal2: the left one rises to the iref_in pin
  trim_dac_r metal2 [expr {$irl - 0.2}] $irlo [expr {$irl + 0.2}] [expr {$pinc + 0.2}]
  trim_dac_r metal2 [expr {$irr - 0.2}] $irlo [expr {$irr + 0.2}] $irhi
  # Metal3 trunks with their landing stacks (via2 - Metal2 pad - via1, two cuts or more each,
  # 0.4 mA a cut); trunk width by current (Metal3 2 mA/um): l5 0.94 mA 1.0, l4 0.47 mA 0.6,
  # the rest (<= 0.42 mA) 0.4
  foreach n [array names trunkx] {
    set wt [expr {$n eq "l5" ? 1.0 : ($n eq "l4" ? 0.6 : 0.4)}]
    foreach x $trunkx($n) {
      set hw [expr {$wt / 2.0}]; set hv [expr {max(0.145, $hw - 0.055)}]
      trim_dac_r metal3 [expr {$x - $hw}] $trunklo($n) [expr {$x + $hw}] [expr {$YLAND + 0.8}]
      trim_dac_r metal2 [expr {$x - max(0.2, $hw)}] $YLAND [expr {$x + max(0.2, $hw)}] [expr {$YLAND + 1.6}]
      trim_dac_r via2 [expr {$x - $hv}] [expr {$YLAND + 0.05}] [expr {$x + $hv}] [expr {$YLAND + 0.75}]
      trim_dac_r via1 [expr {$x - $hv}] [expr {$YLAND + 0.85}] [expr {$x + $hv}] [expr {$YLAND + 1.55}]
    }
  }

  # ------------------------------------------------------------------ switch row
  set ysrc [expr {$YLAND + 0.8}]    ;# sources reach down to the landing via1
  # Metal2 buses for x and y, 0.8 wide (<= 0.85 mA): low over the right-hand switches (whose
  # diffusions are only 2 um tall), high over XMCP/XMCN (clear of their io via stacks), with
  # a jog each between XMCN and XMX.
  set BUS(R,x) [expr {$Yd + 0.55}]; set BUS(R,y) [expr {$Yd + 1.59}]
  set BUS(C,x) [expr {$Yd + 2.59}]; set BUS(C,y) [expr {$Yd + 3.63}]
  array set combpad {XMLS5 2 XMLS4 1 XMCP 0 XMCN 4 XMA5 1 XMB5 1}
  foreach {name x0 w sdsw nets gk lev} $devs {
    lassign [trim_dac_fet n $x0 $Yd $w 0.13 $sdsw 0.18 0] dcs gcs xe
    set yt [expr {$Yd + $w}]
    set yp [expr {$yt + 0.4}]
    set sdw [concat 0.34 $sdsw 0.34]
    foreach cx $dcs n $nets sd $sdw {
      set hw [expr {$sd >= 0.8 ? 0.3 : 0.15}]
      if {$n in {x y}} {
        trim_dac_r metal1 [expr {$cx - $hw}] $Yd [expr {$cx + $hw}] $yt
        trim_dac_via2c via1 $cx $BUS($lev,$n)
      } elseif {$n in {io_p io_n}} {
        # stack to the Metal3 io bus: via1 (2 cuts), Metal2 pad, via2 (2 cuts)
        trim_dac_r metal1 [expr {$cx - $hw}] $Yd [expr {$cx + $hw}] $yt
        trim_dac_via2c via1 $cx [expr {$Yd + 0.55}]
        trim_dac_r metal2 [expr {$cx - 0.19}] [expr {$Yd + 0.15}] [expr {$cx + 0.19}] [expr {$Yd + 1.95}]
        trim_dac_via2c via2 $cx [expr {$Yd + 1.55}]
      } else {
        # a source: down to its landing stack
        trim_dac_r metal1 [expr {$cx - $hw}] $ysrc [expr {$cx + $hw}] $yt
      }
    }
    set DC($name) $dcs; set YP($name) $yp; set YT($name) $yt
    switch -- $gk {
      single {
        set g [lindex $gcs 0]
        trim_dac_r poly [expr {$g - 0.065}] $yt [expr {$g + 0.065}] [expr {$yp - 0.15}]
        trim_dac_pc $g $yp
        set PAD($name) [list $g]
      }
      pair {
        foreach g $gcs {
          trim_dac_r poly [expr {$g - 0.065}] $yt [expr {$g + 0.065}] [expr {$yp - 0.15}]
          trim_dac_pc $g $yp
        }
        set PAD($name) $gcs
      }
      comb {
        foreach g $gcs { trim_dac_r poly [expr {$g - 0.065}] $yt [expr {$g + 0.065}] [expr {$yp - 0.15}] }
        trim_dac_r poly $x0 [expr {$yp - 0.15}] $xe [expr {$yp + 0.15}]
        set px [lindex $dcs $combpad($name)]
        trim_dac_pc $px $yp
        set PAD($name) [list $px]
      }
    }
    if {[info exists PLATE($name)]} {
      lassign $PLATE($name) a b
      trim_dac_r metal1 [expr {$a - 0.3}] $ysrc [expr {$b + 0.3}] [expr {$YLAND + 1.6}]
    }
  }
  # x and y buses with their jogs (j1 for x, j2 for y) between XMCN and XMX
  set j1 52.25; set j2 53.29
  set xl [expr {[lindex $DC(XMCP) 0] - 0.3}]
  foreach n {x y} j [list $j1 $j2] xr [list [expr {[lindex $DC(XMA5) 2] + 0.3}] [expr {[lindex $DC(XMB5) 2] + 0.3}]] {
    set c $BUS(C,$n); set r $BUS(R,$n)
    trim_dac_r metal2 $xl [expr {$c - 0.4}] [expr {$j + 0.4}] [expr {$c + 0.4}]
    trim_dac_r metal2 [expr {$j - 0.4}] [expr {$r - 0.4}] [expr {$j + 0.4}] [expr {$c + 0.4}]
    trim_dac_r metal2 [expr {$j - 0.4}] [expr {$r - 0.4}] $xr [expr {$r + 0.4}]
  }
  # io_p: Metal3 bus 1.2 tall (L currents <= 1.85 mA) over all level switches and XMCP, then
  # 1.6 wide up to the pin (all of io_p, <= 2.7 mA); io_n the mirror image over XMCN (a local
  # piece and the same 1.6 vertical), so the two outputs are alike but for the level bus.
  set yb0 [expr {$Yd + 0.95}]; set yb1 [expr {$Yd + 2.15}]
  set pc [lindex $DC(XMCP) 2]; set nc [lindex $DC(XMCN) 2]
  trim_dac_r metal3 [expr {[lindex $DC(XMLS5) 0] - 0.4}] $yb0 [expr {[lindex $DC(XMCP) 3] + 0.3}] $yb1
  trim_dac_r metal3 [expr {[lindex $DC(XMCN) 1] - 0.3}] $yb0 [expr {[lindex $DC(XMCN) 3] + 0.3}] $yb1
  foreach net {io_p io_n} x [list $pc $nc] {
    trim_dac_r metal3 [expr {$x - 0.8}] $yb0 [expr {$x + 0.8}] $pin0
    pinlabel $net metal3 [trim_dac_g [expr {$x - 0.5}]] [trim_dac_g $pin0] [trim_dac_g [expr {$x + 0.5}]] [trim_dac_g $ytop]
  }

  # ------------------------------------------------------------------ inverters
  set ivx0 53.4; set ivx1 81.2
  trim_dac_r metal1 $ivx0 $Yi $vssrx1 [expr {$Yi + 0.5}]
  trim_dac_ptap_h [expr {$ivx0 + 0.1}] [expr {$vssrx0 - 0.3}] [expr {$Yi + 0.25}]
  trim_dac_r nwell $ivx0 [expr {$Yi + 2.2}] $ivx1 [expr {$Yi + 5.0}]
  trim_dac_r metal1 $ivx0 [expr {$Yi + 4.1}] $ivx1 [expr {$Yi + 4.6}]
  set ntx0 [expr {$ivx0 + 0.3}]; set ntx1 [expr {$ivx1 - 0.3}]
  trim_dac_r nsd $ntx0 [expr {$Yi + 4.2}] $ntx1 [expr {$Yi + 4.5}]
  trim_dac_r nsc [expr {$ntx0 + 0.07}] [expr {$Yi + 4.27}] [expr {$ntx1 - 0.07}] [expr {$Yi + 4.43}]
  # each inverter: input contact at xin (= the x of the switch gate it also drives), gate
  # 0.475 to its right, output strip 0.73 to its right (= the x of the XMB gate it drives)
  set invs [list 6 [lindex $PAD(XMX) 0]]
  for {set k 0} {$k < 5} {incr k} { lappend invs $k [lindex $PAD(XMAB$k) 0] }
  lappend invs 5 [lindex $PAD(XMA5) 0]
  set yin [expr {$Yi + 2.05}]
  foreach {k xin} $invs {
    set gx [expr {$xin + 0.475}]
    set x0 [expr {$gx - 0.405}]
    lassign [trim_dac_fet n $x0 [expr {$Yi + 1.0}] 0.5 0.13 {} 0.18 0] dn
    lassign [trim_dac_fet p $x0 [expr {$Yi + 2.6}] 1.0 0.13 {} 0 0.18] dp
    # gate through both, with a poly stub to the input contact on the source side
    trim_dac_r poly [expr {$gx - 0.065}] [expr {$Yi + 1.5}] [expr {$gx + 0.065}] [expr {$Yi + 2.6}]
    trim_dac_r poly [expr {$xin - 0.15}] [expr {$yin - 0.15}] [expr {$gx + 0.065}] [expr {$yin + 0.15}]
    trim_dac_pc $xin $yin
    # sources to the rails, drains joined (the output)
    trim_dac_m1s [lindex $dn 0] $Yi [expr {$Yi + 1.5}]
    trim_dac_m1s [lindex $dp 0] [expr {$Yi + 2.6}] [expr {$Yi + 4.1}]
    set xo [lindex $dn 1]
    trim_dac_m1s $xo [expr {$Yi + 1.0}] [expr {$Yi + 3.6}]
    set OUT($k) $xo
    # vdd rail to the Metal3 rail, right of the output column (clear of the Metal2 verticals);
    # via1 and via2 side by side on a Metal2 pad, not stacked
    set xv [expr {$xin + 2.1}]
    trim_dac_via via1 $xv [expr {$Yi + 4.35}]
    trim_dac_r metal2 [expr {$xv - 0.8}] [expr {$Yi + 4.15}] [expr {$xv + 0.2}] [expr {$Yi + 4.55}]
    trim_dac_via via2 [expr {$xv - 0.6}] [expr {$Yi + 4.35}]
  }
  trim_dac_r metal3 $ivx0 [expr {$Yi + 3.7}] $ivx1 [expr {$Yi + 4.7}]
  pinlabel vdd metal3 [expr {$ivx1 - 1.0}] [trim_dac_g [expr {$Yi + 3.7}]] $ivx1 [trim_dac_g [expr {$Yi + 4.7}]]

  # ------------------------------------------------------------------ gate wiring and pins
  # code_k: pin -> inverter input -> XMA_k gate; cb_k: inverter output -> XMB_k gate
  for {set k 0} {$k < 5} {incr k} {
    lassign $PAD(XMAB$k) ga gb
    trim_dac_m2v $ga $YP(XMAB$k) [expr {$pinc + 0.2}] [list $YP(XMAB$k) $yin]
    trim_dac_pin code$k $ga $pin0 $ytop
    trim_dac_m2v $gb $YP(XMAB$k) $yin [list $YP(XMAB$k) $yin]
  }
  # bit 5: XMA5 and XMB5 are separate two-finger devices; cb5 jogs right to XMB5
  set ga [lindex $PAD(XMA5) 0]; set gb [lindex $PAD(XMB5) 0]
  trim_dac_m2v $ga $YP(XMA5) [expr {$pinc + 0.2}] [list $YP(XMA5) $yin]
  trim_dac_pin code5 $ga $pin0 $ytop
  set yj [expr {$YP(XMB5) + 0.9}]
  trim_dac_m2v $OUT(5) $yj $yin [list $yin]
  trim_dac_r metal2 [expr {$OUT(5) - 0.15}] [expr {$yj - 0.15}] [expr {$gb + 0.15}] [expr {$yj + 0.15}]
  trim_dac_m2v $gb $YP(XMB5) $yj [list $YP(XMB5)]
  # code6: pin -> inverter 6 input -> XMX gate, and by Metal1 at XMCN's pad height to XMCN
  set g6 [lindex $PAD(XMX) 0]
  trim_dac_m2v $g6 $YP(XMX) [expr {$pinc + 0.2}] [list $YP(XMX) $yin $YP(XMCN)]
  trim_dac_pin code6 $g6 $pin0 $ytop
  set pn [lindex $PAD(XMCN) 0]
  trim_dac_r metal1 [expr {$pn - 0.2}] [expr {$YP(XMCN) - 0.2}] [expr {$g6 + 0.2}] [expr {$YP(XMCN) + 0.2}]
  # sb: inverter 6 output down to ysb, Metal1 left over XMCN/XMCP to XMCP's pad
  set ysb [expr {$YP(XMCN) + 0.8}]
  trim_dac_m2v $OUT(6) $ysb $yin [list $ysb $yin]
  set pp [lindex $PAD(XMCP) 0]
  trim_dac_r metal1 [expr {$pp - 0.2}] [expr {$ysb - 0.2}] [expr {$OUT(6) + 0.2}] [expr {$ysb + 0.2}]
  trim_dac_r metal1 [expr {$pp - 0.2}] $YP(XMCP) [expr {$pp + 0.2}] $ysb
  # lev_k: straight up from the gate pads (lev0/lev1 pads are 0.73 apart: they jog apart)
  foreach k {5 4 3 2} dev {XMLS5 XMLS4 XMLS3 XMLS2} {
    set x [lindex $PAD($dev) 0]
    trim_dac_m2v $x $YP($dev) [expr {$pinc + 0.2}] [list $YP($dev)]
    trim_dac_pin lev$k $x $pin0 $ytop
  }
  lassign $PAD(XMLS01) g0 g1
  set yj 61.0
  foreach k {0 1} g [list $g0 $g1] xp {35.0 38.5} {
    trim_dac_m2v $g $YP(XMLS01) $yj [list $YP(XMLS01)]
    trim_dac_r metal2 [expr {min($g, $xp) - 0.15}] [expr {$yj - 0.15}] [expr {max($g, $xp) + 0.15}] [expr {$yj + 0.15}]
    trim_dac_m2v $xp $yj [expr {$pinc + 0.2}] {}
    trim_dac_pin lev$k $xp $pin0 $ytop
  }
  # iref_in on the left iref vertical
  trim_dac_pin iref_in $irl $pin0 $ytop
  # vss pin on the bottom rail
  pinlabel vss metal3 46.5 0.1 47.5 1.1
}

# ================================================================ dfe_half
# ---- the block: dfe_half ----
# Floorplan: the leaf cells in one row, in signal order along the tap-1 loop (tap 2's and tap 1's
# DACs, tap_sel, the summer, E's and D's lat_in1, the data latch, L2, the trim DAC), their tops
# on one line, where their Metal3 signal pins are; above them a channel of Metal5 tracks, one a
# net (two nets whose spans are apart may share one), joined to the pins by Metal4 columns
# (via3 on the pin, via4 on the track). The fast nets take the tracks nearest the row, 1.5 um
# apart, the data latch's q first (FAST below).
# Pins in a cell's lower half (the supplies on their rails) go down to a second channel below
# the row; a net with pins in both joins its two tracks past the row's right end. Supplies take
# 3 um tracks.
set GAP 3.0
set ROW {
  xt2  tap_dac
  xt1  tap_dac
  xts  tap_sel
  xsum dfe_sum
  xswe lat_in1
  xswd lat_in1
  xl1  cml_latch
  xl2  cml_latch
  xtrim trim_dac
}
# instance port -> block net, in each leaf's .subckt order (cml_latch's vdd pin, which no device
# of it uses, is left unjoined)
array set CONN {
  xsum {in_p in_p in_n in_n t1_p t1_p t1_n t1_n t2_p t2_p t2_n t2_n out_p s_p out_n s_n it1p it1p it1n it1n it2p it2p it2n it2n ib ib_sum vcc vcc vss vss}
  xt1 {code0 tap1_0 code1 tap1_1 code2 tap1_2 code3 tap1_3 code4 tap1_4 code5 tap1_5 pd vss iref_in ib_t1 it_p it1p it_n it1n vdd vdd vss vss}
  xt2 {code0 tap2_0 code1 tap2_1 code2 tap2_2 code3 tap2_3 code4 tap2_4 code5 tap2_5 pd pd_tap2 iref_in ib_t2 it_p it2p it_n it2n vdd vdd vss vss}
  xts {a_p fb_p a_n fb_n b_p fbs_p b_n fbs_n sel sel out_p t1_p out_n t1_n ib ib_ts vcc vcc vdd vdd vss vss}
  xswd {a_p s_p a_n s_n cm cm cal cal_d out_p ld_p out_n ld_n vcc vcc vdd vdd vss vss}
  xswe {a_p s_p a_n s_n cm cm cal cal_e out_p le_p out_n le_n vcc vcc vdd vdd vss vss}
  xl1 {d_p ld_p d_n ld_n ck_p ckl_p ck_n ckl_n q_p q_p q_n q_n io_p io_p io_n io_n pd pd ib ib_l1 vcc vcc vss vss}
  xtrim {code0 trim0 code1 trim1 code2 trim2 code3 trim3 code4 trim4 code5 trim5 code6 trim6 lev0 vss lev1 vss lev2 vss lev3 vss lev4 vss lev5 vss iref_in ib_tr io_p io_p io_n io_n vdd vdd vss vss}
  xl2 {d_p q_p d_n q_n ck_p ck2_p ck_n ck2_n q_p q2_p q_n q2_n io_p q2_p io_n q2_n pd pd ib ib_l2 vcc vcc vss vss}
}
# block nets in track order (nearest the row first); the block's ports are labelled on their track
# The fast nets in track order, nearest the row first: the data latch's q, whose load sets the
# latch's clock-to-q in the tap-1 loop (dfe_loop: each fF on q costs about 1 ps,
# docs/notes/dfe_half-loop-coupling.md), then tap_sel's output t1 on the same two tracks (its
# span, tap_sel to the summer, is clear of q's, the data latch to L2), the summer's output s,
# the latch input ld, then the rest of the loop and the tap and clock nets.
set FAST {q_p q_n t1_p t1_n s_p s_n ld_p ld_n fb_p fb_n le_p le_n in_p in_n it1p it1n it2p it2n
  io_p io_n t2_p t2_n q2_p q2_n fbs_p fbs_n ckl_p ckl_n ck2_p ck2_n}
# a net drawn on another's track, beside it on the row
array set SHARE {t1_p q_p t1_n q_n}
# the tracks 3 um after these (not 1.5 um): q_p to q_n, whose opposite swings double the
# coupling between them
set WIDE_AFTER {q_p}
set SLOW {cm
  sel cal_d cal_e pd pd_tap2 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2
  tap2_3 tap2_4 tap2_5 trim0 trim1 trim2 trim3 trim4 trim5 trim6
  ib_sum ib_t1 ib_t2 ib_ts ib_l1 ib_l2 ib_tr}
set SUPPLY {vdd vcc vss}
set INNER {t1_p t1_n ld_p ld_n io_p io_n it1p it1n it2p it2n}

# every leaf's port labels (Metal3 pins), read in the leaf itself before the block is loaded
# (findlabel then answers in the leaf's own coordinates)
proc leaf_pins {} {
  foreach {inst cell} $::ROW {
    if {[info exists ::LSIZE($cell)]} continue
    load $cell
    select top cell
    set ::LSIZE($cell) [box values]
    foreach {port net} $::CONN($inst) {
      if {[catch {findlabel $port} e]} { error "dfe_half: $cell has no port label $port" }
      set ::LPIN($cell,$port) [box values]
    }
  }
}
proc lpin {inst port} {
  lassign $::AT($inst) cell ox oy
  lassign $::LPIN($cell,$port) x0 y0 x1 y1
  list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]
}

# the Metal4 column of one pin to its track at y yt (via3 on the pin, via4 on the track; with
# pin 0 a join of two tracks, via4 at both ends)
proc column {net cx cy yt cw {pin 1}} {
  set h [expr {$cw / 2.0}]
  if {$pin} {
    rect via3 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
  } else {
    rect via4 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
  }
  rect metal4 [expr {$cx - $h}] [expr {min($cy, $yt) - $h}] [expr {$cx + $h}] [expr {max($cy, $yt) + $h}]
  rect via4 [expr {$cx - $h}] [expr {$yt - $h}] [expr {$cx + $h}] [expr {$yt + $h}]
  set lo [expr {min($cy, $yt) - $h}]
  set hi [expr {max($cy, $yt) + $h}]
  foreach c $::COLS {
    lassign $c n2 a0 a1 b0 b1
    if {$n2 ne $net && $a0 < $cx + $h + 0.3 && $cx - $h - 0.3 < $a1 && $b0 < $hi + 0.3 && $lo - 0.3 < $b1} {
      error "dfe_half: the Metal4 columns of $net and $n2 meet at x = $cx"
    }
  }
  lappend ::COLS [list $net [expr {$cx - $h}] [expr {$cx + $h}] $lo $hi]
}

proc dfe_half_draw {} {
  leaf_pins
  load dfe_half -silent
  # the row
  # the row's cells hang from one top line, where their signal pins are: every signal column
  # from a pin up to its track is then a few um long, whatever the cell's height
  set top 0
  foreach {inst cell} $::ROW {
    lassign $::LSIZE($cell) cx0 cy0 cx1 cy1
    set top [expr {max($top, $cy1)}]
  }
  set x 2.0
  foreach {inst cell} $::ROW {
    lassign $::LSIZE($cell) cx0 cy0 cx1 cy1
    set oy [expr {$top - $cy1}]
    box_um $x $oy $x $oy
    getcell $cell child 0 0
    identify $inst
    set ::AT($inst) [list $cell $x $oy $cy1]
    set x [expr {$x + $cx1 + $::GAP}]
  }
  set xend [expr {$x + 1.0}]
  # each net's pins, upper (to the channel above the row) or lower (to the one below)
  foreach net [concat $::FAST $::SLOW $::SUPPLY] {
    set UP($net) {}
    set DN($net) {}
    foreach {inst cell} $::ROW {
      lassign $::AT($inst) c ox oy h
      foreach {port n} $::CONN($inst) {
        if {$n ne $net} continue
        lassign [lpin $inst $port] px0 py0 px1 py1
        set p [list [expr {($px0 + $px1) / 2.0}] [expr {($py0 + $py1) / 2.0}]]
        if {[lindex $p 1] > $oy + $h / 2.0} { lappend UP($net) $p } else { lappend DN($net) $p }
      }
    }
    if {$UP($net) eq "" && $DN($net) eq ""} { error "dfe_half: net $net reaches no pin" }
  }
  set ::COLS {}
  set yu [expr {$top + 3.0}]
  set yd -3.0
  set xj $xend
  foreach net [concat $::FAST $::SLOW $::SUPPLY] {
    set wide [expr {$net in $::SUPPLY}]
    set tw [expr {$wide ? 3.0 : 0.4}]
    set cw [expr {$wide ? 1.0 : 0.4}]
    set tracks {}
    foreach side {UP DN} {
      set pins [set ${side}($net)]
      if {$pins eq ""} continue
      # a fast net's track keeps 1.5 um from the next (3 um after WIDE_AFTER's)
      set sp [expr {$net in $::FAST ? ($net in $::WIDE_AFTER ? 3.0 : 1.5) : 0.5}]
      set xa [expr {[tcl::mathfunc::min {*}[lmap p $pins {lindex $p 0}]] - $cw / 2.0}]
      set xb [expr {[tcl::mathfunc::max {*}[lmap p $pins {lindex $p 0}]] + $cw / 2.0}]
      if {$side eq "UP" && [info exists ::SHARE($net)]} {
        lassign $::UPTRACK($::SHARE($net)) yt ta tb
        if {!($xb + 2.0 < $ta || $tb + 2.0 < $xa)} {
          error "dfe_half: $net ($xa to $xb) cannot share the track of $::SHARE($net) ($ta to $tb)"
        }
      } elseif {$side eq "UP"} {
        set yt [expr {$yu + $tw / 2.0}]
        set yu [expr {$yu + $tw + $sp}]
      } else {
        set yt [expr {$yd - $tw / 2.0}]
        set yd [expr {$yd - $tw - 0.5}]
      }
      set xs {}
      foreach p $pins {
        lassign $p cx cy
        column $net $cx $cy $yt $cw
        lappend xs $cx
      }
      set x0 [expr {[tcl::mathfunc::min {*}$xs] - $cw / 2.0}]
      set x1 [expr {[tcl::mathfunc::max {*}$xs] + $cw / 2.0}]
      if {$side eq "UP"} { set ::UPTRACK($net) [list $yt $x0 $x1] }
      lappend tracks [list $side $yt $x0 $x1]
    }
    # a net with pins above and below: both tracks run to a column past the row's right end
    if {[llength $tracks] == 2} {
      set xj [expr {$xj + $cw / 2.0 + 0.5}]
      lassign [lindex $tracks 0] s ya
      lassign [lindex $tracks 1] s yb
      column $net $xj $ya $yb $cw 0
      set k 0
      foreach t $tracks {
        lassign $t s yt x0 x1
        lset tracks $k [list $s $yt $x0 [expr {$xj + $cw / 2.0}]]
        incr k
      }
      set xj [expr {$xj + $cw / 2.0}]
    }
    # a track spans its pins only; a port of the block is labelled on its (first) track's left end,
    # so the level above meets it where the cells use it
    set k 0
    foreach t $tracks {
      lassign $t s yt x0 x1
      rect metal5 $x0 [expr {$yt - $tw / 2.0}] $x1 [expr {$yt + $tw / 2.0}]
      if {$net ni $::INNER && $k == 0} {
        pinlabel $net metal5 $x0 [expr {$yt - $tw / 2.0}] [expr {$x0 + 1.0}] [expr {$yt + $tw / 2.0}]
      }
      incr k
    }
  }
}

# ---- main ----
gds readonly true
gds read kit_cells.gds
source kit_cells.gds.pins.tcl
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# the first gencell call of a fresh -dnull session does not land: a throw-away one, in a scratch
# cell that is never written
load scratch0 -silent
catch {magic::gencell sg13g2::sg13_lv_nmos dummy0 w 1 l 0.13}
foreach leaf {dfe_sum tap_dac tap_sel lat_in1 cml_latch trim_dac} {
  load scratch0
  draw_$leaf
}
dfe_half_draw
load dfe_half
select top cell
lassign [box values] x0 y0 x1 y1
gds write dfe_half.gds
puts [format "dfe_half: wrote dfe_half.gds, %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
quit -noprompt
