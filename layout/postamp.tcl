# ------------------------------------------------------------------------------
# postamp.tcl  drawn two-stage post-amplifier
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/postamp.tcl

# ---------------------------------------------------------------- device table
# Sizes match cells/postamp.spice.  w is the total width and nf the total
# finger count; each device is drawn as parts equal pieces (a resistor's
# pieces are strips of w/parts side by side).
#   name  kind  w     l     nf   parts  terminals (mos: d g s b, res: a b body, mim: top bottom)
set devices {
  md    nfet  80    0.5   16   1  {ib   ib   vss  vss}
  mt1   nfet  1080  0.5   216  4  {s1   ib   vss  vss}
  m1a   nfet  240   0.15  48   2  {d1a  inp  s1   s1}
  m1b   nfet  240   0.15  48   2  {d1b  inn  s1   s1}
  mc1a  nfet  60    0.15  12   2  {o1n  vdd  d1a  vss}
  mc1b  nfet  60    0.15  12   2  {o1p  vdd  d1b  vss}
  rl1a  res   2.82  3.3   1    2  {vdd  o1n  vss}
  rl1b  res   2.82  3.3   1    2  {vdd  o1p  vss}
  mt2a  nfet  600   0.5   120  2  {s2a  ib   vss  vss}
  mt2b  nfet  600   0.5   120  2  {s2b  ib   vss  vss}
  m2a   nfet  44    0.15  8    2  {outp o1n  s2a  vss}
  m2b   nfet  44    0.15  8    2  {outn o1p  s2b  vss}
  rs2   res   5.73  2.5   1    1  {s2a  s2b  vss}
  cs2   mim   13    13    1    1  {s2a  s2b}
  rl2a  res   2.82  3.07  1    2  {vdd  outp vss}
  rl2b  res   2.82  3.07  1    2  {vdd  outn vss}
}
set ports {vdd vss inp inn outp outn ib}

