#!/usr/bin/env tclsh
# detect.tcl FILE T_START PERIODS AMPLITUDE THETA_DEG: I/Q vector error of a detector run,
# from the settled I and Q of PERIODS (at least 3) whole LO periods from T_START

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main detect.tcl {
    cacsync::usage 5 $argv "detect.tcl FILE T_START PERIODS AMPLITUDE THETA_DEG"
    lassign $argv path start periods amplitude theta
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set amplitude [cacsync::number AMPLITUDE $amplitude]
    set theta [cacsync::number THETA_DEG $theta]
    if {$amplitude <= 0.0} {
        cacsync::fail "AMPLITUDE must be positive"
    }

    lassign [cacsync::settled_iq $path $start $periods] i q
    list i_v $i q_v $q vector_err_pct [cacsync::vector_error_pct $i $q $amplitude $theta]
}
