#!/usr/bin/env tclsh
# seq_bench.tcl [DIR]: the sequencer's testbench and reset test in Icarus, built and run in DIR
# ($SIGNOFF_DIR if none is given)

source [file join [file dirname [info script]] cacsync_runs.tcl]

cacsync::main seq_bench.tcl {
    if {[llength $argv] > 1} {
        cacsync::fail "usage: seq_bench.tcl \[DIR\]"
    }
    if {[llength $argv] == 1} {
        set directory [file normalize [lindex $argv 0]]
    } else {
        set directory [file normalize [cacsync::environment SIGNOFF_DIR]]
    }
    file mkdir $directory

    # the model's ideal table, without noise
    set parameters [file join $cacsync::root tests cases model ideal.params]
    set sequence [cacsync::icarus_bench $directory cacsync_seq_tb \
        {tb/cacsync_seq_tb.sv rtl/cacsync_seq.sv model/cacsync_model.sv} \
        [list +cacsync_params=$parameters +cacsync_noise=0] {failures checked_clocks}]
    set reset [cacsync::icarus_bench $directory cacsync_reset_tb \
        {tb/cacsync_reset_tb.sv rtl/cacsync_seq.sv} {} {failures unknown_outputs resets timed_starts}]

    list failures [expr {[dict get $sequence failures] + [dict get $reset failures]}] \
        checked_clocks [dict get $sequence checked_clocks] \
        unknown_outputs [dict get $reset unknown_outputs]
}
