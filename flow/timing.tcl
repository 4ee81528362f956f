# final timing at one corner

# design and parasitics
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)

# constraints and derate
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
# A load set after the parasitics reaches the timer only once they are read again.
read_spef $::env(SEQ_SPEF)

# reports
report_parasitic_annotation -report_unannotated
check_setup -verbose

# paths and worst slack
set side [dict get {setup max hold min} $::env(SEQ_CHECK)]
report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "SEQ_SLACK $::env(SEQ_CHECK) [format %.4f [worst_slack -$side]]"
