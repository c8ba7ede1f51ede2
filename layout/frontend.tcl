# ------------------------------------------------------------------------------
# frontend.tcl  drawn RGC pair, dummy photodiode and local references
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/frontend.tcl

# ---------------------------------------------------------------- halves
# Each matched device of cells/frontend.spice is drawn as two equal halves in
# parallel, A for the signal device and B for its replica.  A quad is a 2 x 2
# cross-quad (A B over B A), a row is A B B A.  Rows and quads carry a shorted
# dummy at both ends, except M4, whose four halves sit in isolated p-wells of
# their own.  C1 and C1r are their two plates each (C1a, C1ar, C1br, C1b).
#   pair  kind   w     l     nf  per half
#   m5    pfet   5.0   0.15   2  row
#   m4    nfet   5.0   1.0    8  quad, deep n-well
#   m1    nfet   5.0   0.15   9  quad
#   m3    nfet   2.0   1.0    8  quad
#   m2    nfet   5.0   0.5   22  quad
#   r1    res    1.41  2.58   1  row
#   mb    pfet   5.0   1.0   36  quad
#   c1    mim    30    21.6   1  row
#
# The local references, the enable inverter and the switches are drawn whole,
# each as its own device of the schematic.
#   device              kind   w     l      nf  place
#   XMR3a, XMR3b        nfet   2.0   1.0     1  M3 quad, top left and bottom right
#   XMP9                pfet   5.0   1.0     3  XMB quad, left of the top row
#   XMH, XMHr           nfet   0.42  0.15    1  both ends of the R1 row
#   XMUbp, XMEp         pfet   1.0   0.15    1  left column, above XMP9
#   XMEn, XMDfr, XMDb3  nfet   0.5   0.15    1  left column, above XMP9
#   XR3a to XR3d        res    0.69  26.75   1  left column
#   XR5                 res    0.69  20      1  beside the left vss rail at M4
#   XC3a to XC3c        mim    25    25      1  left of the left vss rail
#   XC3d                mim    25    25      1  right of the right vss rail, mirrored
#   XCbp                mim    30    30      1  right of the right vss rail, above XMB

# ---------------------------------------------------------------- currents
# Worst DC current of the five corners (frontend_op on the schematic): M1 and
# M4 555 uA, M3 440 uA, XMB and M2 183 uA, XMR3a and XMR3b 29 uA each, XMP9
# 7.8 uA.  The inverter, the pull-up, the pull-downs and the holds carry
# leakage only, under 0.1 uA.  Each half carries half of its device.  The
# kit's figures at Tj = 90 C: met1 and met2 2.8 mA/um, met3 and met4
# 6.8 mA/um, mcon 0.36 mA, via1 0.29 mA, via2 and via3 0.48 mA a cut.
#
#   path                                 current   drawn             load
#   strip mcon, M1 and M4 inner strip    69 uA     14 cuts            1%
#   strip mcon, M3 inner strip           55 uA     5 cuts             3%
#   strip mcon, XMR3a and XMR3b          29 uA     5 cuts             2%
#   strip via1, M1 inner strip           62 uA     1 cut             21%
#   strip via1, M4 inner strip           69 uA     1 cut             24%
#   strip via1, M3 inner strip           55 uA     1 cut             19%
#   strip via1, XMR3a and XMR3b          29 uA     1 cut             10%
#   strip via1, XMB, M2 and XMP9         8 uA      1 cut              3%
#   half line met2 (outs, in)            278 uA    0.3 um            33%
#   half line to trunk via2              278 uA    2 cuts            29%
#   trunk met3 (outs, in, g1)            555 uA    0.4 um            20%
#   ifr line met2, port to XMR3a         58 uA     0.3 um             7%
#   ifr drain vias, XMR3a and XMR3b      29 uA     1 cut each        10%
#   ifr met4 across to XMR3b             29 uA     0.3 um             1%
#   ibp line met2, port to XMP9          8 uA      0.3 um             1%
#   supply line met2, M4 half (vdd)      278 uA    0.4 um            25%
#   supply line to rail via2             278 uA    2 cuts            29%
#   supply line met2, M3 half, XMR3      249 uA    0.4 um            22%
#   supply line to rail via2             249 uA    2 cuts            26%
#   vdd rail met3, below the port        1.48 mA   1.0 um            22%
#   vss rail met3, beside the port       1.30 mA   1.0 um            19%
#   vss strap met2 (R1 ring line)        0.65 mA   0.4 um            58%
#   vss strap to rail via2               0.65 mA   2 cuts            68%
#   vdd strap met2 (M5 supply line)      0.24 mA   0.4 um            22%
#   vdd strap to rail via2               0.24 mA   2 cuts            25%
#   vdd strap met4 (under C1)            0.50 mA   0.8 um             9%
#   vdd strap to rail via3               0.50 mA   4 cuts            26%
#
# Supply paths at ff_hot (vdd 1.48 mA, vss 1.30 mA), with met1 and met2 at
# 0.125 ohm a square, met3 and met4 at 0.047, mcon 9.3 ohm, via1 4.5, via2
# and via3 3.41 ohm a cut.  The two vdd straps share the right rail's 0.74 mA
# by their resistance.  Each drop runs from the port to the device's strips,
# from a solve of the rails, straps and lines with every strip as its load;
# a line's resistance runs from its rail to its farthest strip.
#   path                               current   ohm    drop (mV)
#   vdd rail met3 left, port to C1     1.48 mA    6.5    0 to 4.8
#   vdd strap met2 (M5 supply line)    0.24 mA   45.9    11.1 across
#   vdd strap met4 (under C1)          0.50 mA    9.7    4.8 across
#   vdd rail met3 right                0.74 mA    6.6    9.6 to 11.6
#   M4 half line, left                 278 uA    26.1    6.4 to 7.4
#   M4 half line, right                278 uA    26.1    17.0 to 17.4
#   XMB half line, left                92 uA     26.8    4.2 to 5.5
#   XMB half line, right               92 uA     26.8    11.0 to 11.8
#   XMP9 on the XMB top-left line      7.8 uA     8.8    4.2 to 4.3
#   vss rail met3 left, port to strap  1.30 mA    2.5    0 to 2.5
#   vss strap met2 (R1 ring line)      0.65 mA   21.5    14.0 across
#   vss rail met3 right                0.65 mA    3.7    16.5 to 17.3
#   M3 half line, left                 249 uA    15.8    2.1 to 3.5
#   M3 half line, right                249 uA    15.8    18.1 to 19.4
#   XMR3a on the M3 top-left line      29 uA      9.1    2.1
#   XMR3b on the M3 bottom-right line  29 uA      9.1    18.1
#   M2 half line, left                 92 uA     14.6    2.2 to 2.7
#   M2 half line, right                92 uA     14.6    17.2 to 17.7
# The right-hand rails still reach their ports through the straps, so the
# local diodes see their copies only in part.  XMP9 sits 4.3 mV below the vdd
# port against 8.3 mV for the mean XMB source, which leaves the booster about
# 4 mV short of the diode's gate drive.  The vb3 diode pair (10.1 mV mean)
# sits 1.1 mV below the mean M3 source (11.2 mV).
set wline   0.3
set wsupply 0.4
set wtrunk  0.4
set wrail   1.0

