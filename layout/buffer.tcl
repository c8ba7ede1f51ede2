# ------------------------------------------------------------------------------
# buffer.tcl  drawn source followers and their sinks
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer.tcl

# ---------------------------------------------------------------- device table
# Sizes match cells/buffer.spice.  Each follower and each sink is drawn as two
# equal halves in a cross-quad over two rows (A B over B A), with a shorted
# dummy at both ends of every row.  w is the width of one finger.
#   kind  w     l     nf (per half)
set follower {nfet 7.0 0.15 4}
set sink     {nfet 5.0 0.5  15}
set diode    {nfet 5.0 0.5  2}

# ---------------------------------------------------------------- currents
# A follower and its sink carry 1.45 mA at tt and 1.48 mA at ff_hot
# (buffer_op), 1.8 mA with ib 20% high; each half carries half of it.  An
# inner strip carries two fingers, an end strip one.  Figures with ib high:
#   follower strips: 0.22 mA end, 0.44 mA inner   3 via1 cuts each, 0.87 mA
#   sink strips:     0.06 mA end, 0.12 mA inner   2 via1 cuts each, 0.58 mA
#
# Supply wiring at ff_hot, from met1 and met2 at 0.125 ohm a square, met3 at
# 0.047, via1 4.5 ohm and via2 3.41 ohm a cut.  Each vdd row strap feeds one
# half of each follower (1.48 mA), and the vss plate takes all four sink
# halves (2.96 mA).  The diode's 0.1 mA leaves by the right vss rail.  Both
# ports sit on the left rails.  Currents and drops come from a nodal solve of
# the drawn rails, straps, band, plate and ring lines, with every strip a
# load at its own x, down to the strip's metal1.  A piece that feeds strips
# along its length gives the current at its feed end and the drop to its
# farthest strip.  A piece met in both vdd rows or on both sides is listed
# once, with its larger current.  The plate counts as one 8.0 um sheet along
# x, and each ring line as bare 0.23 um met1 with a via1 and a via2 at each
# end, which overstates it.  The last two columns give the drop in mV, at
# ff_hot and with ib 20% high.
#   piece                          size (um)     ohm    mA     mV    ib high
#   vdd via2, rail to strap        2 x 2 cuts    0.85   1.60   1.4   1.7
#   vdd rail met3, left            36.7 x 1.0    1.72   1.36   2.3   2.9
#   vdd rail met3, right           36.7 x 1.0    1.72   0.12   0.2   0.2
#   vdd strap met2, rail to half   15.4 x 0.82   2.35   1.60   3.8   4.6
#   vdd strap met2, over a half    2.24 x 0.92   0.30   1.60   0.4   0.5
#   vdd strap met2, half to half   13.3 x 0.82   2.02   0.86   1.7   2.1
#   vdd strap, rail to rail        with via2     9.03   1.60   7.8   9.4
#   follower drain via1            3 cuts        1.50   0.37   0.6   0.7
#   vss via2, rail to band         2 x 4 cuts    0.43   2.74   1.2   1.4
#   vss band met2, rail to plate   9.13 x 1.6    0.71   2.74   2.0   2.4
#   vss plate met2                 27.3 x 8.0    0.43   2.74   0.5   0.7
#   vss band, rail to rail         with via2     2.71   2.74   3.4   4.2
#   sink source via1               2 cuts        2.25   0.10   0.2   0.3
#   vss rail met3, left            39.0 x 1.0    1.83   0.24   0.2   0.3
#   vss rail met3, right           39.0 x 1.0    1.83   0.14   0.1   0.1
#   vss ring line, rail to rail    45.5 x 0.23  40.6    0.08   3.3   4.0
#   diode via2, rail to strap      1 cut         3.41   0.10   0.3   0.4
#   diode strap met2               23.6 x 0.6    4.91   0.10   0.5   0.6
#   diode source via1              2 cuts        2.25   0.05   0.1   0.1
#
# Strips against their port, from the same solve, in mV:
#   strips                         ff_hot        ib high
#   fa drains, row 1 left          5.8 to 6.0    7.1 to 7.3
#   fb drains, row 1 right         7.9           9.6
#   fb drains, row 4 left          7.4 to 7.5    9.0 to 9.1
#   fa drains, row 4 right         8.9           10.8
#   sink sources, left halves      3.2 to 3.7    3.9 to 4.5
#   sink sources, right halves     3.7 to 3.9    4.5 to 4.7
#   diode sources                  4.3           5.2
# The worst drop is 8.9 mV (10.8 mV with ib high), at fa's drains in row 4,
# because the right vdd rail is fed only across the row straps.  The diode's
# sources sit 0.4 to 1.0 mV above the sinks' sources.  Without the ring
# lines the sinks' sources would reach 4.4 mV and the diode's 5.3 mV.
set follower_cuts 3
set sink_cuts     2
set diode_cuts    2

