# ------------------------------------------------------------------------------
# frontend.tcl  drawn input RGC, replica RGC and dummy photodiode
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/frontend.tcl

# ---------------------------------------------------------------- device table
# Sizes match cells/frontend.spice.  w is the width of one finger.  Nets are
# those of the signal side; the replica takes the same device on its own nets.
# Each pair is one row, signal on the left and replica mirrored on the right,
# with a shorted dummy at both ends.
#   name  kind  w     l     nf  terminals (mos: d g s b, res: a b body, mim: top bottom)
set rows {
  m5   pfet  4.0   0.15  5   {g4  vb5 vdd  vdd}
  mb   pfet  5.0   1.0   72  {g1  vbp vdd  vdd}
  m4   nfetw 5.0   1.0   16  {vdd g4  outs outs}
  m1   nfet  5.0   0.15  18  {outs g1 in   vss}
  m2   nfet  5.0   0.5   44  {g1  in  vss  vss}
  m3   nfet  2.0   1.0   16  {in  vb3 vss  vss}
  r1   res   1.41  0.7   1   {g1  c1  vss}
  c1a  mim   30    21.6  1   {c1  vdd}
  c1b  mim   30    21.6  1   {c1  vdd}
}
# replica only
set singles {
  cpd  mim   10    10    1   {inr vdd}
}
set replica {in inr outs outr g1 g1r g4 g4r c1 c1r}
set shared  {vdd vss vb3 vb5 vbp}
set ports   {vdd vss in inr outs outr vb3 vb5 vbp}

# ---------------------------------------------------------------- rules (um)
set gap        2.0
set rowgap     1.5
set dnwgap     5.0
set wellmargin 2.0
set track      0.5
set rail       1.2
set pitch      1.5

source layout/devices.tcl

# ---------------------------------------------------------------- terminals
# A terminal leaves its device as a horizontal metal2 line at height y, from
# x towards the channel on side (-1 left, 1 right).  Each is kept as
# {net y x side} and joined to its track once the tracks are placed.
set lines {}
proc line {net y x side} { lappend ::lines [list $net $y $x $side] }

# MOS: fingers from the generator's contacts, then gate bar, drain and source
# straps and the guard ring as body
proc mos_wire {cell x0 y0 nets side dummy} {
  lassign $nets d g s b
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set strips {}; set pads {}; set ring {}
  foreach r $contacts {
    lassign $r rx1 ry1 rx2 ry2
    if {$ry1 == $low} { lappend ring $r } elseif {$ry2 - $ry1 > $rx2 - $rx1} { lappend strips $r } else { lappend pads $r }
  }
  set strips [lsort -integer -index 0 $strips]
  set top    [expr {[lindex $strips 0 3] + 12}]
  set bottom [expr {[lindex $strips 0 1] - 12}]
  set ringx1 [expr {min(0, [lindex [lsort -integer [lmap r $ring {lindex $r 0}]] 0]) - 12}]
  set ringx2 [expr {-$ringx1}]
  set ringlo [expr {$low - 6}]
  set ringhi [expr {[lindex $ring 0 3] + 6}]
  set sx1 [expr {[lindex $strips 0 0] - 6}]
  set sx2 [expr {[lindex $strips end 2] + 6}]

  if {$dummy} {
    # every terminal on the body: one metal1 plate over fingers, gate pads and ring
    set padhi [expr {max(0, [lindex [lsort -integer [lmap r $pads {lindex $r 3}]] end]) + 6}]
    paint_u metal1 [expr {$x0 + $ringx1}] [expr {$y0 + $ringlo}] [expr {$x0 + $ringx2}] [expr {$y0 + max($padhi, $top)}]
    return [list [expr {$y0 + ($ringlo + $ringhi) / 2}]]
  }

  set v [u $::via]
  set h [expr {$v / 2}]
  set edge [expr {$side < 0 ? $x0 + $ringx1 + $h : $x0 + $ringx2 - $h}]

  # Gate bars over the pads.  Short gates have their contacts staggered top
  # and bottom, so a second bar below is joined to the top one at the edge.
  set ends {}
  foreach r $pads { lappend ends [expr {[lindex $r 1] > 0 ? "top" : "bottom"}] }
  set gy ""
  foreach end {top bottom} {
    set index [lsearch -exact $ends $end]
    if {$index < 0} continue
    set r [lindex $pads $index]
    set lo [expr {$y0 + [lindex $r 1] - 6}]
    set hi [expr {$y0 + [lindex $r 3] + 6}]
    paint_u metal1 [expr {min($x0 + $sx1, $edge - $h)}] $lo [expr {max($x0 + $sx2, $edge + $h)}] $hi
    if {$gy eq ""} { set gy [expr {($lo + $hi) / 2}]; set gtop $hi } else { set gbottom $lo }
  }
  if {[info exists gbottom]} {
    paint_u metal1 [expr {$edge - [u 0.07]}] $gbottom [expr {$edge + [u 0.07]}] $gtop
  }
  via1_at $edge $gy
  line $g $gy $edge $side

  # drains on the odd strips near the top, sources on the even ones near the bottom
  set dy [expr {$y0 + $top - 10 - $h}]
  set sy [expr {$y0 + $bottom + $h}]
  set i 0
  foreach r $strips {
    set cx [expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2}]
    if {$i % 2} { via1_at $cx $dy } else { via1_at $cx $sy }
    incr i
  }
  set mx1 [expr {min($x0 + $sx1, $edge)}]
  set mx2 [expr {max($x0 + $sx2, $edge)}]
  paint_u metal2 $mx1 [expr {$dy - $h}] $mx2 [expr {$dy + $h}]
  paint_u metal2 $mx1 [expr {$sy - $h}] $mx2 [expr {$sy + $h}]
  line $d $dy $edge $side
  line $s $sy $edge $side

  # guard ring as body
  set by [expr {$y0 + ($ringlo + $ringhi) / 2}]
  via1_at $edge $by
  line $b $by $edge $side
  return [list $by]
}

