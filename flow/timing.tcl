# One corner of the routed cts_trim, its slack in ns on stdout
foreach name {CORNER_LIB FINAL_ODB CORNER_SPEF CTS_TRIM_SDC REPORT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(CORNER_SPEF)
set ::clock_tree_built 1
source $::env(CTS_TRIM_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# A report's text. Unlike with_output_to_variable, this raises errors.
proc captured {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set text [sta::redirect_string_end]
  if {$failed} { error $message }
  return $text
}

# no register without a clock, no loop
set faults [captured { check_setup -no_clock -loops -generated_clocks }]
if {[string trim $faults] ne ""} { error "check_setup: $faults" }

# every register input and output keeps a setup check
set ends [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]]
if {[llength $ends] < 20} { error "only [llength $ends] endpoints found" }
foreach pin $ends {
  set found [captured { report_checks -to $pin -path_delay max -format end }]
  if {![regexp {\(MET\)|\(VIOLATED\)} $found]} {
    error "no setup check ends at [get_full_name $pin]"
  }
}

# within Liberty's slew, load and fanout limits, or the slack is extrapolated
set over [captured { report_check_types -max_slew -max_capacitance -max_fanout -violators }]
if {[string trim $over] ne ""} { error "over Liberty's limits: $over" }

set report [open $::env(REPORT) w]
puts $report [captured { report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 }]
puts $report [captured { report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 }]
close $report

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {abs($setup) > 1e6 || abs($hold) > 1e6} { error "no constrained path" }
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