# ---------------------------------------------------------------- rules (um)
set gap     2.0
set rowgap  1.5
set midgap  5.0
set margin  1.5
set track   0.5
set rail    1.0
set band    1.6
set pitch   1.0
set cross   0.6

source layout/devices.tcl

# ---------------------------------------------------------------- one half
# Via columns on every strip, drains on the odd strips and sources on the
# even ones, each set under a metal2 strap at the top or bottom of the
# strips.  Gate pads get metal1 bars, joined at the edge on side (-1 left,
# 1 right) when the generator staggers them.  Returns the half's geometry,
# absolute.
proc half {cell x0 y0 drain cuts side} {
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set strips {}; set pads {}; set ring {}
  foreach r $contacts {
    lassign $r rx1 ry1 rx2 ry2
    if {$ry1 == $low} { lappend ring $r } elseif {$ry2 - $ry1 > $rx2 - $rx1} { lappend strips $r } else { lappend pads $r }
  }
  set strips [lsort -integer -index 0 $strips]
  set top    [expr {$y0 + [lindex $strips 0 3] + 12}]
  set bottom [expr {$y0 + [lindex $strips 0 1] - 12}]
  set ringx  [expr {min(0, [lindex [lsort -integer [lmap r $ring {lindex $r 0}]] 0]) - 12}]
  set h      [expr {[u $::via] / 2}]
  set pad    [expr {$h + [u 0.03]}]
  set edge   [expr {$x0 + $side * (-$ringx - $h)}]
  set sx1    [expr {$x0 + [lindex $strips 0 0] + 17 - $pad}]
  set sx2    [expr {$x0 + [lindex $strips end 2] - 17 + $pad}]

  # straps
  set span [u [expr {0.32 * $cuts - 0.04}]]
  set upper [list [expr {$top - $span}] $top]
  set lower [list $bottom [expr {$bottom + $span}]]
  if {$drain eq "top"} { set d $upper; set s $lower } else { set d $lower; set s $upper }
  set i 0
  foreach r $strips {
    set cx [expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2}]
    via_array via1 $cx [expr {[lindex [expr {$i % 2 ? $d : $s}] 0] + $span / 2}] 1 $cuts
    incr i
  }
  paint_u metal2 $sx1 [lindex $d 0] $sx2 [lindex $d 1]
  paint_u metal2 $sx1 [lindex $s 0] $sx2 [lindex $s 1]

  # gate bars
  set bars {}
  foreach r $pads {
    set lo [expr {$y0 + [lindex $r 1] - 6}]
    set hi [expr {$y0 + [lindex $r 3] + 6}]
    if {[lsearch -exact $bars [list $lo $hi]] < 0} { lappend bars [list $lo $hi] }
  }
  set bars [lsort -integer -decreasing -index 0 $bars]
  foreach b $bars {
    paint_u metal1 [expr {min($sx1, $edge - $h)}] [lindex $b 0] [expr {max($sx2, $edge + $h)}] [lindex $b 1]
  }
  if {[llength $bars] > 1} {
    paint_u metal1 [expr {$edge - [u 0.07]}] [lindex $bars end 0] [expr {$edge + [u 0.07]}] [lindex $bars 0 1]
  }
  set gates [lmap b $bars {expr {([lindex $b 0] + [lindex $b 1]) / 2}}]
  set ringy [expr {$y0 + ([lindex $ring 0 1] + [lindex $ring 0 3]) / 2}]
  return [dict create x $x0 y $y0 edge $edge sx1 $sx1 sx2 $sx2 drain $d source $s gates $gates ring $ringy]
}

# shorted dummy: one metal1 plate over fingers, gate pads and guard ring
proc dummy {cell x0 y0} {
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set top [lindex [lsort -integer [lmap r $contacts {lindex $r 3}]] end]
  set ringx [expr {min(0, [lindex [lsort -integer [lmap r $contacts {lindex $r 0}]] 0]) - 12}]
  paint_u metal1 [expr {$x0 + $ringx}] [expr {$y0 + $low - 6}] [expr {$x0 - $ringx}] [expr {$y0 + $top + 6}]
}