source layout/devices.tcl

# ---------------------------------------------------------------- plan (um)
# The centre gap of every row holds the vertical metal3 trunks: signal nets
# left of x = 0, replica nets mirrored on the right, shared gate lines on
# x = 0.  Supplies leave outwards to metal3 rails.
set gap      7.0
set hgap     2.0
set vgap     1.5
set margin   1.3
set dnwspace 6.3
set xvss     29.0
set xvdd     68.0
array set slot {g4 0.9 in 0.9 outs 1.8 c1 1.8 g1 2.7}

# ---------------------------------------------------------------- drawing
proc paint_um {layer x1 y1 x2 y2} { paint_u $layer [u $x1] [u $y1] [u $x2] [u $y2] }
proc hline {layer x1 x2 y w} { paint_um $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 w} { paint_um $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc v1 {x y {nx 1} {ny 1}} { via_array via1 [u $x] [u $y] $nx $ny }
proc v2 {x y {nx 1} {ny 1}} { via_array via2 [u $x] [u $y] $nx $ny }
proc v3 {x y {nx 1} {ny 1}} { via_array via3 [u $x] [u $y] $nx $ny }
proc least {a b} { expr {min($a, $b)} }
proc most {a b} { expr {max($a, $b)} }

# a signal net's trunk: left for A, right for B
proc trunk_x {net side} { expr {$side eq "A" ? -$::slot($net) : $::slot($net)} }

# contacts of a generated cell, um from its origin
proc geometry {cell} {
  lassign [extent $cell] x1 y1 x2 y2
  set s [dict create ext [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]]
  set contacts [lmap r [rects $cell viali] { lmap v $r { expr {$v / 200.0} } }]
  set low [tcl::mathfunc::min {*}[lmap r $contacts { lindex $r 1 }]]
  foreach key {strips top bottom heads ring} { dict set s $key {} }
  foreach r $contacts {
    lassign $r a b c d
    if {$b == $low} {
      set key ring
    } elseif {$d - $b > 1.0 && $c - $a > 1.0} {
      set key heads
    } elseif {$d - $b > $c - $a + 0.01} {
      # a square gate contact can read a hair taller than wide after scaling
      set key strips
    } elseif {$b > 0} {
      set key top
    } else {
      set key bottom
    }
    dict lappend s $key $r
  }
  dict set s strips [lsort -real -index 0 [dict get $s strips]]
  dict set s heads [lsort -real -index 1 [dict get $s heads]]
  set ring [dict get $s ring]
  dict set s ringy [expr {([lindex $ring 0 1] + [lindex $ring 0 3]) / 2.0}]
  dict set s ringx [list [tcl::mathfunc::min {*}[lmap r $ring { lindex $r 0 }]] [tcl::mathfunc::max {*}[lmap r $ring { lindex $r 2 }]]]
  return $s
}

proc generate {kind w l nf} {
  set cell [makecell $kind $w $l $nf]
  set ::shapes($cell) [geometry $cell]
  load frontend
  return $cell
}
proc halfwidth {cell} { expr {[lindex [dict get $::shapes($cell) ext] 2]} }
proc halfheight {cell} { expr {[lindex [dict get $::shapes($cell) ext] 3]} }
proc ringy {cell y} { expr {$y + [dict get $::shapes($cell) ringy]} }

# place a cell centred at x y, and keep a half's centre for its pair
proc place_at {cell x y {pair ""} {side ""}} {
  place $cell [u $x] [u $y]
  if {$pair ne ""} { lappend ::centres($pair,$side) [list $x $y] }
}

# via1 on every strip of one parity (1: the inner strips) at height y;
# returns the x of the first and last of them
proc strip_vias {cell x0 parity y} {
  set xs {}
  set i 0
  foreach r [dict get $::shapes($cell) strips] {
    if {$i % 2 == $parity} {
      set x [expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
      v1 $x $y
      lappend xs $x
    }
    incr i
  }
  return [list [lindex $xs 0] [lindex $xs end]]
}

# x of the strip next to the centre gap
proc innerstrip {cell x0} {
  set strips [dict get $::shapes($cell) strips]
  set r [expr {$x0 < 0 ? [lindex $strips end] : [lindex $strips 0]}]
  expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2.0}
}

# x of strip i, y of the top gate contacts
proc strip_x {cell x0 i} {
  set r [lindex [dict get $::shapes($cell) strips] $i]
  expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2.0}
}
proc pad_y {cell y0} {
  set r [lindex [dict get $::shapes($cell) top] 0]
  expr {$y0 + ([lindex $r 1] + [lindex $r 3]) / 2.0}
}

# heights of a resistor's two heads from its centre, bottom first
proc head_ys {cell} {
  lmap r [lsort -real -index 1 [rects $cell xpolycontact]] { expr {([lindex $r 1] + [lindex $r 3]) / 400.0} }
}

# via1 up to via2 or via3 at one point; the metal3 between via2 and via3
# needs its minimum area
proc stack {x y {top 3}} {
  v1 $x $y
  v2 $x $y
  if {$top > 2} {
    v3 $x $y
    paint_um metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  }
}

# source strip i tied on metal1 to the ring below it
proc ring_tie {cell x0 y0 i} {
  set r [lindex [dict get $::shapes($cell) strips] $i]
  vline metal1 [strip_x $cell $x0 $i] [ringy $cell $y0] [expr {$y0 + [lindex $r 1] + 0.1}] 0.23
}

# a cell mirrored left to right about its centre
proc place_flipped {cell x y} {
  box [u $x] [u $y] [u $x] [u $y]
  getcell $cell h child 0 0
  select clear
}

# Metal1 bars over the gate contacts of each row, drawn out to x.  With yvia a
# metal1 post at x joins the bars and runs to yvia, where a via1 is placed.
# Returns the heights of the bars.
proc gate_bars {cell x0 y0 x {yvia ""}} {
  set ys {}
  foreach row {top bottom} {
    set pads [dict get $::shapes($cell) $row]
    if {![llength $pads]} continue
    set lo [expr {$y0 + [lindex $pads 0 1] - 0.03}]
    set hi [expr {$y0 + [lindex $pads 0 3] + 0.03}]
    set xa [expr {$x0 + [tcl::mathfunc::min {*}[lmap r $pads { lindex $r 0 }]] - 0.03}]
    set xb [expr {$x0 + [tcl::mathfunc::max {*}[lmap r $pads { lindex $r 2 }]] + 0.03}]
    paint_um metal1 [least $xa $x] $lo [most $xb $x] $hi
    lappend ys [expr {($lo + $hi) / 2.0}]
  }
  if {$yvia ne ""} {
    set all [concat $ys $yvia]
    vline metal1 $x [expr {[tcl::mathfunc::min {*}$all] - 0.115}] [expr {[tcl::mathfunc::max {*}$all] + 0.115}] 0.26
    v1 $x $yvia
  }
  return $ys
}

