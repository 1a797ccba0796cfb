# irtick block hook, run by the flow after the floorplan (POST_FLOORPLAN_TCL).
#
# Places groups of irt_dly_1 side by side, cell edge on cell edge, so that
# their Metal2 bias tracks touch and form one strip (irtick's groups are
# dly0..dly3 in an unflipped R0 row and dly4..dly5 in a flipped MX row).
# The groups are LOCKED (DEF FIXED) so that the placers keep them; the other
# cells are placed by the flow.

# irt_groups: {orientation {instance ...} ...}, written by irtick.block.flow
# into groups.tcl beside this file.
source [file join [file dirname [info script]] groups.tcl]

# Which row of each orientation to use, counted from the bottom of the core.
set irt_row_pick 1

set block [ord::get_db_block]
set rows [$block getRows]

foreach {orient names} $irt_groups {
  set matching {}
  foreach row $rows {
    if { [$row getOrient] == $orient } {
      lappend matching $row
    }
  }
  if { [llength $matching] <= $irt_row_pick } {
    error "irtick: fewer than [expr {$irt_row_pick + 1}] rows of orientation $orient"
  }
  set row [lindex $matching $irt_row_pick]
  set row_x [lindex [$row getOrigin] 0]
  set row_y [lindex [$row getOrigin] 1]
  set site_w [[$row getSite] getWidth]
  set row_sites [$row getSiteCount]

  set group_w 0
  foreach name $names {
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      error "irtick: instance $name not found"
    }
    set group_w [expr {$group_w + [[$inst getMaster] getWidth]}]
  }
  # Start near the middle of the row, on a site boundary.
  set start_site [expr {($row_sites - $group_w / $site_w) / 2}]
  set x [expr {$row_x + $start_site * $site_w}]
  foreach name $names {
    set inst [$block findInst $name]
    $inst setOrient $orient
    $inst setLocation $x $row_y
    $inst setPlacementStatus LOCKED
    puts "irtick: placed $name at ($x, $row_y) dbu $orient"
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
}