# poly resistor: top head, bottom head and guard ring
proc res_wire {cell x0 y0 nets side dummy} {
  lassign $nets a b body
  set contacts [rects $cell viali]
  set low [lindex [lsort -integer [lmap r $contacts {lindex $r 1}]] 0]
  set heads {}; set ring {}
  foreach r $contacts {
    if {[lindex $r 1] == $low} { lappend ring $r } else { lappend heads $r }
  }
  set heads [lsort -integer -index 1 $heads]
  set ringx1 [expr {min(0, [lindex [lsort -integer [lmap r $ring {lindex $r 0}]] 0]) - 12}]
  set ringx2 [expr {-$ringx1}]
  set ringlo [expr {$low - 6}]
  set ringhi [expr {[lindex $ring 0 3] + 6}]
  set v [u $::via]
  set h [expr {$v / 2}]
  set edge [expr {$side < 0 ? $x0 + $ringx1 + $h : $x0 + $ringx2 - $h}]
  set by [expr {$y0 + ($ringlo + $ringhi) / 2}]

  if {$dummy} {
    # both heads and the ring on the body, through metal1
    set hx1 [expr {[lindex $heads 0 0] - 6}]
    set hx2 [expr {[lindex $heads 0 2] + 6}]
    paint_u metal1 [expr {$x0 + $hx1}] [expr {$y0 + $ringlo}] [expr {$x0 + $hx2}] [expr {$y0 + [lindex $heads end 3] + 12}]
    return [list $by]
  }

  foreach r [list [lindex $heads end] [lindex $heads 0]] net [list $a $b] {
    set y [expr {$y0 + ([lindex $r 1] + [lindex $r 3]) / 2}]
    set cx [expr {$x0 + ([lindex $r 0] + [lindex $r 2]) / 2}]
    via1_at $cx $y
    paint_u metal2 $cx [expr {$y - $h}] $edge [expr {$y + $h}]
    line $net $y $edge $side
  }
  via1_at $edge $by
  line $body $by $edge $side
  return [list $by]
}

