# One corner's timing of the routed sequencer, in a session of its own: openroad -exit flow/timing.tcl
foreach name {SEQ_ODB SEQ_LIB SEQ_RCX SEQ_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} { error "timing.tcl: no file in $name" }
}

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)

# Wires from the routed layout; the SDC's load is read before them
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef seq.spef
read_spef seq.spef

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators

# Worst slack in ns over every endpoint. A latch's D reports only the time left before the latch opens (0 once it
# borrows), and the data is timed on through the latch to the data checks at the AND behind it, so a latch's D counts
# only when it misses.
proc worst_slack {min_max} {
  set latch_inputs [get_full_name [all_registers -level_sensitive -data_pins]]
  set worst ""
  foreach path [find_timing_paths -path_delay $min_max -group_path_count 10000 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    set pin [get_full_name [get_property $path endpoint]]
    if {$slack >= 0 && [lsearch -exact $latch_inputs $pin] >= 0} { continue }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq "" || abs($worst) > 1e6} { error "timing.tcl: no timed $min_max path" }
  return $worst
}

report_checks -path_delay min_max -through [all_registers -level_sensitive -output_pins] -format full_clock_expanded
puts [format "setup_slack_ns = %.4f" [worst_slack max]]
puts [format "hold_slack_ns = %.4f" [worst_slack min]]
