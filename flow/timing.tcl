# One library corner of the routed logic, with the flow's extracted parasitics
foreach library $::env(TIMING_LIB) {
    read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay $::env(TIMING_CHECK) -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3