# MIM capacitor: the top plate leaves on metal4 sideways (left) or over the
# top (right); the bottom plate's metal4 strip on the right edge goes down
# and under the capacitor.  Returns the metal4 stubs as {net y x side}.
set stubs {}
proc mim_wire {cell x0 y0 nets side} {
  lassign $nets top bottom
  set strip [rects $cell via3]
  lassign [lindex $strip 0] sx1 sy1 sx2 sy2
  set contact [lindex [rects $cell mimcapcontact] 0]
  lassign $contact cx1 cy1 cx2 cy2
  set w4 [u 0.6]
  set under [expr {$y0 + $sy1 - 16 - [u 1.0]}]

  # bottom plate
  paint_u metal4 [expr {$x0 + $sx1 - 16}] [expr {$under - $w4}] [expr {$x0 + $sx2 + 16}] [expr {$y0 + $sy1}]
  lappend ::stubs [list $bottom [expr {$under - $w4 / 2}] [expr {$x0 + ($side < 0 ? $cx1 : $sx2 + 16)}] $side]
  paint_u metal4 [expr {$x0 + ($side < 0 ? $cx1 : $sx1 - 16)}] [expr {$under - $w4}] [expr {$x0 + $sx2 + 16}] $under

  # top plate
  if {$side < 0} {
    set y [expr {$y0 + ($cy1 + $cy2) / 2}]
    lappend ::stubs [list $top $y [expr {$x0 + $cx1}] $side]
  } else {
    set over [expr {$y0 + $sy2 + 16 + [u 1.0]}]
    paint_u metal4 [expr {$x0 + $cx1}] [expr {$y0 + $cy2}] [expr {$x0 + $cx1 + $w4}] [expr {$over + $w4}]
    lappend ::stubs [list $top [expr {$over + $w4 / 2}] [expr {$x0 + $cx1}] $side]
  }
}

# ---------------------------------------------------------------- cells
file mkdir build/layout/frontend
cd build/layout/frontend
load frontend -force
snap internal

set placed {}
set ytop 0
set y [u -2.0]
set prev ""
set widest 0

proc twin {net} {
  set i [lsearch -exact $::replica $net]
  return [expr {$i >= 0 && $i % 2 == 0 ? [lindex $::replica [expr {$i + 1}]] : $net}]
}

# ---------------------------------------------------------------- rows
foreach {name kind w l nf nets} [concat $rows $singles] {
  set single [expr {[lsearch -exact $singles $name] >= 0}]
  set cell [makecell $kind $w $l $nf]
  lassign [extent $cell] ex1 ey1 ex2 ey2
  set dummycell ""
  if {$kind in {nfet nfetw pfet}} { set dummycell [makecell $kind $w $l 2] }
  if {$kind eq "res"} { set dummycell [makecell $kind $w $l 1] }
  load frontend

  # extra room around the deep n-well, and between wells of unlike kind
  set above [u [expr {$kind eq "mim" ? 4.0 : $rowgap}]]
  if {$kind eq "nfetw"} {
    set above [u [expr {$dnwgap + $wellmargin}]]
  } elseif {$prev eq "nfetw" || ($kind ne "pfet" && $prev eq "pfet")} {
    set above [u $dnwgap]
  }
  set y [expr {$y - $above - $ey2}]
  set prev $kind

  set half [expr {$kind eq "nfetw" ? [u [expr {3.5 + $wellmargin}]] : [u [expr {$gap / 2}]]}]
  set xs [expr {-$half - $ex2}]
  set xr [expr {$half - $ex1}]
  set groups {}
  foreach x [list $xs $xr] side {-1 1} {
    if {$single && $side < 0} continue
    set dnets [expr {$side < 0 ? $nets : [lmap n $nets {twin $n}]}]
    place $cell $x $y
    switch $kind {
      mim { mim_wire $cell $x $y $dnets $side }
      res { res_wire $cell $x $y $dnets $side 0 }
      default { mos_wire $cell $x $y $dnets $side 0 }
    }
    set x1 [expr {$x + $ex1}]; set x2 [expr {$x + $ex2}]
    if {$dummycell ne ""} {
      lassign [extent $dummycell] dx1 dy1 dx2 dy2
      if {$side < 0} {
        set dx [expr {$x + $ex1 - [u $gap] - $dx2}]
        set x1 [expr {$dx + $dx1}]
      } else {
        set dx [expr {$x + $ex2 + [u $gap] - $dx1}]
        set x2 [expr {$dx + $dx2}]
      }
      place $dummycell $dx $y
      if {$kind eq "res"} {
        set by [lindex [res_wire $dummycell $dx $y {} $side 1] 0]
      } else {
        set by [lindex [mos_wire $dummycell $dx $y {} $side 1] 0]
      }
      # tie the dummy to the body line that runs over it
      via1_at $dx $by
    }
    lappend groups [list $x1 [expr {$y + $ey1}] $x2 [expr {$y + $ey2}]]
    set widest [expr {max($widest, abs($x1), abs($x2))}]
  }

  # isolated p-well: deep n-well around each group, its ring on vdd
  if {$kind eq "nfetw"} {
    foreach g $groups side {-1 1} {
      lassign $g gx1 gy1 gx2 gy2
      set m [u $wellmargin]
      box_u [expr {$gx1 - $m}] [expr {$gy1 - $m}] [expr {$gx2 + $m}] [expr {$gy2 + $m}]
      sky130::deep_nwell_draw
      set ringx [expr {$side < 0 ? $gx1 - $m - [u 0.03] : $gx2 + $m + [u 0.03]}]
      set ringy [expr {$gy1 - $m - [u 0.03]}]
      set tapx [expr {$side < 0 ? $ringx + [u 1.0] : $ringx - [u 1.0]}]
      contact viali $tapx $ringy [u 0.17]
      paint_u metal1 [expr {$tapx - [u 0.2]}] [expr {$ringy - [u 0.15]}] [expr {$tapx + [u 0.2]}] [expr {$ringy + [u 0.15]}]
      set vx [expr {$tapx + $side * [u 0.35]}]
      paint_u metal1 $tapx [expr {$ringy - [u 0.15]}] $vx [expr {$ringy + [u 0.15]}]
      via1_at $vx $ringy
      line vdd $ringy $vx $side
      set widest [expr {max($widest, abs($gx1 - $m) + [u 1.5], abs($gx2 + $m) + [u 1.5])}]
    }
    set ey1 [expr {$ey1 - [u $wellmargin]}]
  }
  set y [expr {$y + $ey1}]
}
set ybottom [expr {$y - [u 2.0]}]

