#!/usr/bin/env tclsh
# model_theta.tcl DIR T_START PERIODS CLOCKS THETA_DEG [THETA_DEG ...]: the model's runs of
# CLOCKS sample clocks at full scale and 100 kHz at each phase, noise off, read as theta.tcl
# reads the transistors. The table is written from the block runs in DIR, or taken from
# DIR/model/model.params when DIR holds no block runs (-table).

source [file join [file dirname [info script]] cacsync_model.tcl]
source [file join [file dirname [info script]] cacsync_theta.tcl]

cacsync::main model_theta.tcl {
    set from_table [expr {[lindex $argv 0] eq "-table"}]
    if {$from_table} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 5} {
        cacsync::fail "usage: model_theta.tcl \[-table\] DIR T_START PERIODS CLOCKS THETA_DEG \[THETA_DEG ...\]"
    }
    set thetas [lassign $argv directory start periods clocks]
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set clocks [cacsync::whole_number CLOCKS $clocks]
    set thetas [lmap theta $thetas {cacsync::number THETA_DEG $theta}]
    set directory [file normalize $directory]
    set model [file join $directory model]
    set table [file join $model model.params]

    if {$from_table} {
        if {![file isfile $table]} {
            cacsync::fail "no table: $table"
        }
    } else {
        file mkdir $model
        set channel [open $table w]
        puts -nonewline $channel [cacsync::model_table $directory]
        close $channel
    }

    set image [cacsync::model_image $model]

    set points {}
    foreach theta $thetas {
        set path [cacsync::model_run $model $image theta_[cacsync::theta_label $theta] $clocks \
                      1.0 100e3 $theta 0]
        lappend points [list $theta {*}[cacsync::settled_iq $path $start $periods]]
    }
    cacsync::theta_figures 1.0 $points
}
