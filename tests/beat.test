# Tests of the beat script against records with known harmonics

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]

set work [makeDirectory beat_work]
set pi [expr {acos(-1.0)}]
set start 83.1640625e-6

# helpers

# Runs beat.tcl. Returns {0 stdout} on success and {code first_stderr_line} on failure, with
# any stdout of a failed run appended so that the test fails.
proc run_beat {args} {
    set errors [file join $::work stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::scripts beat.tcl] {*}$args \
                         2> $errors} output options]
    if {!$code} {
        return [list 0 [string trim $output]]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    set channel [open $errors r]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    set printed [string trim [regsub {child process exited abnormally$} $output ""]]
    if {$printed ne ""} {
        append message " STDOUT: $printed"
    }
    return [list [lindex $status 2] $message]
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A 1 kHz beat and its harmonics on an offset, with LO-rate ripple, "t I t Q" on a 0.25 us
# grid to STOP. Each channel is {offset h1_volts {dBc ...}} for H2 up; Q lags I by 90 degrees.
# Before START + 2 us the record holds 5 V, which the window must leave out.
proc write_beat {name i_channel q_channel {stop 1.1e-3}} {
    set rows {}
    set count [expr {int(round($stop / 0.25e-6))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * 0.25e-6}]
        set row {}
        foreach channel [list $i_channel $q_channel] shift {0.0 -0.5} {
            lassign $channel offset beat levels
            set phase [expr {2 * $::pi * 1e3 * $t + 0.7 + $shift * $::pi}]
            set value [expr {$offset + $beat * cos($phase) + 0.08 * sin(2 * $::pi * 200e3 * $t)}]
            set k 2
            foreach level $levels {
                set value [expr {$value + $beat * 10 ** ($level / 20.0) * cos($k * $phase + 0.3 * $k)}]
                incr k
            }
            if {$t < $::start - 2e-6} {
                set value 5.0
            }
            lappend row $t $value
        }
        lappend rows [join [lmap value $row {format %.12e $value}] " "]
    }
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# A 10 us mean passes a component at f by sinc(f * 10 us).
proc passed {harmonic} {
    set x [expr {$::pi * $harmonic * 1e3 * 10e-6}]
    expr {sin($x) / $x}
}

proc expected_dbc {level harmonic} {
    expr {$level + 20.0 * log10([passed $harmonic] / [passed 1])}
}

set i_channel {0.3 1.05 {-80 -90 -100 -110}}
set q_channel {-0.2 0.95 {-110 -70 -95 -85}}

# known beats

test beat-1 {H1 in volts and H2 to H5 in dBc of each channel} -body {
    lassign [run_beat [write_beat known.dat $i_channel $q_channel] $start 100] code output
    set result [figures $output]
    set checks [list $code]
    foreach channel {i q} settings [list $i_channel $q_channel] {
        lassign $settings offset beat levels
        lappend checks [near [dict get $result ${channel}_h1_v] [expr {$beat * [passed 1]}] 1e-5]
        set k 2
        foreach level $levels {
            lappend checks [near [dict get $result ${channel}_h${k}_dbc] [expected_dbc $level $k] 0.01]
            incr k
        }
    }
    set checks
} -result {0 1 1 1 1 1 1 1 1 1 1}

test beat-2 {the worse channel is taken for each harmonic} -body {
    lassign [run_beat [write_beat known2.dat $i_channel $q_channel] $start 100] code output
    set result [figures $output]
    list $code \
        [near [dict get $result h2_dbc] [expected_dbc -80 2] 0.01] \
        [near [dict get $result h3_dbc] [expected_dbc -70 3] 0.01] \
        [near [dict get $result h4_dbc] [expected_dbc -95 4] 0.01] \
        [near [dict get $result h5_dbc] [expected_dbc -85 5] 0.01]
} -result {0 1 1 1 1}

test beat-3 {two beat periods read the same as one} -body {
    set path [write_beat long.dat $i_channel $q_channel 2.1e-3]
    lassign [run_beat $path $start 200] code output
    set result [figures $output]
    list $code [near [dict get $result i_h1_v] [expr {1.05 * [passed 1]}] 1e-5] \
        [near [dict get $result q_h3_dbc] [expected_dbc -70 3] 0.01]
} -result {0 1 1}

test beat-4 {a beat at half the level gives half H1 and the same dBc} -body {
    lassign [run_beat [write_beat half.dat {0.3 0.525 {-80 -90 -100 -110}} $q_channel] $start 100] code output
    set result [figures $output]
    list $code [near [dict get $result i_h1_v] [expr {0.525 * [passed 1]}] 1e-5] \
        [near [dict get $result i_h3_dbc] [expected_dbc -90 3] 0.01]
} -result {0 1 1}

test beat-5 {figures are printed in a fixed order} -body {
    lassign [run_beat [write_beat order.dat $i_channel $q_channel] $start 100] code output
    list $code [dict keys [figures $output]]
} -result {0 {i_h1_v i_h2_dbc i_h3_dbc i_h4_dbc i_h5_dbc q_h1_v q_h2_dbc q_h3_dbc q_h4_dbc q_h5_dbc h2_dbc h3_dbc h4_dbc h5_dbc}}

# records that must fail

test beat-6 {a window that is not whole beat periods fails} -body {
    run_beat [write_beat partial.dat $i_channel $q_channel] $start 99
} -result {1 {beat.tcl: I: 99 LO periods are not whole beat periods of 100}}

test beat-7 {a window past the end of the record fails} -body {
    run_beat [write_beat short.dat $i_channel $q_channel 0.9e-3] $start 100
} -result {1 {beat.tcl: window * lies outside the data *}} -match glob

test beat-8 {a record with no beat fails} -body {
    run_beat [write_beat flat.dat {0.3 0.0 {}} $q_channel] $start 100
} -result {1 {beat.tcl: I: no beat (H1 *)}} -match glob

test beat-9 {a missing file fails} -body {
    run_beat [file join $work none.dat] $start 100
} -result {1 {beat.tcl: no such file: *}} -match glob

test beat-10 {an empty file fails} -body {
    run_beat [makeFile {} empty.dat $work] $start 100
} -result {1 {beat.tcl: * fewer than two data rows}} -match glob

test beat-11 {a field ngspice wrote as nan fails, naming the line} -body {
    run_beat [file join $cases beat_nan.dat] 8.3e-5 100
} -result {1 {beat.tcl: *beat_nan.dat line 2: not a number: '-nan'}} -match glob

test beat-12 {a row cut short fails} -body {
    run_beat [file join $cases beat_truncated.dat] 8.3e-5 100
} -result {1 {beat.tcl: *beat_truncated.dat line 3: 3 columns, expected 4}} -match glob

test beat-13 {a two-column file fails} -body {
    run_beat [file join $cases short_row.dat] 0 100
} -result {1 {beat.tcl: *short_row.dat line 1: 2 columns, expected 4}} -match glob

test beat-14 {bad arguments fail before any figure} -body {
    set path [write_beat arguments.dat $i_channel $q_channel]
    list [run_beat $path $start] [run_beat $path start 100] [run_beat $path $start 0]
} -result {{1 {beat.tcl: usage: beat.tcl FILE T_START PERIODS}} {1 {beat.tcl: T_START is not a number: 'start'}} {1 {beat.tcl: PERIODS must be a whole number of at least 1: '0'}}}

removeDirectory beat_work
cleanupTests
