set corner $::env(FLOW_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Every driver without parasitics must be a dangling output (a dummy load of the clock tree, an
# unused adder output), since a net with loads left unannotated would be timed with no wire at all.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set found 0
set listed 0
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {[regexp {^Found (\d+) } $name -> count]} {
    incr found $count
    continue
  }
  if {$name eq ""} {
    continue
  }
  incr listed
  set driver [get_pins -quiet $name]
  if {$driver eq ""} {
    set driver [get_ports -quiet $name]
  }
  if {$driver eq ""} {
    error "unannotated driver $name is not in the design"
  }
  set loads 0
  set net [get_nets -quiet -of_objects $driver]
  if {$net ne "" && $net ne "NULL"} {
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  if {$loads > 0} {
    incr unannotated
    puts "unannotated net: $name drives $loads loads"
  }
}
if {$found != $listed} {
  error "the annotation report counts $found drivers and lists $listed"
}
puts "unannotated_nets = $unannotated"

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

# register to register, apart from the bound on the asynchronous inputs
set ends [find_timing_paths -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -group_path_count 100000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
  error "no register to register setup path"
}
set worst ""
foreach end $ends {
  set slack [sta::time_sta_ui [$end slack]]
  if {$worst eq "" || $slack < $worst} {
    set worst $slack
  }
}
puts "setup_reg_endpoints = [llength $ends]"
puts "setup_reg_slack = $worst"

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
