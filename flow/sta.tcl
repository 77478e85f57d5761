set corner $::env(FLOW_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation -report_unannotated
check_setup -verbose

# worst slack over every path end, the latch gate's check included
foreach {delay name} {max setup min hold} {
  set worst ""
  set gating ""
  set ends [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1]
  foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
    if {[$end is_gated_clock]} {
      set gating $slack
    }
  }
  if {$worst eq ""} {
    error "no $name path"
  }
  if {$gating eq ""} {
    error "no clock gating $name check"
  }
  puts "${name}_endpoints = [llength $ends]"
  puts "${name}_slack = $worst"
  puts "gating_${name}_slack = $gating"
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