# ---------------------------------------------------------------- currents
# Worst corner (ff_hot) from postamp_op, in mA.  Limits at Tj = 90 C: met1 and
# met2 2.8 mA/um, met3 and met4 6.8 mA/um, via1 0.29, via2 and via3 0.48 mA a
# cut.  A part is half a device (a quarter of mt1).
#   net        current                            drawn
#   vdd        3.80 total, 0.51 a load strip      met3 1.0 um (6.8); 2 via1 and 2 via2 a strip
#   vss        3.94 total, 1.02 a tail row        met4 1.2 um (8.2); 3 via3 a tail row (1.44)
#   s1         1.77 (mt1), 0.44 a part            met4 1.6 um; 4 via3 a row (1.92)
#   s2a, s2b   1.02 a side, 0.51 a part           met4 1.2 um; 3 via3 a row (1.44)
#   outp, outn 1.02 a side, 0.51 a load strip     met4 1.2 um; 3 via3 a row; 2 via1 and 2 via2 a strip
#   o1n, o1p   0.89 a side, 0.44 a load strip     met4 0.8 um; 2 via3 a row (0.96); 2 via1 and 2 via2 a strip
#   d1a, d1b   0.89 a side                        met4 0.8 um; 2 via3 a row (0.96)
#   ib         0.14                               met4 0.4 um; 1 via3
#
# Resistance and drop at the currents above, from the drawn geometry at 0.125
# ohm a square (met2) and 0.047 (met3, met4), and 9.3 ohm a cut (mcon), 4.5
# (via1) and 3.41 (via2, via3).  The vdd port is taken on metal3 at (-21.05,
# 2.53) um and the vss port on metal4 at (-40.0, -41.32) um.  A line with
# several taps is summed segment by segment with the current beyond each tap.
# A part's metal2 strap is fed at its centre, so each half carries half the
# part, taken off evenly along its length (I R / 2).  The metal2 under the
# load line and the second vss path through r4a's body line are left out, so
# every figure is an upper bound.
#   vdd path                  drawn                       ohm    mA     mV
#   line, port to rl1 heads   met3 1.1 x 4.9 um, 3 taps   0.21   3.36   0.59
#   line, on to rl2 heads     met3 1.0 x 8.3 um           0.39   2.04   0.79
#   line along rl2 heads      met3 1.0 x 5.7 um, 3 taps   0.27   1.53   0.27
#   rl1 head                  2 via2, 2 via1, 24 mcon     4.34   0.44   1.91
#   rl2 head                  2 via2, 2 via1, 24 mcon     4.34   0.51   2.21
#   port to rl1a, rl1b strip                                            1.9 to 2.5
#   port to rl2a, rl2b strip                                            3.6 to 3.9
#   vss path                  drawn                       ohm    mA     mV
#   vertical, r4a to r4b      met4 1.2 x 8.3 um           0.32   3.06   0.99
#   vertical, r4b to r5a      met4 1.2 x 8.3 um           0.32   2.04   0.66
#   vertical, r5a to r5b      met4 1.2 x 8.3 um           0.32   1.02   0.33
#   via3, r4a                 3 cuts                      1.14   0.88   1.00
#   via3, r4b r5a r5b         3 cuts                      1.14   1.02   1.16
#   r4a line, to near mt1     met3 0.6 x 17.6 um          1.38   0.88   1.21
#   r4a line, on to far mt1   met3 0.6 x 44.8 um          3.51   0.44   1.55
#   r4b line, to near mt1     met3 0.6 x 10.2 um          0.80   1.02   0.81
#   r4b line, on to far mt1   met3 0.6 x 44.8 um          3.51   0.58   2.04
#   r4b line, on to md        met3 0.6 x 29.8 um          2.34   0.14   0.33
#   r5 line, to near mt2      met3 0.6 x 15.2 um          1.19   1.02   1.22
#   r5 line, on to far mt2    met3 0.6 x 49.6 um          3.88   0.51   1.98
#   via2, mt1 part            2 cuts                      1.71   0.44   0.75
#   via2, mt2 part            2 cuts                      1.71   0.51   0.87
#   via2, md                  2 cuts                      1.71   0.14   0.24
#   strap half, mt1           met2 0.6 x 21.5 um          4.48   0.22   0.49
#   strap half, mt2           met2 0.6 x 23.9 um          4.97   0.26   0.63
#   strap half, md            met2 0.6 x 6.5 um           1.35   0.07   0.05
#   source strip              1 via1, 14 mcon             5.16   0.017  0.09
#   port to mt1 sources                                                 3.0 to 6.3
#   port to md source                                                   5.7
#   port to mt2a, mt2b sources                                          5.0 to 7.9
#   joining strap             drawn                       ohm    mA     mV
#   vdd vertical, r1 to r2b   met4 0.4 x 18.5 um, 2 via3  9.0    0      0
#   vdd vertical, r1 to tap   met4 0.4 x 27.8 um, 2 via3  10.1   0      0
#   well tap                  1 via2, 1 via1, 1 mcon      17.2   0      0
#   vss vertical, r4a to r1   met4 0.4 x 40.2 um, 2 via3  11.5   0      0
#   vss vertical, r4a to rs2  met4 0.4 x 26.0 um, 2 via3  9.9    0      0
# Worst drop: 7.9 mV from the vss port to either end source strip of mt2a's
# part in r5b (x = 1.1 and 48.5 um).  The centre source strips sit 4.3 (mt1,
# mean of four), 5.7 (md) and 6.1 mV (mt2a and mt2b alike) above the port.
# The vdd label lands on the vertical's single via3.  A parent must join vdd
# on metal3, because that cut and the 0.4 um metal4 cannot carry 3.80 mA.
#
# Every part drops 2 via2 (0.96) from its 0.6 um metal2 strap (1.7) onto a
# 0.6 um metal3 band (4.1).  Strips: m2 carries 0.254 a strip against 0.29 a
# via1 cut, so it takes two cuts; mc1 (0.148), m1 (0.037), mt1 and mt2
# (0.017) and md (0.017) take one.
set stripcuts {m2a 2 m2b 2}
set strapcuts 2

# ---------------------------------------------------------------- rules (um)
set gap        0.5
set rowgap     1.5
set wellmargin 2.0
set wellgap    1.5
set band       0.6
set thin       0.5

source layout/devices.tcl

foreach {name kind w l nf parts nets} $devices {
  set size($name) [list $kind $w $l $nf $parts]
  set terminals($name) $nets
}

