# Trim search timing at one corner
foreach name {LIBERTY RESULTS SDC CORNER} {
    if {![info exists ::env(STA_$name)]} {
        puts stderr "sta: STA_$name is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)

# load the routed design
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set corner $::env(STA_CORNER)
puts [format "sta %s setup_slack_ns %.4f" $corner [worst_slack -max]]
puts [format "sta %s hold_slack_ns %.4f" $corner [worst_slack -min]]
exit 0
