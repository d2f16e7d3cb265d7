# Tests of the start-up figures read from the runs of the three ramp orders

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts startup.tcl]
set cases [file join $here cases]

# Returns {0 stdout} on success and {code first_stderr_line} on failure, with any
# stdout of a failed run appended so that the test fails.
proc run_startup {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args} output options]
    if {!$code} {
        return [list 0 [string trim $output]]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    return [list [lindex $status 2] [lindex [split $output \n] 0]]
}

# known answer

test startup-1 {worst of three runs, each figure to six digits} -body {
    run_startup [file join $cases startup_known] together vdd_late dvdd_late
} -result [list 0 "cm_err_mv = 40.75\npeak_inp_inn_ua = 0.5"]

test startup-2 {one run gives its own figures} -body {
    run_startup [file join $cases startup_known] dvdd_late
} -result [list 0 "cm_err_mv = 40.75\npeak_inp_inn_ua = 0.00929568"]

# the worst is picked whichever run holds it

test startup-3 {worst figures in different runs, first order} -body {
    run_startup [file join $cases startup_split] first second
} -result [list 0 "cm_err_mv = 30\npeak_inp_inn_ua = 0.08"]

test startup-4 {worst figures in different runs, other order} -body {
    run_startup [file join $cases startup_split] second first
} -result [list 0 "cm_err_mv = 30\npeak_inp_inn_ua = 0.08"]

# inputs that must fail

test startup-5 {a missing run fails} -body {
    run_startup [file join $cases startup_known] together absent dvdd_late
} -match glob -result {1 {startup.tcl: no such file: *absent/startup.txt}}

test startup-6 {a garbled value fails} -body {
    run_startup [file join $cases startup_garbled] good value
} -match glob -result {1 {startup.tcl: *cm_err_mv is not a number: '4.2.1'}}

test startup-7 {nan fails} -body {
    run_startup [file join $cases startup_garbled] nan good
} -match glob -result {1 {startup.tcl: *cm_err_mv is not a number: 'nan'}}

test startup-8 {a run without the current fails} -body {
    run_startup [file join $cases startup_garbled] good short
} -match glob -result {1 {startup.tcl: *short/startup.txt: no peak_inp_inn_ua}}

test startup-9 {a negative magnitude fails} -body {
    run_startup [file join $cases startup_garbled] negative
} -match glob -result {1 {startup.tcl: *cm_err_mv is negative: -5.0}}

test startup-10 {no run at all fails} -body {
    run_startup [file join $cases startup_known]
} -match glob -result {1 {startup.tcl: usage:*}}

cleanupTests