# the generator cell of one part, and of a two-finger dummy beside it
proc part {name} {
  lassign $::size($name) kind w l nf parts
  if {$kind eq "res"} { return [makecell res [expr {$w / $parts}] $l 1] }
  return [makecell $kind [expr {double($w) / $nf}] $l [expr {$nf / $parts}]]
}
proc dummy {name} {
  lassign $::size($name) kind w l nf parts
  return [makecell $kind [expr {double($w) / $nf}] $l 2]
}

# ---------------------------------------------------------------- cell geometry
# strips, gate pads and guard ring of a transistor cell from its contacts
proc mos_info {cell} {
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set strips {}; set top {}; set bottom {}; set ring {}
  foreach r $contacts {
    lassign $r x1 y1 x2 y2
    if {$y1 == $low} {
      lappend ring $r
    } elseif {$y2 - $y1 > $x2 - $x1} {
      lappend strips $r
    } elseif {$y1 > 0} {
      lappend top $r
    } else {
      lappend bottom $r
    }
  }
  set strips [lsort -integer -index 0 $strips]
  set ringx1 [expr {min(0, [lindex [lsort -integer [lmap r $ring {lindex $r 0}]] 0]) - 12}]
  dict set info strips [lmap r $strips { expr {([lindex $r 0] + [lindex $r 2]) / 2} }]
  dict set info stop [lindex $strips 0 3]
  dict set info sx1 [expr {[lindex $strips 0 0] - 6}]
  dict set info sx2 [expr {[lindex $strips end 2] + 6}]
  dict set info top $top
  dict set info bottom $bottom
  dict set info ringx1 $ringx1
  dict set info ringx2 [expr {-$ringx1}]
  dict set info ringlo [expr {$low - 6}]
  dict set info ringy [expr {($low + [lindex $ring 0 3]) / 2}]
  dict set info edge [expr {$ringx1 + [u $::via] / 2}]
  return $info
}

# ---------------------------------------------------------------- met3 lines
# Each row leaves its nets as horizontal metal3 lines, kept by row, net and
# height and drawn once the verticals have stretched them to their taps.
array set lines {}
proc line {row net y h x1 x2} {
  set key [list $row $net $y $h]
  if {[info exists ::lines($key)]} {
    lassign $::lines($key) a b
    set x1 [expr {min($a, $x1)}]; set x2 [expr {max($b, $x2)}]
  }
  set ::lines($key) [list $x1 $x2]
}

# centre height of band k over the strips: 0.55 um below their top, 0.9 um apart
proc level {stop k} { return [expr {round($stop - [u 0.55] - $k * [u 0.9])}] }

