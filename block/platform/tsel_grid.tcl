# Grid of the TSEL nets PHI, PREF and NREF
#
# Each net owns one horizontal Metal2 track in every row, where the TSEL cells
# draw it as a full-width pin. We strap each track on Metal3 across the row,
# drop Via2s from the strap onto every TSEL pin, and join the straps of all
# rows by Metal4 stripes just outside both ends of the rows, the left ones
# being the block's pins. The nets are special, so the router leaves them
# alone, and Metal2 blockages keep signal wires off the three tracks where
# static cells leave them empty.

namespace eval tsel_grid {
  # Track centres from the bottom of an unflipped row, in um
  variable tracks {NREF 0.84 PHI 2.52 PREF 4.20}
  # Row-end stripes, innermost first
  variable order {PHI PREF NREF}
  variable stripe_width 0.6
  variable stripe_pitch 1.2
  variable track_width 0.2
}

proc tsel_grid::dbu {um} {
  return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc tsel_grid::layer {name} {
  return [[ord::get_db_tech] findLayer $name]
}

# A single-cut via whose pads are exactly one track wide, so the pad on the
# Metal2 pin adds no metal outside the reserved track.
proc tsel_grid::via {name bottom cut top} {
  set block [ord::get_db_block]
  set via [$block findVia $name]
  if { $via != "NULL" } {
    return $via
  }
  set via [odb::dbVia_create $block $name]
  set long [dbu 0.145]
  set half [dbu 0.1]
  set cut_half [dbu 0.095]
  odb::dbBox_create $via [layer $bottom] [expr {-$long}] [expr {-$half}] $long $half
  odb::dbBox_create $via [layer $cut] [expr {-$cut_half}] [expr {-$cut_half}] $cut_half $cut_half
  if { $top == "Metal4" } {
    odb::dbBox_create $via [layer $top] [expr {-$half}] [expr {-$long}] $half $long
  } else {
    odb::dbBox_create $via [layer $top] [expr {-$long}] [expr {-$half}] $long $half
  }
  return $via
}

proc tsel_grid::net {name} {
  set block [ord::get_db_block]
  set net [$block findNet $name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  if { $name != "PHI" } {
    $net setSigType POWER
  }
  return $net
}

proc tsel_grid::swire {net} {
  set wires [$net getSWires]
  if { [llength $wires] } {
    return [lindex $wires 0]
  }
  return [odb::dbSWire_create $net ROUTED]
}

# Centre of a net's track in a row, in dbu
proc tsel_grid::track_y {row name} {
  variable tracks
  set offset [dict get $tracks $name]
  set height [[$row getSite] getHeight]
  set y [lindex [$row getOrigin] 1]
  if { [$row getOrient] in {MX R180} } {
    return [expr {$y + $height - [dbu $offset]}]
  }
  return [expr {$y + [dbu $offset]}]
}

# x of a net's stripe at the left (side -1) or right (side 1) end of the rows
proc tsel_grid::stripe_x {name side} {
  variable order
  variable stripe_pitch
  set core [[ord::get_db_block] getCoreArea]
  set step [dbu [expr {$stripe_pitch * ([lsearch $order $name] + 1)}]]
  if { $side < 0 } {
    return [expr {[$core xMin] - $step}]
  }
  return [expr {[$core xMax] + $step}]
}

proc tsel_grid::straps {} {
  variable order
  variable stripe_width
  variable track_width
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set half_track [dbu [expr {$track_width / 2}]]
  set half_stripe [dbu [expr {$stripe_width / 2}]]
  set via3 [via tsel_via3 Metal3 Via3 Metal4]

  foreach name $order {
    set net [net $name]
    set wire [swire $net]
    set left [stripe_x $name -1]
    set right [stripe_x $name 1]
    set lowest {}
    set highest {}

    # Straps, and blockages on the Metal2 track below them
    foreach row [$block getRows] {
      set y [track_y $row $name]
      odb::dbSBox_create $wire [layer Metal3] [expr {$left - $half_stripe}] [expr {$y - $half_track}] \
        [expr {$right + $half_stripe}] [expr {$y + $half_track}] STRIPE
      odb::dbObstruction_create $block [layer Metal2] [$core xMin] [expr {$y - $half_track}] \
        [$core xMax] [expr {$y + $half_track}]
      odb::dbSBox_create $wire $via3 $left $y STRIPE
      odb::dbSBox_create $wire $via3 $right $y STRIPE
      if { $lowest == "" || $y < $lowest } {
        set lowest $y
      }
      if { $highest == "" || $y > $highest } {
        set highest $y
      }
    }

    # Stripes at both ends. The left one is the block's pin, since the
    # router takes a single pin on a signal port such as PHI (DRT-0302).
    set end [dbu 0.3]
    set y0 [expr {$lowest - $end}]
    set y1 [expr {$highest + $end}]
    foreach x [list $left $right] {
      odb::dbSBox_create $wire [layer Metal4] [expr {$x - $half_stripe}] $y0 [expr {$x + $half_stripe}] $y1 STRIPE
    }
    set term [$block findBTerm $name]
    if { $term == "NULL" } {
      set term [odb::dbBTerm_create $net $name]
      $term setIoType INOUT
      $term setSigType POWER
    }
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin [layer Metal4] [expr {$left - $half_stripe}] $y0 [expr {$left + $half_stripe}] $y1
    $pin setPlacementStatus FIRM
    if { $name == "PHI" } {
      $net setDoNotTouch 1
    }
  }
}

# Via2s from the straps onto the Metal2 pins of every placed TSEL cell, one
# at each site centre under the pin
proc tsel_grid::drops {} {
  variable order
  set block [ord::get_db_block]
  set via2 [via tsel_via2 Metal2 Via2 Metal3]
  set metal2 [layer Metal2]
  set site [dbu 0.48]
  set margin [dbu 0.24]
  set count 0

  foreach inst [$block getInsts] {
    foreach name $order {
      set term [$inst findITerm $name]
      if { $term == "NULL" } {
        continue
      }
      set net [$term getNet]
      if { $net == "NULL" || [$net getName] != $name } {
        error "TSEL grid: [$inst getName]/$name is not on net $name"
      }
      set bbox [$inst getBBox]
      set orient [$inst getOrient]
      set width [[$inst getMaster] getWidth]
      set height [[$inst getMaster] getHeight]
      foreach mpin [[$term getMTerm] getMPins] {
        foreach box [$mpin getGeometry] {
          if { [$box getTechLayer] != $metal2 } {
            continue
          }
          set x0 [$box xMin]
          set x1 [$box xMax]
          if { $orient in {MY R180} } {
            lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
          }
          set y [expr {([$box yMin] + [$box yMax]) / 2}]
          if { $orient in {MX R180} } {
            set y [expr {$height - $y}]
          }
          set x0 [expr {[$bbox xMin] + $x0}]
          set x1 [expr {[$bbox xMin] + $x1}]
          set y [expr {[$bbox yMin] + $y}]
          for { set x [expr {$x0 + $margin}] } { $x + $margin <= $x1 } { incr x $site } {
            odb::dbSBox_create [swire $net] $via2 $x $y STRIPE
            incr count
          }
        }
      }
    }
  }
  puts "TSEL grid: $count Via2 drops onto PHI, PREF and NREF pins"
}
