# irtick block hook, run by the flow before floorplanning (PRE_FLOORPLAN_TCL).
#
# The delay stages and the BIAS net are marked dont_touch so that the
# resizer neither removes an irt_dly_1 (its Liberty function is Y = A, which
# reads as a buffer) nor buffers the bias net.  set_dont_touch also makes
# later global_connect calls skip those instances, so VDD and VSS are
# connected here first.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set irt_dly_insts [get_cells -filter "ref_name == irt_dly_1" *]
if { [llength $irt_dly_insts] == 0 } {
  error "irtick: no irt_dly_1 instance in the block"
}
set_dont_touch $irt_dly_insts
set_dont_touch [get_nets BIAS]
puts "irtick: dont_touch on [llength $irt_dly_insts] irt_dly_1 instances and net BIAS"