# ---------------------------------------------------------------- transistor part
# Drain strips (odd) and source strips (even) take via1 at the height of
# their net's band and a metal2 strap across the part, which drops 2 via2 on
# the row's metal3 line.  The gate bars join at the left edge, where the gate
# goes up to the top or bottom gate line.  The ring goes to the body line.
proc mos_part {row name dummy cell x0 y0 levels gates} {
  set info [mos_info $cell]
  set h [expr {[u $::via] / 2}]
  set edge [expr {$x0 + [dict get $info edge]}]
  set ringy [expr {$y0 + [dict get $info ringy]}]
  set bodyy [expr {$ringy - [u 0.55]}]

  # body
  via1_at $x0 $ringy
  paint_u metal2 [expr {$x0 - [u 0.16]}] [expr {$bodyy - [u 0.17]}] [expr {$x0 + [u 0.16]}] $ringy
  via2_at $x0 $bodyy
  set b [lindex $::terminals($name) 3]
  lappend ::bodies($row) [list $b $bodyy]

  if {$dummy} {
    # shorted dummy: one metal1 plate over fingers, gate pads and ring
    set pads [concat [dict get $info top] [dict get $info bottom]]
    set padhi [expr {max(0, [lindex [lsort -integer [lmap r $pads {lindex $r 3}]] end]) + 6}]
    paint_u metal1 [expr {$x0 + [dict get $info ringx1]}] [expr {$y0 + [dict get $info ringlo]}] \
      [expr {$x0 + [dict get $info ringx2]}] [expr {$y0 + max($padhi, [dict get $info stop] + 12)}]
    return
  }
  lassign $::terminals($name) d g s
  set sx1 [expr {$x0 + [dict get $info sx1]}]
  set sx2 [expr {$x0 + [dict get $info sx2]}]

  # gate bars, joined at the edge
  set bars {}
  foreach end {top bottom} {
    set pads [dict get $info $end]
    if {![llength $pads]} continue
    set r [lindex $pads 0]
    set lo [expr {$y0 + [lindex $r 1] - 6}]
    set hi [expr {$y0 + [lindex $r 3] + 6}]
    paint_u metal1 [expr {min($sx1, $edge - $h)}] $lo [expr {max($sx2, $edge + $h)}] $hi
    dict set bars $end [list $lo $hi]
  }
  if {[dict exists $bars bottom]} {
    paint_u metal1 [expr {$edge - [u 0.07]}] [lindex [dict get $bars bottom] 0] [expr {$edge + [u 0.07]}] [lindex [dict get $bars top] 1]
  }
  set end [dict get $gates $g]
  if {![dict exists $bars $end]} { set end top }
  lassign [dict get $bars $end] lo hi
  set gy [expr {($lo + $hi) / 2}]
  via1_at $edge $gy
  via2_at $edge $gy
  line $row $g $gy [u $::thin] [expr {$edge - [u 0.25]}] [expr {$edge + [u 0.25]}]

  # drain and source bands
  set cuts [expr {[dict exists $::stripcuts $name] ? [dict get $::stripcuts $name] : 1}]
  set i 0
  foreach cx [dict get $info strips] {
    set n [expr {$i % 2 ? $d : $s}]
    set y [expr {$y0 + [level [dict get $info stop] [dict get $levels $n]]}]
    via_array via1 [expr {$x0 + $cx}] $y 1 $cuts
    incr i
  }
  set first [expr {$x0 + [lindex [dict get $info strips] 0] - [u 0.16]}]
  set last  [expr {$x0 + [lindex [dict get $info strips] end] + [u 0.16]}]
  foreach n [lsort -unique [list $d $s]] {
    set y [expr {$y0 + [level [dict get $info stop] [dict get $levels $n]]}]
    set half [expr {[u $::band] / 2}]
    paint_u metal2 $first [expr {$y - $half}] $last [expr {$y + $half}]
    via_array via2 $x0 $y $::strapcuts 1
    line $row $n $y [u $::band] $first $last
  }
}

# ---------------------------------------------------------------- transistor row
# Slots left to right as role and device: D a shorted dummy of the device's
# finger size, anything else one part.  Returns {role name x0 y0 x1 x2} of
# each slot.
proc mos_row {row slots y0 levels gates} {
  set cells {}
  set total 0
  foreach {role name} $slots {
    set cell [expr {$role eq "D" ? [dummy $name] : [part $name]}]
    lassign [extent $cell] x1 y1 x2 y2
    lappend cells [list $role $name $cell $x1 $x2]
    set total [expr {$total + $x2 - $x1}]
  }
  set total [expr {$total + ([llength $cells] - 1) * [u $::gap]}]
  set x [expr {$::rowx($row) - $total / 2}]
  set origins {}
  load postamp
  foreach item $cells {
    lassign $item role name cell x1 x2
    set x0 [expr {$x - $x1}]
    place $cell $x0 $y0
    mos_part $row $name [expr {$role eq "D"}] $cell $x0 $y0 $levels $gates
    lappend origins [list $role $name $x0 $y0 [expr {$x0 + $x1}] [expr {$x0 + $x2}]]
    set x [expr {$x0 + $x2 + [u $::gap]}]
  }
  return $origins
}

# body line under a row, as wide as the row
proc body_line {row x1 x2} {
  foreach item $::bodies($row) {
    lassign $item b y
    line $row $b $y [u $::thin] $x1 $x2
  }
}

