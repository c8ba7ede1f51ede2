# ------------------------------------------------------------------------------
# devices.tcl  device cells, boxes and vias shared by the layout scripts
# ------------------------------------------------------------------------------
# ---------------------------------------------------------------- units and boxes
proc u {x} { return [expr {round($x * 200.0)}] }
proc box_u {x1 y1 x2 y2} { box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] }
proc paint_u {layer x1 y1 x2 y2} { box_u $x1 $y1 $x2 $y2; paint $layer }

# square contact of side s (internal units) centred at x y
proc contact {layer x y s} {
  set h [expr {$s / 2}]
  paint_u $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc makecell {kind w l nf} {
  switch $kind {
    nfet - nfetw { set type sky130_fd_pr__nfet_01v8 }
    pfet { set type sky130_fd_pr__pfet_01v8 }
    res  { set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] }
    mim  { set type sky130_fd_pr__cap_mim_m3_1 }
  }
  set p [sky130::${type}_defaults]
  dict set p w $w
  dict set p l $l
  if {$kind in {nfet nfetw pfet}} {
    dict set p nf $nf
    dict set p botc 0
    dict set p viagb 100
  } elseif {$kind eq "res"} {
    dict set p nx $nf
    dict set p viagb 100
  }
  set cell [magic::gencell_makecell sky130::$type {*}$p]
  load $cell
  save $cell
  return $cell
}

# rectangles of one layer in a saved cell, internal units
proc rects {cell layer} {
  set file [open $cell.mag]
  set found {}
  set on 0
  foreach line [split [read $file] \n] {
    if {[regexp {^<< (\S+) >>} $line -> name]} {
      set on [expr {$name eq $layer}]
    } elseif {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      lappend found [list $a $b $c $d]
    }
  }
  close $file
  return $found
}

# full extent of a saved cell, every layer
proc extent {cell} {
  set file [open $cell.mag]
  set x1 0; set y1 0; set x2 0; set y2 0
  set skip 0
  foreach line [split [read $file] \n] {
    if {[regexp {^<< (\S+) >>} $line -> name]} { set skip [expr {$name eq "checkpaint"}]; continue }
    if {!$skip && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
      set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
  }
  close $file
  return [list $x1 $y1 $x2 $y2]
}

# place a cell with its origin at x y
proc place {cell x y} {
  box $x $y $x $y
  getcell $cell child 0 0
  select clear
}

# ---------------------------------------------------------------- vias
# pad side of a single via1, and of a single via2 or via3 (um)
set via  0.26
set via2 0.34

# vias with the extra enclosure that each metal needs in one direction
proc via1_at {x y} {
  set h [expr {[u $::via] / 2}]
  set e [expr {$h + [u 0.03]}]
  paint_u metal1 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
  paint_u metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
  contact via1 $x $y [u $::via]
}
proc via2_at {x y} {
  set h [expr {[u $::via2] / 2}]
  set e [expr {$h + [u 0.045]}]
  paint_u metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
  contact via2 $x $y [u $::via2]
}
proc via3_at {x y} {
  set h [expr {[u $::via2] / 2}]
  set e [expr {$h + [u 0.03]}]
  paint_u metal4 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
  contact via3 $x $y [u $::via2]
}

# ---------------------------------------------------------------- via arrays
# Via area of nx by ny cuts centred at x y (internal units), with the metal
# enclosures of the single vias above.  Magic cuts the area into nx by ny
# cuts when the GDS is written: via1 0.28 um for one cut and 0.32 um more for
# each further cut, via2 and via3 0.34 um and 0.40 um.
proc via_array {layer x y nx ny} {
  switch $layer {
    via1 { set first 0.28; set step 0.32; set below metal1; set above metal2; set ex 0.03;  set ey 0.0 }
    via2 { set first 0.34; set step 0.40; set below metal2; set above metal3; set ex 0.045; set ey 0.0 }
    via3 { set first 0.34; set step 0.40; set below metal3; set above metal4; set ex 0.03;  set ey 0.03 }
  }
  set hx [expr {[u [expr {$first + $step * ($nx - 1)}]] / 2}]
  set hy [expr {[u [expr {$first + $step * ($ny - 1)}]] / 2}]
  set mx [expr {$hx + [u $ex]}]
  set my [expr {$hy + [u $ey]}]
  foreach metal [list $below $above] {
    paint_u $metal [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
  }
  paint_u $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
