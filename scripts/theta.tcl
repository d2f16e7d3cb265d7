#!/usr/bin/env tclsh
# theta.tcl T_START PERIODS AMPLITUDE THETA_DEG FILE [THETA_DEG FILE ...]: gain and phase of
# the settled I and Q of detect runs at several input phases, and the beat harmonics that
# they predict

source [file join [file dirname [info script]] cacsync_theta.tcl]

cacsync::main theta.tcl {
    if {[llength $argv] < 5 || [llength $argv] % 2 != 1} {
        cacsync::fail "usage: theta.tcl T_START PERIODS AMPLITUDE THETA_DEG FILE \[THETA_DEG FILE ...\]"
    }
    set runs [lassign $argv start periods amplitude]
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set amplitude [cacsync::number AMPLITUDE $amplitude]
    if {$amplitude <= 0.0} {
        cacsync::fail "AMPLITUDE must be positive"
    }

    set points {}
    foreach {theta path} $runs {
        set theta [cacsync::number THETA_DEG $theta]
        lappend points [list $theta {*}[cacsync::settled_iq $path $start $periods]]
    }
    cacsync::theta_figures $amplitude $points
}
