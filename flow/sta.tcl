# Routed timing at one corner

foreach name {STA_ODB STA_LIB STA_RULES STA_SDC STA_SPEF STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

# Load the routed design
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

# Extract the routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# Apply the constraints
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Derate by 5 % whatever the SDC sets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Write the reports
set report $::env(STA_REPORT)
check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 3 > $report.max
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 3 > $report.min
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width \
    -violators > $report.electrical

# Write the figures
set file [open $report w]
puts $file "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $file "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $file
