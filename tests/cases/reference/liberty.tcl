# CI reference run, part 3 of 4: OpenSTA reads the kit's Liberty files of
# sg13g2_stdcell at three corners, five times.  Fixed: never edited (docs/ci.md,
# "The reference run").
foreach pass {1 2 3 4 5} {
  foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
    read_liberty $::env(REF_LIBERTY_DIR)/sg13g2_stdcell_$corner.lib
  }
}
puts "reference sta [llength [get_lib_cells */*]] cells"
exit