# ---------------------------------------------------------------- channels
# One metal3 track a net on each side, supplies outermost; the shared nets
# cross over the top on metal4.
proc order {side} {
  set nets {}
  foreach item [concat $::lines $::stubs] {
    lassign $item net y x s
    if {$s == $side && $net ni $nets} { lappend nets $net }
  }
  set rails [lmap n {vdd vss} {expr {$n in $nets ? $n : [continue]}}]
  return [concat [lsort [lmap n $nets {expr {$n in $rails ? [continue] : $n}}]] $rails]
}

array set tracks {}
array set low {}
array set high {}
set y2top [expr {[u 0.5] + [llength $shared] * [u $pitch]}]
foreach item [concat $lines $stubs] {
  lassign $item net y x side
  set key $net,$side
  set low($key)  [expr {[info exists low($key)] ? min($low($key), $y) : $y}]
  set high($key) [expr {[info exists high($key)] ? max($high($key), $y) : $y}]
  if {$net in $shared || $net in $ports} { set high($key) $y2top }
}
foreach side {-1 1} {
  set x [expr {$side * ($widest + [u 1.5])}]
  foreach net [order $side] {
    set wide [u [expr {$net in {vdd vss} ? $rail : $track}]]
    set x [expr {$x + $side * $wide / 2}]
    set tracks($net,$side) $x
    paint_u metal3 [expr {$x - $wide / 2}] [expr {$low($net,$side) - [u 0.3]}] [expr {$x + $wide / 2}] [expr {$high($net,$side) + [u 0.3]}]
    set x [expr {$x + $side * ($wide / 2 + [u [expr {$pitch - $track}]])}]
  }
}

foreach item $lines {
  lassign $item net y x side
  set tx $tracks($net,$side)
  set h [expr {[u $via] / 2}]
  paint_u metal2 $x [expr {$y - $h}] $tx [expr {$y + $h}]
  via2_at $tx $y
}
foreach item $stubs {
  lassign $item net y x side
  set tx $tracks($net,$side)
  set h [u 0.3]
  paint_u metal4 $x [expr {$y - $h}] $tx [expr {$y + $h}]
  via3_at $tx $y
}

set k 0
foreach net $shared {
  if {![info exists tracks($net,-1)] || ![info exists tracks($net,1)]} continue
  set ys [expr {[u 0.5] + $k * [u $pitch]}]
  paint_u metal4 $tracks($net,-1) [expr {$ys - [u 0.25]}] $tracks($net,1) [expr {$ys + [u 0.25]}]
  via3_at $tracks($net,-1) $ys
  via3_at $tracks($net,1) $ys
  incr k
}

# ---------------------------------------------------------------- ports
set n 1
foreach net $ports {
  set side [expr {[info exists tracks($net,-1)] ? -1 : 1}]
  set x $tracks($net,$side)
  box_u [expr {$x - [u 0.1]}] [expr {$y2top - [u 0.4]}] [expr {$x + [u 0.1]}] [expr {$y2top - [u 0.2]}]
  label $net c metal3
  port make $n
  incr n
}

save frontend
gds write ../frontend.gds
quit -noprompt