# ---------------------------------------------------------------- resistor pair
# One generator cell of six strips: dummy, A, B, B, A, dummy.  The top heads
# go to a, the bottom heads of A and B to their own bands, the dummies to the
# ring.
proc res_pair {row a b x0 y0} {
  lassign $::size($a) kind w l
  set cell [makecell res [expr {$w / 2.0}] $l 6]
  load postamp
  place $cell $x0 $y0
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set tops {}; set bottoms {}; set ring {}
  foreach r $contacts {
    if {[lindex $r 1] == $low} { lappend ring $r } elseif {[lindex $r 1] > 0} { lappend tops $r } else { lappend bottoms $r }
  }
  set tops [lsort -integer -index 0 $tops]
  set bottoms [lsort -integer -index 0 $bottoms]
  set ringy [expr {$y0 + ($low + [lindex $ring 0 3]) / 2}]
  set bodyy [expr {$ringy - [u 0.55]}]
  set ringlo [expr {$y0 + $low - 6}]
  set topy [expr {$y0 + ([lindex $tops 0 1] + [lindex $tops 0 3]) / 2}]
  set hi [expr {$y0 + [lindex $bottoms 0 3]}]
  set lo [expr {$y0 + [lindex $bottoms 0 1]}]
  set bandy(A) [expr {$hi - [u 0.4]}]
  set bandy(B) [expr {$lo + [u 0.4]}]
  set half [expr {[u $::band] / 2}]
  set roles {D A B B A D}
  set xs {}
  foreach role $roles t $tops bot $bottoms {
    set cx [expr {$x0 + ([lindex $t 0] + [lindex $t 2]) / 2}]
    lappend xs $cx
    if {$role eq "D"} {
      paint_u metal1 [expr {$x0 + [lindex $t 0] - 6}] $ringlo [expr {$x0 + [lindex $t 2] + 6}] [expr {$y0 + [lindex $t 3] + 6}]
      continue
    }
    via_array via1 $cx $topy 1 2
    via_array via2 $cx $topy 2 1
    via_array via1 $cx $bandy($role) 1 2
    via_array via2 $cx $bandy($role) 2 1
    lappend heads($role) $cx
  }
  set top [lindex $::terminals($a) 0]
  set reach [u 0.45]
  paint_u metal2 [expr {[lindex $heads(A) 0] - $reach}] [expr {$topy - $half}] [expr {[lindex $heads(A) end] + $reach}] [expr {$topy + $half}]
  line $row $top $topy [u 1.0] [expr {[lindex $heads(A) 0] - $reach}] [expr {[lindex $heads(A) end] + $reach}]
  foreach role {A B} name [list $a $b] {
    set y $bandy($role)
    set x1 [expr {[lindex $heads($role) 0] - $reach}]
    set x2 [expr {[lindex $heads($role) end] + $reach}]
    paint_u metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    line $row [lindex $::terminals($name) 1] $y [u $::band] $x1 $x2
  }
  # ring
  via1_at $x0 $ringy
  paint_u metal2 [expr {$x0 - [u 0.16]}] [expr {$bodyy - [u 0.17]}] [expr {$x0 + [u 0.16]}] $ringy
  via2_at $x0 $bodyy
  lappend ::bodies($row) [list vss $bodyy]
  return $xs
}

# ---------------------------------------------------------------- verticals
# A metal4 line at x with cuts via3 on each metal3 line of net in the rows
# given, which it stretches to reach x; extra holds heights of taps drawn by
# hand.  Its width is that of the via3 array.
proc vertical {net x cuts rows {extra {}}} {
  set reach [u [expr {0.2 * $cuts + 0.15}]]
  set ys $extra
  foreach key [array names ::lines] {
    lassign $key row n y h
    if {$n ne $net || $row ni $rows} continue
    lassign $::lines($key) x1 x2
    set ::lines($key) [list [expr {min($x1, $x - $reach)}] [expr {max($x2, $x + $reach)}]]
    via_array via3 $x $y $cuts 1
    lappend ys $y
  }
  set ys [lsort -integer $ys]
  set w [expr {[u [expr {0.4 * $cuts}]] / 2}]
  paint_u metal4 [expr {$x - $w}] [expr {[lindex $ys 0] - [u 0.2]}] [expr {$x + $w}] [expr {[lindex $ys end] + [u 0.2]}]
  lappend ::verticals [list $net $x [lindex $ys 0] [lindex $ys end]]
}

# ---------------------------------------------------------------- cells
file mkdir build/layout/postamp
cd build/layout/postamp
load postamp -force
snap internal

