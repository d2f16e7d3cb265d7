#!/usr/bin/env tclsh
# simulate.tcl [-sequencer|-block] DECK RUN [NAME=VALUE ...]: one whole-detector run of DECK
# in $SIGNOFF_DIR/RUN. -sequencer runs a deck of the sequencer alone, whose lines
# scripts/seq_check.tcl checks instead of the switch-sequence check, and -block a deck of
# blocks without the sequencer, which has no switch sequence to check. A solver option given
# as NAME=VALUE (reltol=1e-4) replaces the value in the deck's .options line.

source [file join [file dirname [info script]] cacsync_runs.tcl]

cacsync::main simulate.tcl {
    set mode [lindex $argv 0]
    set unchecked [expr {$mode in {-sequencer -block}}]
    if {$unchecked} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 2} {
        cacsync::fail "usage: simulate.tcl \[-sequencer|-block\] DECK RUN \[NAME=VALUE ...\]"
    }
    set arguments [lassign $argv deck run]
    if {![regexp {^[A-Za-z0-9_]+$} $run]} {
        cacsync::fail "not a run name: '$run'"
    }
    set directory [file join [cacsync::environment SIGNOFF_DIR] $run]
    set header [cacsync::read_text [cacsync::environment SIGNOFF_HEADER]]
    set netlist [cacsync::environment SIGNOFF_NETLIST]

    set body [cacsync::expand_deck [file normalize $deck]]
    foreach argument $arguments {
        if {![regexp {^([^=]+)=(.*)$} $argument -> name value]} {
            cacsync::fail "not NAME=VALUE: '$argument'"
        }
        if {$name in {reltol abstol vntol chgtol trtol xtrtol}} {
            set body [cacsync::set_option $body $name $value]
        } else {
            set body [cacsync::set_parameter $body $name $value]
        }
    }

    # d_cosim is given the Icarus image by a short relative name, as signoff does
    file mkdir $directory
    set image [file join $cacsync::root build rtl cacsync_seq.vvp]
    if {![file isfile $image]} {
        cacsync::fail "no sequencer image: $image"
    }
    file delete [file join $directory cacsync_seq.vvp]
    file link -symbolic [file join $directory cacsync_seq.vvp] $image
    set body [string map [list \$ROOT/build/rtl/cacsync_seq.vvp ./cacsync_seq.vvp \
                              \$ROOT $cacsync::root] $body]

    if {!$unchecked} {
        set body [cacsync::add_sequence_probes $body]
    }

    set channel [open [file join $directory run.sp] w]
    puts $channel "* $run: [file tail $deck] $arguments"
    puts $channel $header
    puts $channel ".include $netlist"
    puts $channel $body
    puts $channel ".end"
    close $channel

    if {[catch {exec sh -c "cd '$directory' && ngspice -b run.sp > run.log 2>&1"} message]} {
        cacsync::fail "ngspice failed in $directory: $message"
    }
    set log [file join $directory run.log]
    switch -- $mode {
        -sequencer {list reversal_lines [cacsync::check_log $log]}
        -block {cacsync::check_log $log; list}
        default {cacsync::judge_run $directory}
    }
}