# guard-ring line of a row on metal1
proc ring_line {y x1 x2} {
  paint_u metal1 $x1 [expr {$y - [u 0.115]}] $x2 [expr {$y + [u 0.115]}]
}

# ---------------------------------------------------------------- cells
file mkdir build/layout/buffer
cd build/layout/buffer
load buffer -force
snap internal

set fcell [makecell {*}$follower]
set scell [makecell {*}$sink]
set dcell [makecell {*}$diode]
set fdummy [makecell {*}[lrange $follower 0 2] 2]
set sdummy [makecell {*}[lrange $sink 0 2] 2]
load buffer
foreach name {f s d fd sd} c [list $fcell $scell $dcell $fdummy $sdummy] {
  lassign [extent $c] ext($name,x1) ext($name,y1) ext($name,x2) ext($name,y2)
}

# ---------------------------------------------------------------- placement
# Rows from the top: followers, sinks, middle gap, sinks, followers, diode.
# Each half sits over its partner's column at x = +-xs; the sinks' sources
# face the middle gap, where vss and the four crossings run.
set xs [expr {[u [expr {$gap / 2}]] + $ext(s,x2)}]
set y2 [expr {[u [expr {$midgap / 2}]] - $ext(s,y1)}]
set y1 [expr {$y2 + $ext(s,y2) + [u $rowgap] - $ext(f,y1)}]
set y3 [expr {-$y2}]
set y4 [expr {-$y1}]
set y5 [expr {$y4 + $ext(f,y1) - [u $rowgap] - $ext(d,y2)}]

#   row  cell   y    left  right  drain strap
set rows [list \
  1 $fcell $y1 fa fb top    \
  2 $scell $y2 sa sb top    \
  3 $scell $y3 sb sa bottom \
  4 $fcell $y4 fb fa bottom]

set centres {}
foreach {row cell y left right drain} $rows {
  set kind [expr {$cell eq $fcell ? "f" : "s"}]
  set cuts [expr {$kind eq "f" ? $follower_cuts : $sink_cuts}]
  foreach name [list $left $right] side {-1 1} {
    set x [expr {$side * $xs}]
    place $cell $x $y
    # follower gates leave towards the middle, sink gates outwards
    set gate [expr {$kind eq "f" ? -$side : $side}]
    set g($row,$side) [half $cell $x $y $drain $cuts $gate]
    lappend centres $name $x $y
  }
  set dummycell [expr {$kind eq "f" ? $fdummy : $sdummy}]
  set dk [expr {$kind eq "f" ? "fd" : "sd"}]
  foreach side {-1 1} {
    set dx [expr {$side * ($xs + $ext($kind,x2) + [u $gap] + $ext($dk,x2))}]
    place $dummycell $dx $y
    dummy $dummycell $dx $y
    set outer($row) [expr {abs($dx) + $ext($dk,x2)}]
  }
}
place $dcell 0 $y5
set g(5,-1) [half $dcell 0 $y5 top $diode_cuts -1]

# ---------------------------------------------------------------- centroids
foreach pair {{fa fb} {sa sb}} {
  set sum {}
  foreach name $pair {
    set sx 0; set sy 0; set n 0
    foreach {c x y} $centres { if {$c eq $name} { incr sx $x; incr sy $y; incr n } }
    lappend sum [expr {$sx / double($n)}] [expr {$sy / double($n)}]
  }
  lassign $sum ax ay bx by
  puts [format "centroid %s-%s: dx %.3f um, dy %.3f um" {*}$pair [expr {($ax - $bx) / 200.0}] [expr {($ay - $by) / 200.0}]]
}

# ---------------------------------------------------------------- side tracks
# metal3, both sides, from the devices outward; currents with ib 20% high:
#   ib    0.12 mA into the diode    0.5 um
#   vss   3.7 mA                    1.0 um, 6.8 mA
#   vdd   3.6 mA                    1.0 um, 6.8 mA
set tx(ib)  [expr {max($outer(1), $outer(2)) + [u $margin] + [u $track] / 2}]
set tx(vss) [expr {$tx(ib) + [u $track] / 2 + [u [expr {$pitch - $track}]] + [u $rail] / 2}]
set tx(vdd) [expr {$tx(vss) + [u $rail] + [u [expr {$pitch - $track}]]}]

proc vtrack {x y1 y2 wide} {
  paint_u metal3 [expr {$x - [u $wide] / 2}] [expr {min($y1, $y2) - [u 0.3]}] [expr {$x + [u $wide] / 2}] [expr {max($y1, $y2) + [u 0.3]}]
}

