# Timing of the routed controller at one library corner, with the extracted parasitics and the tree's latencies

foreach library $::env(NOSCAL7_LIBS) {
    read_liberty $library
}
read_db $::env(NOSCAL7_ODB)
read_spef $::env(NOSCAL7_SPEF)

# The port budgets count from the built tree's mean arrival, which needs the parasitics read first
set ::clock_tree_built 1
read_sdc $::env(NOSCAL7_SDC)
set_propagated_clock [all_clocks]

# on-chip variation, set here whatever the SDC holds
set derate_pct 5
set early [expr {1.0 - $derate_pct / 100.0}]
set late [expr {1.0 + $derate_pct / 100.0}]
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $early $kind
    set_timing_derate -late $late $kind
}

report_units
puts "derate_pct $derate_pct"
check_setup -verbose

if {$::env(NOSCAL7_POWER)} {
    # The flow's estimate: every input toggles on one cycle in ten with a duty of one half, clocks at their periods
    set_power_activity -input -activity 0.1 -duty 0.5
    report_power -digits 4
} else {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 1
    report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 1
}
