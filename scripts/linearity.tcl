#!/usr/bin/env tclsh
# linearity.tcl DIR T_START PERIODS: gain compression at full scale against 0.2 Vpp, and offset

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main linearity.tcl {
    cacsync::usage 3 $argv "linearity.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]

    foreach level {fs lo} {
        set amplitude($level) [cacsync::inverted_pair_amplitude \
            [file join $directory ${level}_p detect.dat] [file join $directory ${level}_n detect.dat] \
            $start $periods]
    }
    set offset [cacsync::inverted_pair_offset \
        [file join $directory lo_p detect.dat] [file join $directory lo_n detect.dat] $start $periods]
    list compression_pct [cacsync::compression_pct $amplitude(fs) $amplitude(lo)] \
        offset_mv [expr {1e3 * $offset}]
}