# ---------------------------------------------------------------- vdd
# Follower drains, 1.8 mA a row with ib high.  Each row's strap runs on
# metal2 (0.82 um, 2.3 mA, held 0.1 um off the gate line's via2 pads) to both
# rails and lands on each through 2 x 2 via2 cuts (1.92 mA), so the rail that
# holds the port can carry the row alone.
foreach row {1 4} {
  lassign [dict get $g($row,-1) drain] lo hi
  if {$row == 1} { set hi [expr {$hi - [u 0.1]}] } else { set lo [expr {$lo + [u 0.1]}] }
  paint_u metal2 [expr {-$tx(vdd)}] $lo $tx(vdd) $hi
  foreach side {-1 1} { via_array via2 [expr {$side * $tx(vdd)}] [expr {($lo + $hi) / 2}] 2 2 }
  set vddy($row) [expr {($lo + $hi) / 2}]
}
foreach side {-1 1} { vtrack [expr {$side * $tx(vdd)}] $vddy(1) $vddy(4) $rail }

# ---------------------------------------------------------------- vss
# Sink sources face the middle gap: one metal2 plate over both sink rows'
# source straps carries 3.6 mA with ib high and leaves through a 1.6 um band
# (4.5 mA) to each rail, 2 x 4 via2 cuts a side (3.84 mA), so the rail that
# holds the port can carry it alone.  Guard rings and dummies carry no
# current; each row's ring line reaches both rails.
lassign [dict get $g(2,-1) source] s2lo s2hi
lassign [dict get $g(3,-1) source] s3lo s3hi
set px1 [dict get $g(2,-1) sx1]
set px2 [dict get $g(2,1) sx2]
# held 0.2 um inside the straps, for the 0.28 um spacing of wide metal2 to
# the ib pads at the sinks' outer edges
paint_u metal2 [expr {$px1 + [u 0.2]}] $s3lo [expr {$px2 - [u 0.2]}] $s2hi
paint_u metal2 [expr {-$tx(vss)}] [expr {-[u $band] / 2}] $tx(vss) [expr {[u $band] / 2}]
foreach side {-1 1} { via_array via2 [expr {$side * $tx(vss)}] 0 2 4 }

set ry [dict get $g(2,-1) ring]
ring_line $ry [expr {-$outer(2)}] $outer(2)
foreach x [list [expr {$px1 + [u 1.0]}] [expr {-$xs}] [expr {-[u 1.0]}] [u 1.0] $xs [expr {$px2 - [u 1.0]}]] {
  via1_at $x $ry
}
foreach row {1 3 4 5} {
  set ry [dict get $g($row,-1) ring]
  ring_line $ry [expr {-$tx(vss)}] $tx(vss)
  foreach side {-1 1} {
    via1_at [expr {$side * $tx(vss)}] $ry
    via2_at [expr {$side * $tx(vss)}] $ry
  }
}
set vsshi [dict get $g(1,-1) ring]
set vsslo [dict get $g(5,-1) ring]

# diode source, 0.1 mA, to the right rail
lassign [dict get $g(5,-1) source] lo hi
paint_u metal2 [dict get $g(5,-1) sx1] $lo $tx(vss) $hi
via2_at $tx(vss) [expr {($lo + $hi) / 2}]
foreach side {-1 1} { vtrack [expr {$side * $tx(vss)}] $vsshi $vsslo $rail }

# ---------------------------------------------------------------- outp, outn
# Each follower half feeds the sink half below or above it through one
# metal2 plate (2.2 um, 6.2 mA for 0.9 mA).  The two plates of a net sit on
# a diagonal and join over the middle gap: metal3 down from the upper plate,
# metal4 across, metal3 down to the lower plate.  outn is outp mirrored, with
# its crossing 2 x cross lower, so both nets have the same length of wire.
# The joins carry no DC, since each half has its own sink.
foreach {row side} {1 -1 1 1 4 -1 4 1} {
  set f $g($row,$side)
  set s $g([expr {$row == 1 ? 2 : 3}],$side)
  set lo [expr {$row == 1 ? [lindex [dict get $s drain] 0] : [lindex [dict get $f source] 0]}]
  set hi [expr {$row == 1 ? [lindex [dict get $f source] 1] : [lindex [dict get $s drain] 1]}]
  paint_u metal2 [dict get $f sx1] $lo [dict get $f sx2] $hi
  set plate($row,$side) [list $lo $hi]
}
set off [u 0.5]
foreach net {outp outn} sign {1 -1} {
  set yx [expr {$sign * [u $cross]}]
  set xa [expr {-$sign * $xs + $off}]
  set xb [expr {$sign * $xs + $off}]
  lassign $plate(1,[expr {-$sign}]) lo hi
  set ya [expr {($lo + $hi) / 2}]
  lassign $plate(4,$sign) lo hi
  set yb [expr {($lo + $hi) / 2}]
  via_array via2 $xa $ya 1 3
  via_array via2 $xb $yb 1 3
  vtrack $xa $ya $yx $track
  vtrack $xb $yx $yb $track
  paint_u metal4 [expr {min($xa, $xb)}] [expr {$yx - [u $track] / 2}] [expr {max($xa, $xb)}] [expr {$yx + [u $track] / 2}]
  via3_at $xa $yx
  via3_at $xb $yx
  set label($net) [list $xa $yx metal4]
  set off [expr {-$off}]
}

