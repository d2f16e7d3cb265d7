#!/usr/bin/env tclsh
# startup.tcl DIR RUN...: worst start-up figures over the ramp orders, from DIR/RUN/startup.txt

source [file join [file dirname [info script]] cacsync_measure.tcl]

namespace eval startup {
    variable names {cm_err_mv peak_inp_inn_ua}
}

# Both figures of one run, as a dict. Each is a magnitude and must appear exactly once.
proc startup::read_run {path} {
    variable names
    if {![file isfile $path]} {
        cacsync::fail "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name value
        if {[llength $fields] != 2 || $name ni $names} {
            cacsync::fail "$path line $line_number: not a figure: '$line'"
        }
        if {[dict exists $figures $name]} {
            cacsync::fail "$path line $line_number: $name given twice"
        }
        set value [cacsync::number "$path: $name" $value]
        if {$value < 0.0} {
            cacsync::fail "$path: $name is negative: $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            cacsync::fail "$path: no $name"
        }
    }
    return $figures
}

cacsync::main startup.tcl {
    if {[llength $argv] < 2} {
        cacsync::fail "usage: startup.tcl DIR RUN..."
    }
    set runs [lassign $argv directory]

    set worst {}
    foreach run $runs {
        set figures [startup::read_run [file join $directory $run startup.txt]]
        foreach name $startup::names {
            set value [dict get $figures $name]
            if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    set worst
}
