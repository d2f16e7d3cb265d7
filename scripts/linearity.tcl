#!/usr/bin/env tclsh
# linearity.tcl DIR T_START PERIODS: gain compression at full scale against 0.2 Vpp, and offset
#
# Runs fs (2 Vpp) and lo (0.2 Vpp), each less the run zero with no input; each response is the
# settled I and Q of PERIODS (at least 3) whole LO periods from T_START. The offset is the
# zero run's mean over its last LO period.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main linearity.tcl {
    cacsync::usage 3 $argv "linearity.tcl DIR T_START PERIODS"
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set zero [file join $directory zero detect.dat]

    foreach level {fs lo} {
        lassign [cacsync::settled_iq [file join $directory $level detect.dat] $start $periods $zero] i q
        set amplitude($level) [expr {hypot($i, $q)}]
    }
    lassign [cacsync::last_period_iq $zero $start $periods] i q
    list compression_pct [cacsync::compression_pct $amplitude(fs) $amplitude(lo)] \
        offset_mv [expr {1e3 * hypot($i, $q)}]
}
