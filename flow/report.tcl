# Final figures of the routed cacsync_seq, written to $env(FIGURES) for run.sh
set results $env(RESULTS)

proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

# design, both library corners, extracted wires
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_spef $results/6_final.spef
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Every driver but the tree's dummy loads (clkload*, no fanout) must carry extracted wires.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation \n] {
    if {[regexp {^\s+(\S+)$} $line -> pin] && ![string match clkload* $pin]} {
        fail "no parasitics on $pin"
    }
}

# detailed-route violations from the router's own count, antenna violations afresh
set metrics $env(LOGS)/5_2_route.json
set file [open $metrics]
set text [read $file]
close $file
if {![regexp {"detailedroute__route__drc_errors": (\d+)} $text -> route_errors]} {
    fail "no detailed-route count in $metrics"
}
set antenna_errors [check_antennas]
if {![string is integer -strict $antenna_errors]} { fail "check_antennas gave '$antenna_errors'" }

# worst slacks over both corners, setup with recovery and hold with removal
proc worst {side} {
    set slack 1e30
    foreach corner {slow fast} {
        set slack [expr {min($slack, [worst_slack -corner $corner -$side])}]
    }
    return $slack
}

proc reset_slack {side role} {
    set ends [find_timing_paths -from [get_ports rst_n] -path_delay $side -group_path_count 1000]
    set slack 1e30
    foreach end $ends {
        if {[$end check_role] eq $role} { set slack [expr {min($slack, [get_property $end slack])}] }
    }
    if {$slack >= 1e29} { fail "no $role check from rst_n" }
    return $slack
}

set recovery [reset_slack max recovery]
set removal [reset_slack min removal]
set setup [expr {min([worst max], $recovery)}]
set hold [expr {min([worst min], $removal)}]
foreach value [list $setup $hold] {
    if {abs($value) >= 1e29} { fail "a corner has no timed path" }
}

set out [open $env(FIGURES) w]
puts $out "route_violations = [expr {$route_errors + $antenna_errors}]"
puts $out [format "setup_slack_ns = %.3f" $setup]
puts $out [format "hold_slack_ns = %.3f" $hold]
puts $out [format "recovery_slack_ns = %.3f" $recovery]
puts $out [format "removal_slack_ns = %.3f" $removal]
close $out
