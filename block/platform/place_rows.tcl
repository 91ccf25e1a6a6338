# Packed rows with taps
#
# Our cells carry no well ties and there is no filler yet, so a gap between
# two cells leaves an NWell island that no tap reaches (and a gap of one site
# breaks NW.b). After detailed placement we therefore push the cells of each
# row together from the row's left end, in their placed order, and put an
# ec_tap in front of any cell whose far edge would lie more than TAP_REACH_UM
# from the centre of the last tap (LU.a, LU.b), and after the last cell where
# it does. Then the TSEL pins get their Via2 drops.

source $::env(PLATFORM_DIR)/tsel_grid.tcl

proc add_tap {master row name x} {
  set block [ord::get_db_block]
  set tap [odb::dbInst_create $block $master $name]
  $tap setOrient [$row getOrient]
  $tap setLocation $x [lindex [$row getOrigin] 1]
  $tap setPlacementStatus FIRM
  foreach supply {VDD VSS} {
    [$tap findITerm $supply] connect [$block findNet $supply]
  }
}

proc pack_rows {} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $::env(TAP_CELL)]
  if { $master == "NULL" } {
    error "place_rows: no master $::env(TAP_CELL)"
  }
  set reach [tsel_grid::dbu $::env(TAP_REACH_UM)]
  set tap_width [$master getWidth]

  # Cells of each row, by their row's bottom edge
  set rows {}
  foreach row [$block getRows] {
    dict set rows [lindex [$row getOrigin] 1] $row
  }
  set members {}
  foreach inst [$block getInsts] {
    set y [[$inst getBBox] yMin]
    if { ![dict exists $rows $y] } {
      error "place_rows: [$inst getName] is not on a row"
    }
    dict lappend members $y [list [[$inst getBBox] xMin] [$inst getName] $inst]
  }

  set taps 0
  dict for {y row} $rows {
    if { ![dict exists $members $y] } {
      continue
    }
    set cursor [[$row getBBox] xMin]
    set end [[$row getBBox] xMax]
    set last_tap {}
    foreach entry [lsort -integer -index 0 [lsort -index 1 [dict get $members $y]]] {
      set inst [lindex $entry 2]
      set width [expr {[[$inst getBBox] xMax] - [[$inst getBBox] xMin]}]
      if { $last_tap == "" || $cursor + $width - $last_tap > $reach } {
        add_tap $master $row "tap_[incr taps]" $cursor
        set last_tap [expr {$cursor + $tap_width / 2}]
        incr cursor $tap_width
      }
      $inst setLocation $cursor $y
      $inst setPlacementStatus FIRM
      incr cursor $width
    }
    if { $cursor - $last_tap > $reach } {
      add_tap $master $row "tap_[incr taps]" $cursor
      incr cursor $tap_width
    }
    if { $cursor > $end } {
      error "place_rows: the row at y = $y needs [expr {$cursor - $end}] dbu more than it has"
    }
  }
  puts "place_rows: [dict size $members] rows packed with $taps taps"
}

pack_rows
tsel_grid::drops
