#!/usr/bin/env tclsh
# tones.tcl DIR T_START PERIODS: third and fifth harmonic rejection from the runs in DIR
#
# Runs ref (100 kHz), h3 (300 kHz) and h5 (500 kHz), each less the run zero with no input,
# so the detector's own offset and its start from reset drop out. Each response is the
# settled I and Q of PERIODS (at least 3) whole LO periods from T_START. A tone whose response
# cancels exactly is reported as an error, never as infinite rejection.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main tones.tcl {
    cacsync::usage 3 $argv "tones.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set zero [file join $directory zero detect.dat]

    lassign [cacsync::settled_iq [file join $directory ref detect.dat] $start $periods $zero] i q
    set reference [expr {hypot($i, $q)}]

    set figures {}
    foreach {harmonic name} {h3 rej_300k_db h5 rej_500k_db} {
        lassign [cacsync::settled_iq [file join $directory $harmonic detect.dat] $start $periods $zero] i q
        lappend figures $name [cacsync::rejection_db $reference [expr {hypot($i, $q)}] $harmonic]
    }
    set figures
}