# ---------------------------------------------------------------- inp, inn
# Gate lines leave each follower half at its inner edge on metal2 and cross
# the same way on tracks 4 and 5 um off the middle, over the middle gap at
# 3 x cross.  No DC.
set xin [u 4.0]
foreach net {inp inn} sign {1 -1} {
  set yx [expr {$sign * 3 * [u $cross]}]
  set upper $g(1,[expr {-$sign}])
  set lower $g(4,$sign)
  set xa [expr {-$sign * $xin}]
  set xb [expr {$sign * ($xin + [u $pitch])}]
  set ya [lindex [dict get $upper gates] 0]
  set yb [lindex [dict get $lower gates] end]
  foreach f [list $upper $lower] y [list $ya $yb] t [list $xa $xb] {
    via1_at [dict get $f edge] $y
    paint_u metal2 [dict get $f edge] [expr {$y - [u $via] / 2}] $t [expr {$y + [u $via] / 2}]
    via2_at $t $y
  }
  vtrack $xa $ya $yx $track
  vtrack $xb $yx $yb $track
  paint_u metal4 [expr {min($xa, $xb)}] [expr {$yx - [u $track] / 2}] [expr {max($xa, $xb)}] [expr {$yx + [u $track] / 2}]
  via3_at $xa $yx
  via3_at $xb $yx
  set label($net) [list $xa [expr {($ya + $yx) / 2}] metal3]
}

# ---------------------------------------------------------------- ib
# One metal1 bar over the gates of both halves of a sink row, taken out at
# both outer edges to the ib tracks; the diode's gate and drain join on its
# strap, 0.1 mA through 2 via1 cuts a strip.
foreach row {2 3} {
  set y [lindex [dict get $g($row,-1) gates] 0]
  paint_u metal1 [dict get $g($row,-1) edge] [expr {$y - [u 0.115]}] [dict get $g($row,1) edge] [expr {$y + [u 0.115]}]
  foreach side {-1 1} {
    set e [dict get $g($row,$side) edge]
    via1_at $e $y
    paint_u metal2 $e [expr {$y - [u $via] / 2}] [expr {$side * $tx(ib)}] [expr {$y + [u $via] / 2}]
    via2_at [expr {$side * $tx(ib)}] $y
  }
  set ibhi($row) $y
}
set d $g(5,-1)
set y [lindex [dict get $d gates] 0]
set e [dict get $d edge]
lassign [dict get $d drain] lo hi
via1_at $e $y
paint_u metal2 [expr {$e - [u 0.16]}] $lo [dict get $d sx1] [expr {$y + [u $via] / 2}]
paint_u metal2 [expr {-$tx(ib)}] $lo [dict get $d sx1] $hi
via2_at [expr {-$tx(ib)}] [expr {($lo + $hi) / 2}]
vtrack [expr {-$tx(ib)}] $ibhi(2) [expr {($lo + $hi) / 2}] $track
vtrack $tx(ib) $ibhi(2) $ibhi(3) $track

# ---------------------------------------------------------------- ports
set label(vdd) [list [expr {-$tx(vdd)}] $vddy(1) metal3]
set label(vss) [list [expr {-$tx(vss)}] 0 metal3]
set label(ib)  [list [expr {-$tx(ib)}] $ibhi(2) metal3]
set n 1
foreach net {vdd vss inp inn outp outn ib} {
  lassign $label($net) x y layer
  box_u [expr {$x - [u 0.1]}] [expr {$y - [u 0.1]}] [expr {$x + [u 0.1]}] [expr {$y + [u 0.1]}]
  label $net c $layer
  port make $n
  incr n
}

save buffer
gds write ../buffer.gds
quit -noprompt
