# ------------------------------------------------------------------------------
# timing.tcl  Routed counter slack at one Liberty corner
# ------------------------------------------------------------------------------

# Run by openroad once for each corner, so that no generated latency mixes
# corners. Reads JONOSC_ODB, JONOSC_LIB, JONOSC_RC and JONOSC_SDC.

read_liberty $::env(JONOSC_LIB)
read_db      $::env(JONOSC_ODB)
read_sdc     $::env(JONOSC_SDC)

# Parasitics
define_process_corner -ext_model_index 0 rc
extract_parasitics -ext_model_file $::env(JONOSC_RC)
set spef [file rootname $::env(JONOSC_ODB)]_$::env(JONOSC_CORNER).spef
write_spef $spef
read_spef $spef
set_propagated_clock [all_clocks]

# Slack
puts "jonosc_cells [llength [get_cells *]]"
puts "jonosc_setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "jonosc_hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
exit