# shorted dummy: one metal1 plate over strips, gate contacts, heads and ring
proc short_dummy {cell x0 y0} {
  set s $::shapes($cell)
  lassign [dict get $s ringx] rx1 rx2
  set ring [lindex [dict get $s ring] 0]
  set tops [lmap r [concat [dict get $s strips] [dict get $s top] [dict get $s heads]] { lindex $r 3 }]
  paint_um metal1 [expr {$x0 + $rx1 - 0.06}] [expr {$y0 + [lindex $ring 1] - 0.03}] \
              [expr {$x0 + $rx2 + 0.06}] [expr {$y0 + [tcl::mathfunc::max {*}$tops] + 0.06}]
}

# isolated p-well: deep n-well with its n-well ring and n-tap ring (li)
proc isolated_well {x1 y1 x2 y2} {
  box_u [u $x1] [u $y1] [u $x2] [u $y2]
  sky130::deep_nwell_draw
}

# mcon, metal1 and via1 on an n-tap ring's li at x y
proc ntap_via {x y} {
  contact viali [u $x] [u $y] [u 0.17]
  v1 $x $y
}

# quad of halves (A top left, B top right, B bottom left, A bottom right) with
# a dummy at both ends of each row; returns {side x y} of each half
proc place_quad {pair cell dummy gap ytop ybottom} {
  set x [expr {$gap / 2.0 + [halfwidth $cell]}]
  set halves {}
  foreach {side hx hy} [list A -$x $ytop B $x $ytop B -$x $ybottom A $x $ybottom] {
    place_at $cell $hx $hy $pair $side
    lappend halves [list $side $hx $hy]
  }
  if {$dummy ne ""} {
    set xd [expr {$gap / 2.0 + 2 * [halfwidth $cell] + $::hgap + [halfwidth $dummy]}]
    foreach dy [list $ytop $ybottom] {
      foreach dx [list -$xd $xd] {
        place_at $dummy $dx $dy
        short_dummy $dummy $dx $dy
      }
    }
  }
  return $halves
}

# A B B A row with a dummy at both ends; returns {side x y} of each half
proc place_row {pair cell dummy gap y} {
  set w  [expr {2 * [halfwidth $cell]}]
  set xb [expr {$gap / 2.0 + $w / 2.0}]
  set xa [expr {$xb + $w + $::hgap}]
  set halves {}
  foreach {side hx} [list A -$xa B -$xb B $xb A $xa] {
    place_at $cell $hx $y $pair $side
    lappend halves [list $side $hx $y]
  }
  if {$dummy ne ""} {
    set xd [expr {$xa + $w / 2.0 + $::hgap + [halfwidth $dummy]}]
    foreach dx [list -$xd $xd] {
      place_at $dummy $dx $y
      short_dummy $dummy $dx $y
    }
  }
  return $halves
}

# ---------------------------------------------------------------- cells
file mkdir build/layout/frontend
cd build/layout/frontend
load frontend -force
snap internal

set m5  [generate pfet 5.0 0.15 2]
set m4  [generate nfet 5.0 1.0 8]
set m1  [generate nfet 5.0 0.15 9]
set m1d [generate nfet 5.0 0.15 2]
set m3  [generate nfet 2.0 1.0 8]
set m3d [generate nfet 2.0 1.0 2]
set m2  [generate nfet 5.0 0.5 22]
set m2d [generate nfet 5.0 0.5 2]
set r1  [generate res 1.41 2.58 1]
set mb  [generate pfet 5.0 1.0 36]
set mbd [generate pfet 5.0 1.0 2]
set c1  [makecell mim 30 21.6 1]
set cpd [makecell mim 10 10 1]
set mr3 [generate nfet 2.0 1.0 1]
set mp9 [generate pfet 5.0 1.0 3]
set hold [generate nfet 0.42 0.15 1]
set switchn [generate nfet 0.5 0.15 1]
set switchp [generate pfet 1.0 0.15 1]
set r3  [generate res 0.69 26.75 1]
set r5  [generate res 0.69 20 1]
set c3  [makecell mim 25 25 1]
set cbp [makecell mim 30 30 1]
load frontend

# ---------------------------------------------------------------- rows (y of centres)
# n-well to deep n-well 4.5 um, deep n-wells 6.3 um apart
set y5  -5.0
set y4t [expr {$y5 - [halfheight $m5] - 4.5 - $margin - [halfheight $m4]}]
set y4b [expr {$y4t - 2 * ([halfheight $m4] + $margin) - $dnwspace}]
set y1t [expr {$y4b - [halfheight $m4] - $margin - 3.5 - [halfheight $m1]}]
set y1b [expr {$y1t - 2 * [halfheight $m1] - $vgap}]
set y3t [expr {$y1b - [halfheight $m1] - 2.0 - [halfheight $m3]}]
set y3b [expr {$y3t - 2 * [halfheight $m3] - $vgap}]
set y2t [expr {$y3b - [halfheight $m3] - 2.0 - [halfheight $m2]}]
set y2b [expr {$y2t - 2 * [halfheight $m2] - $vgap}]
set yr  [expr {$y2b - [halfheight $m2] - 2.0 - [halfheight $r1]}]
set ybt [expr {$yr - [halfheight $r1] - 2.0 - [halfheight $mb]}]
set ybb [expr {$ybt - 2 * [halfheight $mb] - $vgap}]
set yc  [expr {$ybb - [halfheight $mb] - 5.0 - 11.0}]

# ---------------------------------------------------------------- M5, M5r (row)
# drains on the middle strip (g4, g4r), sources and n-tap ring on vdd, gates
# on vb5 through bars at both ends of the fingers
set halves [place_row m5 $m5 $m5 $gap $y5]
set ya [expr {$y5 + 2.25}]
set yb [expr {$y5 + 1.35}]
set ysup [expr {$y5 - 2.25}]
set xs {}
foreach h $halves {
  lassign $h side x y
  lassign [strip_vias $m5 $x 1 [expr {$side eq "A" ? $ya : $yb}]] xa xb
  lappend xs $xa
  strip_vias $m5 $x 0 $ysup
  set bars [gate_bars $m5 $x $y 0]
  v1 $x [ringy $m5 $y]
  vline metal2 $x [ringy $m5 $y] $ysup $wline
}
set first [tcl::mathfunc::min {*}$xs]
set last  [tcl::mathfunc::max {*}$xs]
# B's line runs the whole row like A's, so both carry the same wiring
hline metal2 $first $last $ya $wline
hline metal2 $first $last $yb $wline
v2 [trunk_x g4 A] $ya
v2 [trunk_x g4 B] $yb
vline metal1 0 [lindex $bars 1] [lindex $bars 0] 0.26
v1 0 [lindex $bars 0]
v2 0 [lindex $bars 0]
vline metal3 0 [expr {[lindex $bars 0] - 0.2}] [expr {[lindex $bars 0] + 1.6}] $wtrunk
set yvb5 [expr {[lindex $bars 0] + 1.2}]
# vdd 0 (no DC in M5); the line also straps the two vdd rails
set xd [expr {[lindex $halves end 1] + 2 * [halfwidth $m5] + $hgap}]
v1 -$xd $ysup
v1 $xd $ysup
hline metal2 -$xvdd $xvdd $ysup $wsupply
v2 -$xvdd $ysup 1 2
v2 $xvdd $ysup 1 2
set top(g4) $ya

