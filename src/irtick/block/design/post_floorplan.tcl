# irtick block hook, run by the flow after the floorplan (POST_FLOORPLAN_TCL).
#
# Places the forced cases: each instance of irt_forced at its x and y (nm) in
# the orientation of its row, and LOCKED there (DEF FIXED), so that the
# placers keep it.  irtick.block.placement computed the places from the
# floorplan and the Metal2 tracks; this hook stops the flow if the rows it
# finds differ from those that were assumed.  Every other cell is placed by
# the flow.

source [file join [file dirname [info script]] forced.tcl]

set block [ord::get_db_block]
if { [$block getDbUnitsPerMicron] != 1000 } {
  error "irtick: [$block getDbUnitsPerMicron] database units per um; the places are in nm"
}
set rows {}
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] == "CoreSite" } {
    lappend rows $row
  }
}

proc irt_row_at { rows y } {
  foreach row $rows {
    if { [lindex [$row getOrigin] 1] == $y } {
      return $row
    }
  }
  error "irtick: no core row at y = $y nm"
}

foreach {name master x y orient} $irt_forced {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "irtick: instance $name not found"
  }
  if { [[$inst getMaster] getName] != $master } {
    error "irtick: $name is a [[$inst getMaster] getName], not a $master"
  }
  set row [irt_row_at $rows $y]
  set row_x [lindex [$row getOrigin] 0]
  if { $row_x != $irt_row_x || [[$row getSite] getWidth] != $irt_site } {
    error "irtick: row at y = $y starts at x = $row_x with sites of [[$row getSite] getWidth]; expected $irt_row_x and $irt_site"
  }
  if { [$row getOrient] != $orient } {
    error "irtick: row at y = $y is [$row getOrient], $name needs $orient"
  }
  set right [expr {$row_x + [$row getSiteCount] * $irt_site}]
  if { $x < $row_x || $x + [[$inst getMaster] getWidth] > $right || ($x - $row_x) % $irt_site != 0 } {
    error "irtick: $name at x = $x is not on a site of its row"
  }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus LOCKED
  puts "irtick: placed $name ($master) at ($x, $y) nm $orient"
}
