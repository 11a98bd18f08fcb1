# =============================================================================
# corner_timing.tcl   Routed timing of the logic at one corner
# =============================================================================

foreach name {LOGIC_LIBERTY LOGIC_SDC RESULTS_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}

# Routed design at this corner alone
read_liberty $::env(LOGIC_LIBERTY)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(LOGIC_SDC)
read_spef    $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Paths of each clock
# A clock that reaches no register would leave its domain untimed while the
# worst slack still reads as met, so every domain must show its own paths.
proc domain_slack {clock delay} {
    set ends [find_timing_paths -path_group $clock -path_delay $delay \
        -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no $delay path in the $clock domain"
    }
    set end      [lindex $ends 0]
    set captured [get_full_name [get_property $end endpoint_clock]]
    if {$captured ne $clock} {
        error "the $clock domain has no paths of its own"
    }
    return [get_property $end slack]
}

foreach clock {clk ring ring_remote} {
    puts [format "%-11s setup %10.4f ns   hold %8.4f ns" $clock \
        [domain_slack $clock max] [domain_slack $clock min]]
}

# Worst slack
# An unconstrained design reports a slack near 1e30, which the caller rejects.
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
