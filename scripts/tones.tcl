#!/usr/bin/env tclsh
# tones.tcl DIR T_START PERIODS: third and fifth harmonic rejection from the runs in DIR
#
# A tone whose inverted runs cancel exactly is reported as an error, never as infinite rejection.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main tones.tcl {
    cacsync::usage 3 $argv "tones.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]

    # 100 kHz reference, one run
    lassign [cacsync::detect_iq [file join $directory ref detect.dat] $start $periods] i q
    set reference [expr {hypot($i, $q)}]

    set figures {}
    foreach {harmonic name} {h3 rej_300k_db h5 rej_500k_db} {
        set tone [cacsync::inverted_pair_amplitude \
            [file join $directory ${harmonic}p detect.dat] [file join $directory ${harmonic}n detect.dat] \
            $start $periods]
        lappend figures $name [cacsync::rejection_db $reference $tone $harmonic]
    }
    set figures
}
