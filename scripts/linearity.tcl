#!/usr/bin/env tclsh
# linearity.tcl DIR T_START PERIODS: gain compression at full scale against 0.2 Vpp, and offset
#
# Runs fs_p, fs_n (2 Vpp) and lo_p, lo_n (0.2 Vpp), the second of each with the input
# inverted. Each amplitude is half the pair's difference, the part of the response that is odd
# in the input, settled from PERIODS (at least 4) whole LO periods from T_START. The offset is
# the low-level pair's mean over its last LO period.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main linearity.tcl {
    cacsync::usage 3 $argv "linearity.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]

    foreach level {fs lo} {
        lassign [cacsync::settled_pair_iq [file join $directory ${level}_p detect.dat] \
                     [file join $directory ${level}_n detect.dat] $start $periods] i q
        set amplitude($level) [expr {hypot($i, $q)}]
    }
    set offset [cacsync::pair_offset [file join $directory lo_p detect.dat] \
                    [file join $directory lo_n detect.dat] $start $periods]
    list compression_pct [cacsync::compression_pct $amplitude(fs) $amplitude(lo)] \
        offset_mv [expr {1e3 * $offset}]
}