# ---------------------------------------------------------------- M4, M4r (quad, isolated p-wells)
# Sources and p-tap ring on the body (outs, outr) towards the trunks, drains on
# vdd outwards; each half in a deep n-well of its own, whose n-tap ring meets
# the drain line on its outer side.
set g4gap [expr {$dnwspace + 2 * $margin}]
set halves [place_quad m4 $m4 "" $g4gap $y4t $y4b]
foreach h $halves {
  lassign $h side x y
  set inward [expr {$x < 0 ? 1 : -1}]
  set hw [halfwidth $m4]
  set hh [halfheight $m4]
  set top_row [expr {$y == $y4t}]
  # source (outs) and gate (g4) levels; the bottom row keeps its two cells apart
  if {$top_row} {
    set ys [expr {$y - 1.35}]; set yg ""
  } elseif {$x < 0} {
    set ys [expr {$y - 1.35}]; set yg ""
  } else {
    set ys [expr {$y - 2.25}]; set yg [expr {$y + 0.45}]
  }
  set yd [expr {$y + 1.35}]
  set post [expr {$x - $inward * ($hw + 0.35)}]
  set bars [gate_bars $m4 $x $y $post $yg]
  if {$yg eq ""} { set yg [lindex $bars 0]; v1 $post $yg }
  hline metal2 $post [trunk_x g4 $side] $yg $wline
  v2 [trunk_x g4 $side] $yg

  # outs 278 uA a half: 0.3 um met2, 2 via2 cuts to the trunk
  lassign [strip_vias $m4 $x 0 $ys] xa xb
  hline metal2 [least $xa [trunk_x outs $side]] [most $xb [trunk_x outs $side]] $ys $wline
  v2 [trunk_x outs $side] $ys 1 2
  set xi [innerstrip $m4 $x]
  vline metal1 $xi [expr {[ringy $m4 $y] - 0.1}] [expr {$y + [lindex [dict get $::shapes($m4) strips] 0 1]}] 0.23

  # vdd 278 uA a half: 0.4 um met2 to the rail, 2 via2 cuts
  lassign [strip_vias $m4 $x 1 $yd] xa xb
  set rail [expr {$x < 0 ? -$xvdd : $xvdd}]
  hline metal2 [least $xa $rail] [most $xb $rail] $yd $wsupply
  v2 $rail $yd 1 2

  set x1 [expr {$x - $hw - $margin}]
  set x2 [expr {$x + $hw + $margin}]
  isolated_well $x1 [expr {$y - $hh - $margin}] $x2 [expr {$y + $hh + $margin}]
  ntap_via [expr {$x < 0 ? $x1 - 0.03 : $x2 + 0.03}] $yd
  lappend outs_levels $ys
  lappend g4_levels $yg
}
set bottom(g4) [tcl::mathfunc::min {*}$g4_levels]
set top(outs) [tcl::mathfunc::max {*}$outs_levels]

# ---------------------------------------------------------------- M1, M1r (quad)
# drains (outs) on the odd strips, sources (in) on the even ones, gate bars at
# both ends joined by a post on the inner side, ring on vss outwards
set halves [place_quad m1 $m1 $m1d $gap $y1t $y1b]
foreach h $halves {
  lassign $h side x y
  set inward [expr {$x < 0 ? 1 : -1}]
  if {$y == $y1t} {
    lassign {1.8 -1.8 0.0} dd ds dg
  } elseif {$x < 0} {
    lassign {2.25 -1.35 0.45} dd ds dg
  } else {
    lassign {1.35 -2.25 -0.45} dd ds dg
  }
  set yd [expr {$y + $dd}]; set ys [expr {$y + $ds}]; set yg [expr {$y + $dg}]
  set post [expr {$x - $inward * ([halfwidth $m1] + 0.35)}]

  # outs, in 278 uA a half: 0.3 um met2, 2 via2 cuts
  lassign [strip_vias $m1 $x 1 $yd] xa xb
  hline metal2 [least $xa [trunk_x outs $side]] [most $xb [trunk_x outs $side]] $yd $wline
  v2 [trunk_x outs $side] $yd 1 2
  lassign [strip_vias $m1 $x 0 $ys] xa xb
  hline metal2 [least $xa [trunk_x in $side]] [most $xb [trunk_x in $side]] $ys $wline
  v2 [trunk_x in $side] $ys 1 2
  gate_bars $m1 $x $y $post $yg
  hline metal2 $post [trunk_x g1 $side] $yg $wline
  v2 [trunk_x g1 $side] $yg

  # ring on vss, no DC
  set rail [expr {$x < 0 ? -$xvss : $xvss}]
  set ry [ringy $m1 $y]
  lassign [dict get $::shapes($m1) ringx] rx1 rx2
  set xr [expr {$x < 0 ? $x + $rx1 + 0.3 : $x + $rx2 - 0.3}]
  v1 $xr $ry
  hline metal2 [least $xr $rail] [most $xr $rail] $ry $wline
  v2 $rail $ry 1 2
  v1 [expr {$x < 0 ? $x - [halfwidth $m1] - $hgap - [halfwidth $m1d] : $x + [halfwidth $m1] + $hgap + [halfwidth $m1d]}] $ry
  lappend outs_levels $yd
  lappend in_levels $ys
  lappend g1_levels $yg
}
set bottom(outs) [tcl::mathfunc::min {*}[lrange $outs_levels 4 end]]

# ---------------------------------------------------------------- M3, M3r (quad)
# drains (in) on the inner strips, sources and ring on vss outwards, gates on
# vb3 through bars drawn to x = 0
set halves [place_quad m3 $m3 $m3d $gap $y3t $y3b]
foreach h $halves {
  lassign $h side x y
  if {$y == $y3t || $x < 0} {
    lassign {0.5 -0.6} dd ds
  } else {
    lassign {-0.4 0.5} dd ds
  }
  set yd [expr {$y + $dd}]; set ys [expr {$y + $ds}]
  set rail [expr {$x < 0 ? -$xvss : $xvss}]
  set xd [expr {$x < 0 ? $x - [halfwidth $m3] - $hgap - [halfwidth $m3d] : $x + [halfwidth $m3] + $hgap + [halfwidth $m3d]}]

  # in 220 uA a half: 0.3 um met2, 2 via2 cuts
  lassign [strip_vias $m3 $x 1 $yd] xa xb
  hline metal2 [least $xa [trunk_x in $side]] [most $xb [trunk_x in $side]] $yd $wline
  v2 [trunk_x in $side] $yd 1 2

  # vss 220 uA a half, 249 uA with XMR3a or XMR3b: 0.4 um met2 to the rail, 2 via2 cuts
  lassign [strip_vias $m3 $x 0 $ys] xa xb
  hline metal2 [least $xa $rail] [most $xb $rail] $ys $wsupply
  v2 $rail $ys 1 2
  v1 $xd $ys

  set bars [gate_bars $m3 $x $y 0]
  set ry [ringy $m3 $y]
  set xr [expr {$x < 0 ? $xa : $xb}]
  v1 $xr $ry
  hline metal2 [least $xr $rail] [most $xr $rail] $ry $wline
  v2 $rail $ry
  lappend in_levels $yd
}
foreach y [list $y3t $y3b] {
  set yb [expr {$y + ([lindex [dict get $::shapes($m3) top] 0 1] + [lindex [dict get $::shapes($m3) top] 0 3]) / 2.0}]
  v1 0 $yb
  v2 0 $yb
  lappend vb3_levels $yb
}
vline metal3 0 [expr {[lindex $vb3_levels 1] - 0.2}] [expr {[lindex $vb3_levels 0] + 0.2}] $wtrunk

