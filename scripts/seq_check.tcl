#!/usr/bin/env tclsh
# seq_check.tcl FILE: sequencer phase lines against the weight table and the gap rules

source [file join [file dirname [info script]] cacsync_sequence.tcl]

cacsync::main seq_check.tcl {
    cacsync::usage 1 $argv "seq_check.tcl FILE"
    set result [cacsync::sequencer_check [lindex $argv 0]]

    # details go to stderr, figures to stdout
    foreach message [lrange [dict get $result messages] 0 19] {
        puts stderr $message
    }
    dict for {channel pattern} [dict get $result signs] {
        puts stderr "$channel signs by slot: $pattern"
    }
    list seq_errors [dict get $result errors] checked_ticks [dict get $result ticks] \
        sampling_tick [dict get $result sampling]
}
