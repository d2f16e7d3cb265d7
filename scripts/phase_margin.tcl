#!/usr/bin/env tclsh
# phase_margin.tcl NAME FILE [FILE ...]: least phase margin over several loop gains

source [file join [file dirname [info script]] cacsync_measure.tcl]

cacsync::main phase_margin.tcl {
    if {[llength $argv] < 2} {
        cacsync::fail "usage: phase_margin.tcl NAME FILE \[FILE ...\]"
    }
    set name [lindex $argv 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        cacsync::fail "NAME is not a figure name: '$name'"
    }

    set least {}
    foreach path [lrange $argv 1 end] {
        set margin [cacsync::phase_margin $path]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    list $name $least
}