# Rows from the top: loads, second pair, cascodes, first pair in its isolated
# p-well, first tail with the reference, second tails.  The degeneration
# resistor and the source MIM sit right of the loads.
array set rowx [list r1 0 r2a [u -12] r2b [u -12] r3 [u -5] r4a 0 r4b 0 r5a 0 r5b 0]
set verticals {}
set pairs {}


# loads
set y1 0
set xs1 [res_pair r1 rl1a rl1b [u -19] $y1]
set xs2 [res_pair r1 rl2a rl2b [u -5] $y1]
lassign [extent [makecell res [expr {[lindex $size(rl1a) 1] / 2.0}] [lindex $size(rl1a) 2] 6]] ex1 ey1 ex2 ey2
load postamp
set ytop [expr {$y1 + $ey2}]
body_line r1 [expr {[u -19] + $ex1}] [expr {[u -5] + $ex2}]
lappend pairs {rl1a rl1b} [list [list [lindex $xs1 1] $y1] [list [lindex $xs1 4] $y1]] \
                          [list [list [lindex $xs1 2] $y1] [list [lindex $xs1 3] $y1]]
lappend pairs {rl2a rl2b} [list [list [lindex $xs2 1] $y1] [list [lindex $xs2 4] $y1]] \
                          [list [list [lindex $xs2 2] $y1] [list [lindex $xs2 3] $y1]]
set y [expr {$y1 + $ey1 - [u $rowgap]}]

# second pair
lassign [extent [part m2a]] ex1 ey1 ex2 ey2
set y2a [expr {$y - $ey2}]
set slots(r2a) [mos_row r2a {D m2a A m2a B m2b B m2b A m2a D m2a} $y2a {s2a 0 outn 1 outp 3 s2b 4} {o1n top o1p bottom}]
set y [expr {$y2a + $ey1 - [u $rowgap]}]

# cascodes
lassign [extent [part mc1a]] ex1 ey1 ex2 ey2
set y2b [expr {$y - $ey2}]
set slots(r2b) [mos_row r2b {D mc1a A mc1a B mc1b B mc1b A mc1a D mc1a} $y2b {o1n 0.6 d1a 1.9 d1b 2.9 o1p 4.2} {vdd top}]
set y [expr {$y2b + $ey1 - [u $rowgap]}]

# first pair in one isolated p-well, body on s1
lassign [extent [part m1a]] ex1 ey1 ex2 ey2
set y3 [expr {$y - [u [expr {$wellmargin + $wellgap}]] - $ey2}]
set slots(r3) [mos_row r3 {D m1a A m1a B m1b B m1b A m1a D m1a} $y3 {d1b 0.5 s1 1.5 d1a 2.5} {inp top inn bottom}]
set m [u $wellmargin]
set gx1 [expr {[lindex $slots(r3) 0 4] - $m}]
set gx2 [expr {[lindex $slots(r3) end 5] + $m}]
set gy1 [expr {$y3 + $ey1 - $m}]
set gy2 [expr {$y3 + $ey2 + $m}]
box_u $gx1 $gy1 $gx2 $gy2
sky130::deep_nwell_draw

# n-tap ring to vdd at its top edge, under the vdd vertical
set tapx [u -21]
set tapy [expr {$gy2 + [u 0.03]}]
contact viali $tapx $tapy [u 0.17]
paint_u metal1 [expr {$tapx - [u 0.2]}] [expr {$tapy - [u 0.15]}] [expr {$tapx + [u 0.2]}] [expr {$tapy + [u 0.15]}]
via1_at $tapx $tapy
via2_at $tapx $tapy
paint_u metal3 [expr {$tapx - [u 0.3]}] [expr {$tapy - [u 0.3]}] [expr {$tapx + [u 0.3]}] [expr {$tapy + [u 0.3]}]
via3_at $tapx $tapy
set y [expr {$y3 + $ey1 - [u [expr {$wellmargin + $wellgap}]]}]