# ---------------------------------------------------------------- M2, M2r (quad)
# drains (g1) on the inner strips, sources and ring on vss outwards, gate (in)
# by a post on the inner side
set halves [place_quad m2 $m2 $m2d $gap $y2t $y2b]
foreach h $halves {
  lassign $h side x y
  set inward [expr {$x < 0 ? 1 : -1}]
  if {$y == $y2t} {
    lassign {1.35 -1.35 0.0} dd ds dg
  } elseif {$x < 0} {
    lassign {1.8 -1.35 0.0} dd ds dg
  } else {
    lassign {0.9 -2.25 -0.9} dd ds dg
  }
  set yd [expr {$y + $dd}]; set ys [expr {$y + $ds}]; set yg [expr {$y + $dg}]
  set post [expr {$x - $inward * ([halfwidth $m2] + 0.35)}]
  set rail [expr {$x < 0 ? -$xvss : $xvss}]
  set xd [expr {$x < 0 ? $x - [halfwidth $m2] - $hgap - [halfwidth $m2d] : $x + [halfwidth $m2] + $hgap + [halfwidth $m2d]}]

  # g1 91 uA a half: 0.3 um met2, 2 via2 cuts
  lassign [strip_vias $m2 $x 1 $yd] xa xb
  hline metal2 [least $xa [trunk_x g1 $side]] [most $xb [trunk_x g1 $side]] $yd $wline
  v2 [trunk_x g1 $side] $yd 1 2
  gate_bars $m2 $x $y $post $yg
  hline metal2 $post [trunk_x in $side] $yg $wline
  v2 [trunk_x in $side] $yg

  # vss 91 uA a half: 0.4 um met2 to the rail, 2 via2 cuts
  lassign [strip_vias $m2 $x 0 $ys] xa xb
  hline metal2 [least $xa $rail] [most $xb $rail] $ys $wsupply
  v2 $rail $ys 1 2
  v1 $xd $ys
  set ry [ringy $m2 $y]
  set xr [expr {$x < 0 ? $xa : $xb}]
  v1 $xr $ry
  hline metal2 [least $xr $rail] [most $xr $rail] $ry $wline
  v2 $rail $ry
  lappend g1_levels $yd
  lappend in_levels $yg
}

# ---------------------------------------------------------------- R1, R1r (row)
# Two parallel strips a resistor, interdigitated A B B A between dummy strips.
# Top heads on g1, bottom heads on c1, rings on vss.
set halves [place_row r1 $r1 $r1 $gap $yr]
set heads [dict get $::shapes($r1) heads]
set ytop [expr {$yr + ([lindex $heads 1 1] + [lindex $heads 1 3]) / 2.0}]
set ybot [expr {$yr + ([lindex $heads 0 1] + [lindex $heads 0 3]) / 2.0}]
array set level [list g1,A [expr {$ytop + 0.45}] g1,B [expr {$ytop - 0.45}] c1,A [expr {$ybot - 0.45}] c1,B [expr {$ybot + 0.45}]]
set xs [lmap h $halves { lindex $h 1 }]
foreach h $halves {
  lassign $h side x y
  v1 $x $level(g1,$side)
  v1 $x $level(c1,$side)
  v1 $x [ringy $r1 $y]
}
# no DC in R1; B's lines run the whole row like A's
foreach net {g1 c1} {
  foreach side {A B} {
    hline metal2 [lindex $xs 0] [lindex $xs end] $level($net,$side) $wline
    v2 [trunk_x $net $side] $level($net,$side)
  }
}
lappend g1_levels $level(g1,A) $level(g1,B)
set top(c1) [most $level(c1,A) $level(c1,B)]
# vss ring line, which also straps the two vss rails (0.65 mA): 0.4 um met2, 2 via2 cuts
set ry [ringy $r1 $yr]
set xd [expr {[lindex $xs end] + 2 * [halfwidth $r1] + $hgap}]
v1 -$xd $ry
v1 $xd $ry
hline metal2 -$xvss $xvss $ry $wsupply
v2 -$xvss $ry 1 2
v2 $xvss $ry 1 2
set yr1ring $ry

