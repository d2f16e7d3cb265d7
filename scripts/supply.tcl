#!/usr/bin/env tclsh
# supply.tcl FILE T_START PERIODS: mean supply current over whole LO periods, in uA

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main supply.tcl {
    cacsync::usage 3 $argv "supply.tcl FILE T_START PERIODS"
    lassign $argv path start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    lassign [cacsync::lo_window $start $periods] from to
    lassign [cacsync::read_transient $path 1] current
    set idd [cacsync::average {*}$current $from $to]
    if {$idd <= 0.0} {
        cacsync::fail "the supply delivers no current: $idd A"
    }
    list idd_ua [expr {1e6 * $idd}]
}
