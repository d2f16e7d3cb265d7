#!/usr/bin/env tclsh
# linearity.tcl DIR T_START PERIODS [-offset]: gain compression at full scale against 0.2 Vpp
#
# Runs fs (2 Vpp) and lo (0.2 Vpp) are read as they are, offset included, since every figure
# is taken before digital correction; each response is the settled |I + jQ| of PERIODS (at
# least 3) whole LO periods from T_START. level_change_pct is the same change with its sign
# (positive where full scale gains more than ten times 0.2 Vpp), as model.tcl prints it for
# the model. With -offset the run zero, with no input, is read too, and its mean over the last
# LO period is printed as the offset.

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main linearity.tcl {
    set text "linearity.tcl DIR T_START PERIODS \[-offset\]"
    set offset [expr {[lindex $argv end] eq "-offset"}]
    cacsync::usage [expr {3 + $offset}] $argv $text
    lassign $argv directory start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]

    foreach level {fs lo} {
        set amplitude($level) [cacsync::settled_amplitude [file join $directory $level detect.dat] \
                                   $start $periods]
    }
    set figures [list compression_pct [cacsync::compression_pct $amplitude(fs) $amplitude(lo)] \
                     level_change_pct [expr {100.0 * ($amplitude(fs) / (10.0 * $amplitude(lo)) - 1.0)}]]
    if {$offset} {
        lassign [cacsync::last_period_iq [file join $directory zero detect.dat] $start $periods] i q
        lappend figures offset_mv [expr {1e3 * hypot($i, $q)}]
    }
    set figures
}
