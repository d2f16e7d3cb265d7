#!/usr/bin/env tclsh
# beat.tcl FILE T_START PERIODS: harmonics of the 1 kHz beat of a 101 kHz input on I and Q,
# from the means of PERIODS LO periods from T_START, a whole number of beat periods

source [file join [file dirname [info script]] cacsync_measure.tcl]

namespace eval cacsync {
    variable beat_lo_periods 100
    variable beat_harmonics 5
    variable beat_floor 1e-3
}

# H1 in volts, then H2 and up in dBc, from the LO-period means of whole beat periods.
proc cacsync::beat_harmonics {label means} {
    variable beat_lo_periods
    variable beat_harmonics
    variable beat_floor
    set count [llength $means]
    if {$count % $beat_lo_periods != 0} {
        fail "$label: $count LO periods are not whole beat periods of $beat_lo_periods"
    }
    set cycles [expr {$count / $beat_lo_periods}]
    set beat [dft_amplitude $means $cycles]
    # Below a millivolt the harmonics would be read against the run's own floor.
    if {$beat < $beat_floor} {
        fail [format "%s: no beat (H1 %.3g V)" $label $beat]
    }
    set result [list $beat]
    for {set k 2} {$k <= $beat_harmonics} {incr k} {
        set amplitude [dft_amplitude $means [expr {$k * $cycles}]]
        if {$amplitude <= 0.0} {
            fail "$label: H$k is exactly zero"
        }
        lappend result [expr {20.0 * log10($amplitude / $beat)}]
    }
    return $result
}

cacsync::main beat.tcl {
    cacsync::usage 3 $argv "beat.tcl FILE T_START PERIODS"
    lassign $argv path start periods
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]

    lassign [cacsync::read_transient $path 2] i_wave q_wave
    set figures {}
    set levels {}
    foreach channel {i q} wave [list $i_wave $q_wave] {
        set means [cacsync::period_means {*}$wave $start $periods]
        set harmonics [lassign [cacsync::beat_harmonics [string toupper $channel] $means] beat]
        lappend figures ${channel}_h1_v $beat
        set k 2
        foreach level $harmonics {
            lappend figures ${channel}_h${k}_dbc $level
            incr k
        }
        lappend levels $harmonics
    }

    # worse of the two channels
    set k 2
    foreach i_level [lindex $levels 0] q_level [lindex $levels 1] {
        lappend figures h${k}_dbc [expr {max($i_level, $q_level)}]
        incr k
    }
    set figures
}
