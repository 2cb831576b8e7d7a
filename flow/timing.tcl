# One library corner of the routed logic, with the flow's extracted parasitics
foreach library $::env(TIMING_LIB) {
    read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_parasitic_annotation -report_unannotated

# The SPEF leaves out nets without a load (unused adder outputs, tie cells, the tree's dummy
# loads), so these drivers are listed for the bench to set aside.
foreach pin [get_pins */*] {
    if {[get_property $pin direction] ne "output"} {
        continue
    }
    set net [$pin net]
    if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
            + [llength [get_ports -quiet -of_objects $net]] > 0} {
        continue
    }
    puts "unloaded driver [get_full_name $pin]"
}

report_checks -path_delay $::env(TIMING_CHECK) -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3
