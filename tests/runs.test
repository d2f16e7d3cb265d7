# Tests of the switch-sequence check and the run judgement of whole-detector runs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases runs]
source [file join $scripts cacsync_runs.tcl]

set work [makeDirectory runs_work]
set period [expr {1.0 / 12.8e6}]
set e0 [expr {26.5 * $period}]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "CACSYNC"} {
        return "unexpected error: $message"
    }
    return $message
}

# Driver outputs as they reach the switches: 3.3 V lines that follow STATE (a command prefix
# called with the tick number) DELAY after each CLK edge with 0.3 ns ramps, from six ticks
# before E0 to TICKS after it. Every line gets one point a tick as well, in the middle.
proc write_switches {name state delay {ticks 264}} {
    set rows {}
    for {set n -6} {$n < $ticks} {incr n} {
        set edge [expr {$::e0 + $n * $::period}]
        foreach t [list [expr {$edge + $delay}] [expr {$edge + $delay + 0.3e-9}] \
                       [expr {$edge + 0.5 * $::period}]] {
            set row {}
            foreach line $cacsync::phase_lines {
                lappend row $t [switch_level $state $line $t $delay]
            }
            lappend rows $row
        }
    }
    set path [file join $::work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
    return $path
}

# Level of LINE at T: the state of the tick that T - DELAY lies in, ramped over 0.3 ns.
proc switch_level {state line t delay} {
    set position [expr {($t - $delay - $::e0) / $::period}]
    set n [expr {int(floor($position))}]
    set into [expr {($position - $n) * $::period}]
    set now [dict get [{*}$state $n] $line]
    set before [dict get [{*}$state [expr {$n - 1}]] $line]
    set fraction [expr {min($into / 0.3e-9, 1.0)}]
    if {$into < 1e-15} {
        set fraction 0.0
    }
    expr {3.3 * ($before + ($now - $before) * $fraction)}
}

proc check {path} {
    set result [cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4]
    list [dict get $result errors] [dict get $result edges] \
        [format %.3f [expr {1e9 * [dict get $result clk_to_sample]}]]
}

proc messages {path} {
    dict get [cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4] messages
}

# mutants of the expected lines

# DI1 never closes in slot 5 of the second LO period
proc lost_edge {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 128 + 80 && $n < 128 + 96} {
        dict set lines DI1 0
    }
    return $lines
}

# sequence check

# Two LO periods hold 144 edges each. The release from reset makes four edges at E0 where a
# running sequence makes eight, and slot 0 of the third period starts with eight: 292 in all.
# The 50% point of a 0.3 ns ramp lies 0.15 ns after its start.

test sequence-1 {correct sequence, 1.5 ns from CLK to the switches} -body {
    check [write_switches good.dat cacsync::sequencer_expected 1.5e-9]
} -result {0 292 1.650}

test sequence-2 {edges 3 ns late still belong to their CLK edges} -body {
    check [write_switches late3.dat cacsync::sequencer_expected 3e-9]
} -result {0 292 3.150}

test sequence-3 {edges 12 ns late are outside the window} -body {
    set path [write_switches late12.dat cacsync::sequencer_expected 12e-9]
    lassign [check $path] errors edges clk_to_sample
    list $errors $edges $clk_to_sample \
        [expr {[lsearch -glob [messages $path] "TI1: edge at *, 12.15 ns from its CLK edge at tick 14"] >= 0}]
} -result {292 292 12.150 1}

test sequence-4 {a lost edge is counted and seen in the tick states} -body {
    set path [write_switches lost.dat lost_edge 1.5e-9]
    lassign [check $path] errors edges
    list $errors $edges [lsearch -inline -glob [messages $path] "tick 208:*"] \
        [lsearch -inline -glob [messages $path] "DI1:*"]
} -result {16 290 {tick 208: DI1 is 0} {DI1: 6 edges, expected 8}}

test sequence-5 {a glitch between tick centres is caught by the edge count} -body {
    set path [write_switches glitch.dat cacsync::sequencer_expected 1.5e-9]
    # B2 is high through slot 2; pull it low for 2 ns in tick 5 of that slot
    set t [expr {$::e0 + (32 + 5 + 0.25) * $::period}]
    set channel [open $path r]
    set out [split [string trim [read $channel]] \n]
    close $channel
    foreach offset {0 1e-9 2e-9 3e-9} level {3.3 0.0 0.0 3.3} {
        set extra {}
        set time [expr {$t + $offset}]
        foreach line $cacsync::phase_lines {
            set value [switch_level cacsync::sequencer_expected $line $time 1.5e-9]
            if {$line eq "B2"} {
                set value $level
            }
            lappend extra [format %.12e $time] [format %.12e $value]
        }
        lappend out [join $extra " "]
    }
    set out [lsort -real -index 0 $out]
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    lassign [check $path] errors edges
    list $errors $edges [lsearch -inline -glob [messages $path] "B2:*"]
} -result {1 294 {B2: 19 edges, expected 17}}

test sequence-6 {a run that ends before the checked ticks fails} -body {
    set path [write_switches short.dat cacsync::sequencer_expected 1.5e-9 -5]
    failure {cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4}
} -result {the data ends before tick -4}

test sequence-7 {a file with the wrong column count fails} -body {
    failure {cacsync::switch_sequence_check [file join $::cases narrow.dat] $::e0 $::period 1.65 -4}
} -match glob -result {*line 1: 4 columns, expected 42}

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
