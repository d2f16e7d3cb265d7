# Tests of the model's phase sweep against tables with a known answer

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]

set work [makeDirectory model_theta_work]
set start 5.6640625e-6
set phases {0 22.5 45 67.5 90}

# helpers

# Runs model_theta.tcl. Returns {0 stdout} on success and {code first_stderr_line} on failure.
proc run_sweep {args} {
    set errors [file join $::work stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::scripts model_theta.tcl] {*}$args \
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

# A run folder NAME whose model/model.params is the ideal table with its gain rows replaced
# by ROWS, or with EXTRA lines added.
proc table_folder {name {rows {}} {extra {}}} {
    set channel [open [file join $::cases model ideal.params] r]
    set text [read $channel]
    close $channel
    if {$rows ne ""} {
        set text [regsub -all -line {^gain .*\n} $text ""]
        foreach row $rows {
            append text "gain $row\n"
        }
    }
    append text $extra
    set folder [file join $::work $name]
    file mkdir [file join $folder model]
    set channel [open [file join $folder model model.params] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc gain_errors {result} {
    lmap theta $::phases {dict get $result gain_err_pct_[string map {. p} $theta]}
}

# known answers

test model-theta-1 {the ideal table reads G0 at every phase and no modulation} -body {
    lassign [run_sweep -table [table_folder ideal] $start 3 27 {*}$phases] code output
    set result [figures $output]
    list $code \
        {*}[lmap error [gain_errors $result] {near $error 0.0 1e-3}] \
        [near [dict get $result gain_cos4_ppm] 0.0 0.01] \
        [expr {[dict get $result h3_dbc] < -150.0}]
} -result {0 1 1 1 1 1 1 1}

# A flat OTA gain A loses (1 + sum of Ck / 8 Cd) / A, 2.28/A for the ideal banks, in every
# phase alike. The slot-to-slot ripple adds about 0.004% at A = 1000.
test model-theta-2 {a flat gain of 1000 lowers every phase by 0.23% and adds no modulation} -body {
    lassign [run_sweep -table [table_folder flat {{-4 1000} {4 1000}}] $start 3 27 {*}$phases] code output
    set result [figures $output]
    list $code \
        {*}[lmap error [gain_errors $result] {near $error -0.23 0.005}] \
        [near [dict get $result gain_cos4_ppm] 0.0 0.01] \
        [near [dict get $result phase_sin4_urad] 0.0 0.01]
} -result {0 1 1 1 1 1 1 1}

# inputs that must fail

test model-theta-3 {a missing table fails} -body {
    file mkdir [file join $work empty]
    run_sweep -table [file join $work empty] $start 3 27 {*}$phases
} -result {1 {model_theta.tcl: no table: *}} -match glob

test model-theta-4 {a table the model cannot read fails the run} -body {
    run_sweep -table [table_folder garbled {} "q_spike 1e-15\n"] $start 3 27 {*}$phases
} -result {1 {model_theta.tcl: vvp failed *}} -match glob

test model-theta-5 {bad arguments fail before any run} -body {
    set folder [table_folder arguments]
    list [run_sweep -table $folder $start 3 27] [run_sweep -table $folder $start 3 27 0 zero 45 67.5] \
        [run_sweep -table $folder $start 0 27 {*}$phases]
} -result {{1 {model_theta.tcl: usage: model_theta.tcl [-table] DIR T_START PERIODS CLOCKS THETA_DEG [THETA_DEG ...]}} {1 {model_theta.tcl: THETA_DEG is not a number: 'zero'}} {1 {model_theta.tcl: PERIODS must be a whole number of at least 1: '0'}}}

test model-theta-6 {phases that repeat in 4 theta fail} -body {
    run_sweep -table [table_folder repeat] $start 3 27 0 90 180 270
} -result {1 {model_theta.tcl: 1 distinct phases in 4 theta, the fit needs 4 or more}}

removeDirectory model_theta_work
cleanupTests
