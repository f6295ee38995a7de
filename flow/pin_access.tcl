# ------------------------------------------------------------------------------
# pin_access.tcl    detailed routing on global routing's access points
# ------------------------------------------------------------------------------

# Global routing runs pin access and keeps every access point in the database,
# so detailed routing reuses them instead of taking as long again to find the
# same ones. It searches afresh only where a repair after global routing added
# or resized a cell and left a pin without a point of its own master. A moved
# cell keeps its points, because the tracks lie on the cells' grid.
set stale 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net eq "NULL" || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    set points [$iterm getPrefAccessPoints]
    if { [llength $points] == 0 || [[[lindex $points 0] getMPin] getMaster] ne $master } {
      incr stale
    }
  }
}

if { $stale == 0 } {
  set route_args ""
  append_env_var route_args dbProcessNode -db_process_node 1
  append_env_var route_args OR_SEED -or_seed 1
  append_env_var route_args OR_K -or_k 1
  append_env_var route_args VIA_IN_PIN_MIN_LAYER -via_in_pin_bottom_layer 1
  append_env_var route_args VIA_IN_PIN_MAX_LAYER -via_in_pin_top_layer 1
  append_env_var route_args DISABLE_VIA_GEN -disable_via_gen 0
  append_env_var route_args REPAIR_PDN_VIA_LAYER -repair_pdn_vias 1
  append_env_var route_args DETAILED_ROUTE_END_ITERATION -droute_end_iter 1
  set ::env(DETAILED_ROUTE_ARGS) [concat $route_args -verbose 1 -drc_report_iter_step 5 -no_pin_access]
  puts "pin_access: every pin keeps its access point from global routing"
} else {
  puts "pin_access: $stale pins lack an access point, detailed routing finds them again"
}
