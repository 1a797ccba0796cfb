# irtick block hook, run by the flow before floorplanning (PRE_FLOORPLAN_TCL).
#
# The irtick instances, the forced kit buffers and the net BIAS are marked
# dont_touch: the resizer must neither remove a delay stage (its Liberty
# function Y = A reads as a buffer), the bias generator (no function) or a
# forced buffer, nor buffer the bias net (the outputs of two irt_rbias to 64
# BIAS pins, more than the SDC's max_fanout).  Forced flops and the irtick
# cells with a clock pin (the TDC taps, whose CLK the clock tree must reach)
# are not marked (see design_files.FORCED_DONT_TOUCH_KIT_MASTERS and
# design_files.CLOCKED_IRTICK_MASTERS).
# set_dont_touch also makes later global_connect calls skip those instances,
# so VDD and VSS are connected here first.

# irt_dont_touch_cells, irt_forced_dont_touch: written by irtick.block.flow into forced.tcl beside this file.
source [file join [file dirname [info script]] forced.tcl]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set irt_insts {}
foreach cell $irt_dont_touch_cells {
  foreach inst [get_cells -filter "ref_name == $cell" *] {
    lappend irt_insts $inst
  }
}
if { [llength $irt_insts] == 0 } {
  error "irtick: no irtick instance in the block"
}
set_dont_touch $irt_insts
set forced_kit {}
foreach name $irt_forced_dont_touch {
  lappend forced_kit [get_cells $name]
}
if { [llength $forced_kit] > 0 } {
  set_dont_touch $forced_kit
}
set_dont_touch [get_nets BIAS]
puts "irtick: dont_touch on [llength $irt_insts] irtick instances, [llength $forced_kit] forced kit instances and net BIAS"