# first tail in four quarters, the reference beside the second two
lassign [extent [part mt1]] ex1 ey1 ex2 ey2
set y4a [expr {$y - $ey2}]
set slots(r4a) [mos_row r4a {P mt1 P mt1} $y4a {s1 0 vss 2} {ib top}]
set y4b [expr {$y4a + $ey1 - [u $rowgap] - $ey2}]
set slots(r4b) [mos_row r4b {P mt1 P mt1 P md} $y4b {s1 0 ib 1 vss 2} {ib top}]
set xmd [expr {([lindex $slots(r4b) end 4] + [lindex $slots(r4b) end 5]) / 2}]

# second tails, cross-quad
lassign [extent [part mt2a]] ex1 ey1 ex2 ey2
set y5a [expr {$y4b + $ey1 - [u $rowgap] - $ey2}]
set slots(r5a) [mos_row r5a {D mt2a A mt2a B mt2b D mt2a} $y5a {s2a 0 s2b 1 vss 2} {ib top}]
set y5b [expr {$y5a + $ey1 - [u $rowgap] - $ey2}]
set slots(r5b) [mos_row r5b {D mt2a B mt2b A mt2a D mt2a} $y5b {s2a 0 s2b 1 vss 2} {ib top}]

foreach row {r2a r2b r3 r4a r4b r5a r5b} {
  body_line $row [lindex $slots($row) 0 4] [lindex $slots($row) end 5]
}
foreach {a b rows} {m2a m2b r2a mc1a mc1b r2b m1a m1b r3 mt2a mt2b {r5a r5b}} {
  set pa {}; set pb {}
  foreach row $rows {
    foreach s $slots($row) {
      lassign $s role name x0 y0
      if {$role eq "D"} continue
      if {$name eq $a} { lappend pa [list $x0 $y0] }
      if {$name eq $b} { lappend pb [list $x0 $y0] }
    }
  }
  lappend pairs [list $a $b] $pa $pb
}

# ---------------------------------------------------------------- degeneration and source MIM
# The MIM's top plate (s2a) leaves downwards on metal4 at x = 38 um, its
# bottom plate strip (s2b) on the right edge.  The resistor sits under it on
# the same s2a line, its lower head reaching the s2b line on metal3.
set mim [part cs2]
lassign [extent $mim] mx1 my1 mx2 my2
load postamp
set cx [u 44]
set cy [expr {$ytop - $my2}]
place $mim $cx $cy
lassign [lindex [rects $mim via3] 0] sx1 sy1 sx2 sy2
set xs2a [u 38]
set xs2b [expr {$cx + ($sx1 + $sx2) / 2}]
set plate [expr {$cy}]

set res [part rs2]
lassign [extent $res] rx1 ry1 rx2 ry2
load postamp
set ry [expr {$cy + $my1 - [u $rowgap] - $ry2}]
place $res $xs2a $ry
set heads {}
set ring {}
set contacts [rects $res viali]
set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
foreach r $contacts { if {[lindex $r 1] == $low} { lappend ring $r } else { lappend heads $r } }
set heads [lsort -integer -index 1 $heads]
set rtop [expr {$ry + ([lindex $heads end 1] + [lindex $heads end 3]) / 2}]
set rbottom [expr {$ry + ([lindex $heads 0 1] + [lindex $heads 0 3]) / 2}]
foreach yy [list $rtop $rbottom] {
  via_array via1 $xs2a $yy 2 1
  via_array via2 $xs2a $yy 2 1
}
via_array via3 $xs2a $rtop 1 1
line rs s2b $rbottom [u $thin] [expr {$xs2a - [u 0.5]}] $xs2a
set rring [expr {$ry + ($low + [lindex $ring 0 3]) / 2}]
set rbody [expr {$rring - [u 0.55]}]
set xvr [expr {$xs2a - [u 3]}]
via1_at $xvr $rring
paint_u metal2 [expr {$xvr - [u 0.16]}] [expr {$rbody - [u 0.17]}] [expr {$xvr + [u 0.16]}] $rring
via2_at $xvr $rbody
line rs vss $rbody [u $thin] [expr {$xvr - [u 0.3]}] [expr {$xvr + [u 0.3]}]

