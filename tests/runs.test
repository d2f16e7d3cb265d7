# Tests of the run judgement and the sequence probes of whole-detector runs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases runs]
source [file join $scripts cacsync_runs.tcl]
source [file join $here switch_records.tcl]

set work [makeDirectory runs_work]

# a correct record and one with a lost edge, as the judged runs' sequence files
write_switches good.dat cacsync::sequencer_expected 1.5e-9
write_switches lost.dat lost_edge 1.5e-9

# run judgement

proc run_directory {name log sequence} {
    set directory [file join $::work $name]
    file mkdir $directory
    file copy -force [file join $::cases $log] [file join $directory run.log]
    if {$sequence ne ""} {
        file copy -force [file join $::work $sequence] [file join $directory sequence.dat]
    }
    return $directory
}

test judge-1 {time-reversal lines are counted when the sequence holds} -body {
    cacsync::judge_run [run_directory judge1 reversals.log good.dat]
} -match glob -result {reversal_lines 3 clk_to_sample_ns 1.6500000000*}

test judge-2 {time-reversal lines with a lost edge void the run} -body {
    failure {cacsync::judge_run [run_directory judge2 reversals.log lost.dat]}
} -match glob -result {*16 errors in the switch sequence, 3 time-reversal lines:*tick 208: DI1 is 0*}

test judge-3 {any other error voids the run} -body {
    failure {cacsync::judge_run [run_directory judge3 other_error.log good.dat]}
} -match glob -result {*Error: singular matrix*}

test judge-4 {a log without the CLK timing fails} -body {
    failure {cacsync::judge_run [run_directory judge4 no_timing.log good.dat]}
} -match glob -result {*0 lines give sequence_e0, expected 1}

test judge-5 {a log with the CLK timing twice fails} -body {
    failure {cacsync::judge_run [run_directory judge5 twice.log good.dat]}
} -match glob -result {*2 lines give sequence_tclk, expected 1}

test judge-6 {a run without its sequence file fails} -body {
    failure {cacsync::judge_run [run_directory judge6 reversals.log ""]}
} -match glob -result {no such file: *sequence.dat}

test judge-7 {a garbled timing value fails} -body {
    failure {cacsync::judge_run [run_directory judge7 garbled_timing.log good.dat]}
} -match glob -result {*sequence_level is not a number: '1.5V'}

# probes

test probes-1 {save before the run, file and timing after it} -body {
    set text [cacsync::add_sequence_probes ".param x=1\n.control\ntran 1n 1u\n.endc\n"]
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines 2] [string match "save v(xdut.si1p) *" [lindex $lines 3]] \
        [lindex $lines 4] [string match "wrdata sequence.dat v(xdut.si1p) *" [lindex $lines 5]] \
        [lindex $lines 6] [lindex $lines 7]
} -result {{.csparam sequence_e0={te0} sequence_tclk={tclk} sequence_level={vdd/2}} .control 1 {tran 1n 1u} 1 {print sequence_e0 sequence_tclk sequence_level} .endc}

test probes-2 {every driver output is probed} -body {
    set text [cacsync::add_sequence_probes ".control\n.endc"]
    regexp -line {^save (.*)$} $text -> nodes
    list [llength $nodes] [lindex $nodes 0] [lindex $nodes end]
} -result {21 v(xdut.si1p) v(xdut.rst)}

test probes-3 {a deck without a control section fails} -body {
    failure {cacsync::add_sequence_probes ".param x=1\ntran 1n 1u"}
} -result {the deck needs exactly one .control section}

test probes-4 {a deck with two control sections fails} -body {
    failure {cacsync::add_sequence_probes ".control\n.endc\n.control\n.endc"}
} -result {the deck needs exactly one .control section}

removeDirectory runs_work
cleanupTests