# XMH and XMHr, mirrored beside the row: each drain ends its own g1 line, the
# source runs down to the vss ring line
set xh [expr {[lindex $xs end] + 3 * [halfwidth $r1] + 2 * $hgap + [halfwidth $hold]}]
set strip [lindex [dict get $shapes($hold) strips] 0]
set holds {}
foreach side {A B} x [list -$xh $xh] end [list [lindex $xs 0] [lindex $xs end]] {
  set y [expr {$level(g1,$side) - ([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
  place_at $hold $x $y h $side
  set xdrain  [strip_x $hold $x [expr {$x < 0}]]
  set xsource [strip_x $hold $x [expr {$x > 0}]]
  hline metal2 $end $xdrain $level(g1,$side) $wline
  v1 $xdrain $level(g1,$side)
  vline metal1 $xsource $ry [expr {$y + [lindex $strip 1] + 0.1}] 0.23
  v1 $xsource $ry
  # gate via 0.1 um above the contact, so its pad clears the strips by 0.14 um
  v1 $x [expr {[pad_y $hold $y] + 0.1}]
  lappend holds $x [expr {[pad_y $hold $y] + 0.1}]
}

# ---------------------------------------------------------------- XMB, XMBr (quad)
# drains (g1) on the inner strips, sources and n-tap ring on vdd outwards,
# gates on vbp through bars drawn to x = 0
set halves [place_quad mb $mb $mbd $gap $ybt $ybb]
foreach h $halves {
  lassign $h side x y
  if {$y == $ybt} {
    set dd 1.35
  } elseif {$x < 0} {
    set dd 1.8
  } else {
    set dd 0.9
  }
  set yd [expr {$y + $dd}]; set ys [expr {$y - 1.35}]
  set rail [expr {$x < 0 ? -$xvdd : $xvdd}]
  set xd [expr {$x < 0 ? $x - [halfwidth $mb] - $hgap - [halfwidth $mbd] : $x + [halfwidth $mb] + $hgap + [halfwidth $mbd]}]

  # g1 91 uA a half: 0.3 um met2, 2 via2 cuts
  lassign [strip_vias $mb $x 1 $yd] xa xb
  hline metal2 [least $xa [trunk_x g1 $side]] [most $xb [trunk_x g1 $side]] $yd $wline
  v2 [trunk_x g1 $side] $yd 1 2

  # vdd 91 uA a half: 0.4 um met2 to the rail, 2 via2 cuts
  lassign [strip_vias $mb $x 0 $ys] xa xb
  hline metal2 [least $xa $rail] [most $xb $rail] $ys $wsupply
  v2 $rail $ys 1 2
  v1 $xd $ys
  set ry [ringy $mb $y]
  set xr [expr {$x < 0 ? $xa : $xb}]
  v1 $xr $ry
  hline metal2 [least $xr $rail] [most $xr $rail] $ry $wline
  v2 $rail $ry

  gate_bars $mb $x $y 0
  lappend g1_levels $yd
}
foreach y [list $ybt $ybb] {
  set yb [expr {$y + ([lindex [dict get $::shapes($mb) top] 0 1] + [lindex [dict get $::shapes($mb) top] 0 3]) / 2.0}]
  v1 0 $yb
  v2 0 $yb
  lappend vbp_levels $yb
}
vline metal3 0 [expr {[lindex $vbp_levels 1] - 0.2}] [expr {[lindex $vbp_levels 0] + 0.2}] $wtrunk

# ---------------------------------------------------------------- C1, C1r (row of plates)
# Top plates (metal4) rise to one metal4 line a net above the row, kept 1.34 um
# clear of the plates with their metal3 trunks.  The bottom plates (vdd) join
# on metal4 below the row, from the strip on each plate's right edge.
set plate [expr {2 * 15.93}]
set space 1.5
set xs [list [expr {-1.5 * $plate - 1.5 * $space}] [expr {-0.5 * ($plate + $space)}] \
             [expr {0.5 * ($plate + $space)}] [expr {1.5 * $plate + 1.5 * $space}]]
set contact [lindex [rects $c1 mimcapcontact] 0]
set strip [lindex [rects $c1 via3] 0]
set cx [expr {([lindex $contact 0] + [lindex $contact 2]) / 400.0}]
set ch [expr {[lindex $contact 3] / 200.0}]
set sx [expr {([lindex $strip 0] + [lindex $strip 2]) / 400.0}]
set level(c1p,B) [expr {$yc + 13.0}]
set level(c1p,A) [expr {$yc + 14.4}]
set yunder [expr {$yc - 12.0}]
foreach side {A B B A} x $xs {
  place_at $c1 $x $yc c1 $side
  vline metal4 [expr {$x + $cx}] [expr {$yc + $ch - 1.0}] [expr {$level(c1p,$side) + 0.3}] 2.0
  vline metal4 [expr {$x + $sx}] [expr {$yunder - 0.4}] [expr {$yc - 10.0}] 0.32
}
hline metal4 [expr {[lindex $xs 0] + $cx - 1.0}] [expr {[lindex $xs 3] + $cx + 1.0}] $level(c1p,A) 0.6
hline metal4 [expr {[lindex $xs 1] + $cx - 1.0}] [expr {[lindex $xs 2] + $cx + 1.0}] $level(c1p,B) 0.6
foreach side {A B} {
  v3 [trunk_x c1 $side] $level(c1p,$side)
}
set bottom(c1) [least $level(c1p,A) $level(c1p,B)]
# vdd 0 (no DC through C1), but the line also straps the two vdd rails: 0.8 um met4
hline metal4 -$xvdd $xvdd $yunder 0.8
v3 -$xvdd $yunder 2 2
v3 $xvdd $yunder 2 2

# ---------------------------------------------------------------- Cpd
# single plate beside M1r, top plate (metal4) to the inr trunk, bottom plate
# to the right vdd rail on metal4
set xp 21.0
set yp [expr {($y1t + $y1b) / 2.0}]
place_at $cpd $xp $yp
set contact [lindex [rects $cpd mimcapcontact] 0]
set strip [lindex [rects $cpd via3] 0]
hline metal4 [trunk_x in B] [expr {$xp + [lindex $contact 0] / 200.0 + 0.5}] $yp 0.6
v3 [trunk_x in B] $yp
hline metal4 [expr {$xp + [lindex $strip 0] / 200.0}] $xvdd $yp 0.6
v3 $xvdd $yp

# ---------------------------------------------------------------- XMR3a, XMR3b (vb3 diode)
# One unit each beside the M3 quad, top left and bottom right, so the diode
# and the quad share a centroid.  Sources and rings land on the M3 halves' own
# vss and ring lines.  ifr joins the two drains across the rows on metal4.
set xr3 [expr {$gap / 2.0 + 2 * [halfwidth $m3] + 2 * $hgap + 2 * [halfwidth $m3d] + [halfwidth $mr3]}]
set yifr [expr {$y3t + 0.2}]
set drains {}
foreach {side x y ds dd} [list A -$xr3 $y3t -0.6 0.2 B $xr3 $y3b 0.5 -0.5] {
  place_at $mr3 $x $y mr3 $side
  set xdrain  [strip_x $mr3 $x [expr {$x < 0}]]
  set xsource [strip_x $mr3 $x [expr {$x > 0}]]
  v1 $xsource [expr {$y + $ds}]
  v1 $x [ringy $mr3 $y]
  gate_bars $mr3 $x $y $xdrain
  vline metal1 $xdrain [expr {$y + 0.7}] [pad_y $mr3 $y] 0.23
  stack $xdrain [expr {$y + $dd}]
  lappend drains $xdrain [expr {$y + $dd}]
}
lassign $drains xa ya xb yb
set ycross [expr {($y3t + $y3b) / 2.0}]
vline metal4 $xa $ya [expr {$ycross - 0.15}] 0.3
hline metal4 [expr {$xa - 0.15}] [expr {$xb + 0.15}] $ycross 0.3
vline metal4 $xb $yb [expr {$ycross - 0.15}] 0.3
hline metal2 [expr {-$xvdd - $wrail / 2.0}] $xa $yifr $wline
set port(ifr) [list [expr {-$xvdd - $wrail / 2.0 + 0.1}] $yifr metal2]

# ---------------------------------------------------------------- C3a to C3d (vb3 filter plates)
# Three plates stacked left of the vss rail and one on the right at the height
# of the third, flipped so that every bottom-plate strip faces its vss rail.
# Top plates join on metal4 through the gaps and over the M4 quad.
lassign [lmap v [extent $c3] { expr {$v / 200.0} }] px1 py1 px2 py2
set contact [lmap v [lindex [rects $c3 mimcapcontact] 0] { expr {$v / 200.0} }]
set strip [lmap v [lindex [rects $c3 via3] 0] { expr {$v / 200.0} }]
set xc3 [expr {-$xvss - $wrail / 2.0 - 0.47 - $px2}]
set pitch [expr {$py2 - $py1 + 1.5}]
set yc3 [list [expr {$ybt + [halfheight $mb] + 0.9 - $py1}]]
lappend yc3 [expr {[lindex $yc3 0] + $pitch}] [expr {[lindex $yc3 0] + 2 * $pitch}]
set c3left [expr {$xc3 + [lindex $contact 0] + 0.5}]
foreach y $yc3 {
  place_at $c3 $xc3 $y
  foreach dy {-8 8} {
    hline metal4 [expr {$xc3 + [lindex $strip 0] - 0.08}] -$xvss [expr {$y + $dy}] 0.6
    v3 -$xvss [expr {$y + $dy}] 1 2
  }
}
set yc3d [lindex $yc3 2]
place_flipped $c3 [expr {-$xc3}] $yc3d
foreach dy {-8 8} {
  hline metal4 $xvss [expr {-$xc3 - [lindex $strip 0] + 0.08}] [expr {$yc3d + $dy}] 0.6
  v3 $xvss [expr {$yc3d + $dy}] 1 2
}
set xbridge [expr {$xc3 - 6.0}]
foreach k {0 1} {
  vline metal4 $xbridge [expr {[lindex $yc3 $k] + [lindex $contact 3] - 0.5}] [expr {[lindex $yc3 [expr {$k + 1}]] + [lindex $contact 1] + 0.5}] 2.0
}
# vb3 to the M3 gate trunk through the lowest gap
set yvb3 [expr {[lindex $yc3 0] + $pitch / 2.0}]
hline metal4 $xbridge 0 $yvb3 0.4
v3 0 $yvb3
vline metal3 0 [expr {$yvb3 - 0.2}] [lindex $vb3_levels 1] $wtrunk
# to C3d between the M5 row and the M4 quad, crossing only the g4 trunks
set yover [expr {($y5 - [halfheight $m5] + $y4t + [halfheight $m4] + $margin) / 2.0}]
foreach x [list $xbridge [expr {-$xbridge}]] {
  vline metal4 $x [expr {$yc3d + [lindex $contact 3] - 0.5}] [expr {$yover + 0.2}] 2.0
}
hline metal4 $xbridge [expr {-$xbridge}] $yover 0.4

# ---------------------------------------------------------------- XR3a to XR3d (vb3 filter resistor)
# Four segments left of the plates, joined head to head on metal1, with their
# bottom heads just below the ifr line.  ifr enters the first segment there,
# and vb3 leaves the last one from under the line for the middle plate.  The
# rings sit on a vss line of their own.
lassign [head_ys $r3] hb ht
set yr3 [expr {$yifr - 2.43 - $hb}]
set r3x {}
set x [expr {-$xvdd + $wrail / 2.0 + 0.6 + [halfwidth $r3]}]
foreach segment {a b c d} {
  place_at $r3 $x $yr3
  v1 $x [ringy $r3 $yr3]
  lappend r3x $x
  set x [expr {$x + 2 * [halfwidth $r3]}]
}
lassign $r3x xa xb xc xd
hline metal1 $xa $xb [expr {$yr3 + $ht}] 0.5
hline metal1 $xb $xc [expr {$yr3 + $hb}] 0.5
hline metal1 $xc $xd [expr {$yr3 + $ht}] 0.5
set yexit [expr {$yifr - 1.23}]
vline metal1 $xa [expr {$yr3 + $hb}] [expr {$yifr + 0.14}] 0.59
vline metal1 $xd [expr {$yr3 + $hb}] [expr {$yexit + 0.14}] 0.59
v1 $xa $yifr
stack $xd $yexit
hline metal4 $xd $c3left $yexit 0.4
hline metal2 $xa -$xvss [ringy $r3 $yr3] $wline
v2 -$xvss [ringy $r3 $yr3]

# ---------------------------------------------------------------- XR5 (vb5 to vss)
# beside the left vss rail at the M4 quad; the top head reaches the vb5 trunk
# on metal3 above the M5 row
lassign [head_ys $r5] hb5 ht5
set x5 [expr {-$xvss + $wrail / 2.0 + 0.8 + [halfwidth $r5]}]
set y5r [expr {($y4t + $y4b) / 2.0}]
place_at $r5 $x5 $y5r
vline metal1 $x5 [ringy $r5 $y5r] [expr {$y5r + $hb5}] 0.3
v1 $x5 [expr {$y5r + $hb5}]
hline metal2 -$xvss $x5 [expr {$y5r + $hb5}] $wline
v2 -$xvss [expr {$y5r + $hb5}]
stack $x5 [expr {$y5r + $ht5}] 2
vline metal3 $x5 [expr {$y5r + $ht5}] [expr {$yvb5 + 0.15}] 0.3
hline metal3 [expr {$x5 - 0.15}] 0 $yvb5 0.3

# ---------------------------------------------------------------- XMP9 (vbp diode) and XCbp
# XMP9 beside the top-left XMB dummy at the height of the quad's top row: its
# sources and ring land on the top-left half's own vdd and ring lines, and its
# gate bar lines up with the XMB gate bars.  The ibp line runs along the top
# row's gate bars from the port to XCbp, over one half of each device.
set xp9 [expr {-($gap / 2.0 + 2 * [halfwidth $mb] + 2 * $hgap + 2 * [halfwidth $mbd] + [halfwidth $mp9])}]
set yibp [pad_y $mb $ybt]
place_at $mp9 $xp9 $ybt
foreach i {0 2} { v1 [strip_x $mp9 $xp9 $i] [expr {$ybt - 1.35}] }
foreach i {1 3} { vline metal1 [strip_x $mp9 $xp9 $i] [expr {$ybt + 2.2}] $yibp 0.23 }
gate_bars $mp9 $xp9 $ybt [expr {[strip_x $mp9 $xp9 3] + 0.115}]
v1 $xp9 $yibp
v1 $xp9 [ringy $mp9 $ybt]

set xibp 60.0
lassign [lmap v [extent $cbp] { expr {$v / 200.0} }] bx1 by1 bx2 by2
set contact [lmap v [lindex [rects $cbp mimcapcontact] 0] { expr {$v / 200.0} }]
set strip [lmap v [lindex [rects $cbp via3] 0] { expr {$v / 200.0} }]
set xcb [expr {$xvdd - $wrail / 2.0 - 0.6 - $bx2}]
set ycb [expr {$ybt + [halfheight $mb] + 0.9 - $by1}]
place_at $cbp $xcb $ycb
foreach dy {-8 8} {
  hline metal4 [expr {$xcb + [lindex $strip 0] - 0.08}] $xvdd [expr {$ycb + $dy}] 0.6
  v3 $xvdd [expr {$ycb + $dy}] 1 2
}
vline metal4 $xibp $yibp [expr {$ycb + [lindex $contact 1] + 0.5}] 1.0
v2 $xibp $yibp
v3 $xibp $yibp
paint_um metal3 [expr {$xibp - 0.25}] [expr {$yibp - 0.25}] [expr {$xibp + 0.25}] [expr {$yibp + 0.25}]
hline metal2 [expr {-$xvdd - $wrail / 2.0}] $xibp $yibp $wline
set port(ibp) [list [expr {-$xvdd - $wrail / 2.0 + 0.1}] $yibp metal2]

# ---------------------------------------------------------------- XMUbp, XMEp, XMEn
# Left of the lowest C3 plate, on the R1 vss ring line.  The two pfets share
# one n-well, their sources are tied to their rings, and the rings reach the
# vdd rail on one line.  en joins the three gates on metal1, and enb leaves
# the drains upwards.
set ya [expr {$yr1ring - [dict get $shapes($switchn) ringy]}]
set xu [expr {-$xvdd + $wrail / 2.0 + 0.3 + [halfwidth $switchp]}]
set xp [expr {$xu + 2 * [halfwidth $switchp]}]
set xn [expr {$xp + [halfwidth $switchp] + 1.3 + [halfwidth $switchn]}]
place_at $switchp $xu $ya
place_at $switchp $xp $ya
place_at $switchn $xn $ya
set yen [pad_y $switchp $ya]
hline metal1 [expr {$xu - 0.115}] [expr {$xn + 0.115}] $yen 0.23
vline metal1 $xn [pad_y $switchn $ya] $yen 0.29
v1 $xu $yen
hline metal2 [expr {-$xvdd - $wrail / 2.0}] $xu $yen $wline
set port(en) [list [expr {-$xvdd - $wrail / 2.0 + 0.1}] $yen metal2]

ring_tie $switchp $xu $ya 0
ring_tie $switchp $xp $ya 0
ring_tie $switchn $xn $ya 1
set yring [ringy $switchp $ya]
hline metal1 [expr {$xu - 0.735}] [expr {$xp + 0.735}] $yring 0.23
v1 [expr {$xu - 0.5}] $yring
hline metal2 -$xvdd [expr {$xu - 0.5}] $yring $wline
v2 -$xvdd $yring
v1 $xn $yr1ring
hline metal2 -$xvss $xn $yr1ring $wline

# XMUbp drain down to the ibp line
set xdrain [strip_x $switchp $xu 1]
v1 $xdrain [expr {$ya + 0.1}]
vline metal2 $xdrain [expr {$ya + 0.1}] $yibp $wline

# enb: drain bar, then up past the pull-downs to the holds
set xe [expr {([strip_x $switchp $xp 1] + [strip_x $switchn $xn 0]) / 2.0}]
hline metal1 [strip_x $switchp $xp 1] [strip_x $switchn $xn 0] [expr {$ya - 0.15}] 0.23
v1 $xe [expr {$ya - 0.15}]
set yenb [expr {$yr + [halfheight $r1] + 0.75}]
vline metal2 $xe [expr {$ya - 0.15}] $yenb $wline
hline metal2 $xe $xh $yenb $wline
foreach {x y} $holds { vline metal2 $x $y $yenb $wline }

# ---------------------------------------------------------------- XMDfr, XMDb3
# above the inverter, gates on enb, rings on a vss line of their own; the ifr
# drain rises on metal3 to the ifr line, the vb3 drain reaches the lowest plate
set yb [expr {$ya + 4.2}]
place_at $switchn $xu $yb
place_at $switchn $xn $yb
set ygate [pad_y $switchn $yb]
hline metal1 [expr {$xu - 0.115}] [expr {$xn + 0.115}] $ygate 0.23
v1 $xe $ygate
ring_tie $switchn $xu $yb 1
ring_tie $switchn $xn $yb 0
set yring [ringy $switchn $yb]
hline metal1 [expr {$xu - 0.705}] [expr {$xn + 0.705}] $yring 0.23
v1 $xn $yring
hline metal2 -$xvss $xn $yring $wline
v2 -$xvss $yring
set ydrain [expr {$yb - 0.155}]
set xdrain [strip_x $switchn $xu 0]
stack $xdrain $ydrain 2
vline metal3 $xdrain $ydrain $yifr 0.3
v2 $xdrain $yifr
set xdrain [strip_x $switchn $xn 1]
stack $xdrain $ydrain
hline metal4 $xdrain $c3left $ydrain 0.4

# ---------------------------------------------------------------- trunks
set top(in)    [tcl::mathfunc::max {*}$in_levels]
set bottom(in) [tcl::mathfunc::min {*}$in_levels]
set top(g1)    [tcl::mathfunc::max {*}$g1_levels]
set bottom(g1) [tcl::mathfunc::min {*}$g1_levels]
foreach net {g4 outs in g1 c1} {
  foreach side {A B} {
    vline metal3 [trunk_x $net $side] [expr {$bottom($net) - 0.45}] [expr {$top($net) + 0.45}] $wtrunk
  }
}
set port(in)   [list [trunk_x in A] [expr {($top(in) + $bottom(in)) / 2.0}] metal3]
set port(inr)  [list [trunk_x in B] [expr {($top(in) + $bottom(in)) / 2.0}] metal3]
set port(outs) [list [trunk_x outs A] [expr {($top(outs) + $bottom(outs)) / 2.0}] metal3]
set port(outr) [list [trunk_x outs B] [expr {($top(outs) + $bottom(outs)) / 2.0}] metal3]

# ---------------------------------------------------------------- rails
# vdd 1.48 mA and vss 1.30 mA next to their ports: 1.0 um met3
set ytop [expr {$y5 + [halfheight $m5]}]
foreach x [list -$xvdd $xvdd] {
  vline metal3 $x [expr {$yunder - 0.6}] $ytop $wrail
}
foreach x [list -$xvss $xvss] {
  vline metal3 $x [expr {$yr - [halfheight $r1]}] [expr {$yc3d + $py2}] $wrail
}
set port(vdd) [list -$xvdd [expr {$ytop - 0.5}] metal3]
set port(vss) [list -$xvss [expr {$y1t + [halfheight $m1] - 0.5}] metal3]

# ---------------------------------------------------------------- ports
set n 1
foreach net {vdd vss in inr outs outr ifr ibp en} {
  lassign $port($net) x y layer
  box_u [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
  label $net c $layer
  port make $n
  incr n
}

# ---------------------------------------------------------------- centroids
proc mean {points} {
  set n [llength $points]
  list [expr {[tcl::mathop::+ {*}[lmap p $points { lindex $p 0 }]] / $n}] [expr {[tcl::mathop::+ {*}[lmap p $points { lindex $p 1 }]] / $n}]
}
foreach pair {m5 m4 m1 m3 m2 r1 mb c1} {
  lassign [mean $centres($pair,A)] xa ya
  lassign [mean $centres($pair,B)] xb yb
  puts [format "centroid %-3s dx = %.3f um  dy = %.3f um" $pair [expr {$xa - $xb}] [expr {$ya - $yb}]]
}
# the vb3 diode against the quad it feeds, and the holds as a mirrored pair
lassign [mean [concat $centres(mr3,A) $centres(mr3,B)]] xa ya
lassign [mean [concat $centres(m3,A) $centres(m3,B)]] xb yb
puts [format "centroid %-3s dx = %.3f um  dy = %.3f um  against m3" mr3 [expr {$xa - $xb}] [expr {$ya - $yb}]]
lassign [lindex $centres(h,A) 0] xa ya
lassign [lindex $centres(h,B) 0] xb yb
puts [format "mirror   %-3s x sum = %.3f um  dy = %.3f um" h [expr {$xa + $xb}] [expr {$ya - $yb}]]

save frontend
gds write ../frontend.gds
quit -noprompt
