#!/usr/bin/env tclsh
# settle.tcl FILE T_START T_END: settling time to 0.05% of the step

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main settle.tcl {
    cacsync::usage 3 $argv "settle.tcl FILE T_START T_END"
    lassign $argv path start stop
    set start [cacsync::number T_START $start]
    set stop [cacsync::number T_END $stop]

    lassign [cacsync::read_transient $path 1] wave
    list settle_ns [expr {1e9 * [cacsync::settle_time {*}$wave $start $stop]}]
}
