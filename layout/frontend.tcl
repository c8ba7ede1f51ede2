# ------------------------------------------------------------------------------
# frontend.tcl  drawn input RGC, replica RGC and dummy photodiode
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/frontend.tcl

# ---------------------------------------------------------------- halves
# Each device of cells/frontend.spice is drawn as two equal halves in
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

# ---------------------------------------------------------------- currents
# Worst DC current of the five corners (frontend_op on the schematic, ff_hot in
# brackets): M1 and M4 515 uA (498), M3 398 uA (383), XMB and M2 182 uA (182),
# vdd 1.36 mA at ff_hot.  Each half carries half of its device.  The kit's
# figures at Tj = 90 C: met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um,
# mcon 0.36 mA, via1 0.29 mA, via2 and via3 0.48 mA a cut.
#
#   path                               current   drawn             load
#   strip mcon, M1 and M4 inner strip  64 uA     14 cuts            1%
#   strip mcon, M3 inner strip         50 uA     5 cuts             3%
#   strip via1, M1 inner strip         57 uA     1 cut             20%
#   strip via1, M4 inner strip         64 uA     1 cut             22%
#   strip via1, M3 inner strip         50 uA     1 cut             17%
#   strip via1, XMB and M2             8 uA      1 cut              3%
#   half line met2 (outs, in)          258 uA    0.3 um            31%
#   half line to trunk via2            258 uA    2 cuts            27%
#   trunk met3 (outs, in, g1)          515 uA    0.4 um            19%
#   supply line met2, M4 half (vdd)    258 uA    0.4 um            23%
#   supply line to rail via2           258 uA    2 cuts            27%
#   vdd rail met3, one side            0.70 mA   1.0 um            10%
#   vss rail met3, one side            0.58 mA   1.0 um             9%
#   vss strap met2 (R1 ring line)      0.58 mA   0.4 um            52%
#   vss strap to rail via2             0.58 mA   2 cuts            60%
#   vdd strap met2 (M5 supply line)    0.70 mA   0.4 um            63%
#   vdd strap to rail via2             0.70 mA   2 cuts            73%
#   vdd strap met4 (under C1)          0.70 mA   0.8 um            13%
#   vdd strap to rail via3             0.70 mA   4 cuts            36%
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
    } elseif {$d - $b > $c - $a} {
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
set port(vb5) [list 0 [expr {[lindex $bars 0] + 1.2}]]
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

  # outs 258 uA a half: 0.3 um met2, 2 via2 cuts to the trunk
  lassign [strip_vias $m4 $x 0 $ys] xa xb
  hline metal2 [least $xa [trunk_x outs $side]] [most $xb [trunk_x outs $side]] $ys $wline
  v2 [trunk_x outs $side] $ys 1 2
  set xi [innerstrip $m4 $x]
  vline metal1 $xi [expr {[ringy $m4 $y] - 0.1}] [expr {$y + [lindex [dict get $::shapes($m4) strips] 0 1]}] 0.23

  # vdd 258 uA a half: 0.4 um met2 to the rail, 2 via2 cuts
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

  # outs, in 258 uA a half: 0.3 um met2, 2 via2 cuts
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

  # in 199 uA a half: 0.3 um met2, 2 via2 cuts
  lassign [strip_vias $m3 $x 1 $yd] xa xb
  hline metal2 [least $xa [trunk_x in $side]] [most $xb [trunk_x in $side]] $yd $wline
  v2 [trunk_x in $side] $yd 1 2

  # vss 199 uA a half: 0.4 um met2 to the rail, 2 via2 cuts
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
set port(vb3) [list 0 [expr {([lindex $vb3_levels 0] + [lindex $vb3_levels 1]) / 2.0}]]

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
# vss ring line, which also straps the two vss rails (0.58 mA at most): 0.4 um met2, 2 via2 cuts
set ry [ringy $r1 $yr]
set xd [expr {[lindex $xs end] + 2 * [halfwidth $r1] + $hgap}]
v1 -$xd $ry
v1 $xd $ry
hline metal2 -$xvss $xvss $ry $wsupply
v2 -$xvss $ry 1 2
v2 $xvss $ry 1 2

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
set port(vbp) [list 0 [expr {([lindex $vbp_levels 0] + [lindex $vbp_levels 1]) / 2.0}]]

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
set port(in)   [list [trunk_x in A] [expr {($top(in) + $bottom(in)) / 2.0}]]
set port(inr)  [list [trunk_x in B] [expr {($top(in) + $bottom(in)) / 2.0}]]
set port(outs) [list [trunk_x outs A] [expr {($top(outs) + $bottom(outs)) / 2.0}]]
set port(outr) [list [trunk_x outs B] [expr {($top(outs) + $bottom(outs)) / 2.0}]]

# ---------------------------------------------------------------- rails
# vdd 0.70 mA a side, vss 0.58 mA a side: 1.0 um met3
set ytop [expr {$y5 + [halfheight $m5]}]
foreach x [list -$xvdd $xvdd] {
  vline metal3 $x [expr {$yunder - 0.6}] $ytop $wrail
}
foreach x [list -$xvss $xvss] {
  vline metal3 $x [expr {$yr - [halfheight $r1]}] [expr {$y1t + [halfheight $m1]}] $wrail
}
set port(vdd) [list -$xvdd [expr {$ytop - 0.5}]]
set port(vss) [list -$xvss [expr {$y1t + [halfheight $m1] - 0.5}]]

# ---------------------------------------------------------------- ports
set n 1
foreach net {vdd vss in inr outs outr vb3 vb5 vbp} {
  lassign $port($net) x y
  box_u [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
  label $net c metal3
  port make $n
  incr n
}

# ---------------------------------------------------------------- centroids
foreach pair {m5 m4 m1 m3 m2 r1 mb c1} {
  foreach side {A B} {
    set points $centres($pair,$side)
    set mx($side) [expr {[tcl::mathop::+ {*}[lmap p $points { lindex $p 0 }]] / [llength $points]}]
    set my($side) [expr {[tcl::mathop::+ {*}[lmap p $points { lindex $p 1 }]] / [llength $points]}]
  }
  puts [format "centroid %-3s dx = %.3f um  dy = %.3f um" $pair [expr {$mx(A) - $mx(B)}] [expr {$my(A) - $my(B)}]]
}

save frontend
gds write ../frontend.gds
quit -noprompt