# ---------------------------------------------------------------- verticals
#        net   x (um)   via3  rows                       mA at ff_hot
vertical vdd   [u -21.0] 1 {r1 r2b} [list $tapy]         ;# gate and well only
vertical vss   [u -40.0] 3 {r4a r4b r5a r5b}             ;# 3.94 out of the port
vertical vss   [u -24.0] 1 {r1 r2a r2b r4a}              ;# rings only
vertical vss   $xvr      1 {rs r4a}                      ;# ring only
vertical o1n   [u -17.5] 2 {r1 r2a r2b}                  ;# 0.89
vertical o1p   [u -15.0] 2 {r1 r2a r2b}                  ;# 0.89
vertical s2b   [u -13.4] 3 {r2a r5a r5b}                 ;# 1.02
vertical d1b   [u -11.6] 2 {r2b r3}                      ;# 0.89
vertical outn  [u -9.6]  3 {r1 r2a}                      ;# 1.02
vertical outp  [u -6.5]  3 {r1 r2a}                      ;# 1.02
vertical d1a   [u -4.0]  2 {r2b r3}                      ;# 0.89
vertical s2a   [u -2.0]  3 {r2a r5a r5b}                 ;# 1.02
vertical s1    [u 10.0]  4 {r3 r4a r4b}                  ;# 1.77
vertical s2a   $xs2a     1 {r5b} [list $plate $rtop]     ;# resistor and MIM, no DC
vertical s2b   $xs2b     1 {rs r5a} [list [expr {$cy + $sy1}]]
vertical ib    $xmd      1 {r4a r4b r5a r5b}             ;# 0.14

# ---------------------------------------------------------------- metal3 lines
# The two lines of each signal pair in a row are drawn over the same span,
# so that both sides carry the same wiring.
foreach {a b} {o1n o1p outp outn inp inn d1a d1b} {
  foreach row {r1 r2a r2b r3} {
    set ka [array names lines [list $row $a *]]
    set kb [array names lines [list $row $b *]]
    if {[llength $ka] != 1 || [llength $kb] != 1} continue
    set ka [lindex $ka 0]
    set kb [lindex $kb 0]
    lassign $lines($ka) a1 a2
    lassign $lines($kb) b1 b2
    set lines($ka) [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    set lines($kb) $lines($ka)
  }
}
foreach key [array names lines] {
  lassign $key row net y h
  lassign $lines($key) x1 x2
  paint_u metal3 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}

# ---------------------------------------------------------------- ports
# on the top cell's metal3 or metal4, where each net already runs
proc port_at {net layer x y n} {
  box_u [expr {$x - [u 0.1]}] [expr {$y - [u 0.1]}] [expr {$x + [u 0.1]}] [expr {$y + [u 0.1]}]
  label $net c $layer
  port make $n
}
set n 1
foreach key [lsort [array names lines]] {
  lassign $key row net y h
  lassign $lines($key) x1 x2
  if {$net in {vdd inp inn} && ![info exists done($net)]} {
    port_at $net metal3 [expr {$x1 + [u 0.3]}] $y $n
    set done($net) 1
    incr n
  }
}
foreach item $verticals {
  lassign $item net x ylo yhi
  if {$net in {vss outp outn ib} && ![info exists done($net)]} {
    port_at $net metal4 $x $yhi $n
    set done($net) 1
    incr n
  }
}

foreach net $ports {
  if {![info exists done($net)]} { puts "error: port $net has no label" }
}

# ---------------------------------------------------------------- centroids
foreach {names pa pb} $pairs {
  set sum {0 0 0 0}
  foreach p $pa { lassign $p x y; lset sum 0 [expr {[lindex $sum 0] + $x}]; lset sum 1 [expr {[lindex $sum 1] + $y}] }
  foreach p $pb { lassign $p x y; lset sum 2 [expr {[lindex $sum 2] + $x}]; lset sum 3 [expr {[lindex $sum 3] + $y}] }
  set dx [expr {([lindex $sum 0] / double([llength $pa]) - [lindex $sum 2] / double([llength $pb])) / 200.0}]
  set dy [expr {([lindex $sum 1] / double([llength $pa]) - [lindex $sum 3] / double([llength $pb])) / 200.0}]
  puts [format "centroid %-10s dx %.3f um  dy %.3f um" [join $names /] $dx $dy]
}

select top cell
set bbox [box values]
puts [format "area %.1f x %.1f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]

save postamp
gds write ../postamp.gds
quit -noprompt
