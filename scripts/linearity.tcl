#!/usr/bin/env tclsh
# linearity.tcl DIR T_START PERIODS: gain compression at full scale against 0.2 Vpp, and offset
#
# Runs fs (2 Vpp) and lo (0.2 Vpp) are read as they are, offset included, since every figure
# is taken before digital correction; each response is the settled |I + jQ| of PERIODS (at
# least 3) whole LO periods from T_START. The offset is the mean of the run zero, with no
# input, over its last LO period. level_change_pct is the same change with its sign (positive
# where full scale gains more than ten times 0.2 Vpp), as model.tcl prints it for the model.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main linearity.tcl {
    cacsync::usage 3 $argv "linearity.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set zero [file join $directory zero detect.dat]

    foreach level {fs lo} {
        set amplitude($level) [cacsync::settled_amplitude [file join $directory $level detect.dat] \
                                   $start $periods]
    }
    lassign [cacsync::last_period_iq $zero $start $periods] i q
    list compression_pct [cacsync::compression_pct $amplitude(fs) $amplitude(lo)] \
        level_change_pct [expr {100.0 * ($amplitude(fs) / (10.0 * $amplitude(lo)) - 1.0)}] \
        offset_mv [expr {1e3 * hypot($i, $q)}]
}
