# Tests of the sequencer check on generated phase-line waveforms

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts cacsync_sequence.tcl]

set work [makeDirectory sequencer_work]
set period [expr {1.0 / 12.8e6}]

# helpers

proc high_lines {lines} {
    lsort [dict keys [dict filter $lines value 1]]
}

# Writes CLK, RST_N and PH0..PH20 as the bench does: rising CLK edges at (k + 1/2) T,
# RST_N up at 13 T (E0 = 13.5 T), 0.2 ns ramps, lines switching 0.4 ns after each edge.
# STATE is a command prefix called with the tick number, returning the lines as a dict, and
# EDIT, where given, is called with each row and returns it changed.
proc write_sequence {name state {edit {}}} {
    set t_tick $::period
    set e0 [expr {13.5 * $t_tick}]
    set half [expr {$t_tick / 2}]
    set rows {}
    for {set k 0} {$k * $half < 21.5e-6} {incr k} {
        foreach offset {0 0.2e-9 0.3e-9 0.5e-9} {
            set t [expr {$k * $half + $offset}]
            set clock [expr {fmod(($t - 0.1e-9) / $t_tick + 1.0, 1.0) >= 0.5 ? 1.2 : 0.0}]
            set reset [expr {$t >= 13 * $t_tick + 0.1e-9 ? 1.2 : 0.0}]
            set n [expr {int(floor(($t - $e0 - 0.4e-9) / $t_tick))}]
            set lines [{*}$state $n]
            set row [list $t $clock $t $reset]
            foreach line $cacsync::phase_lines {
                lappend row $t [expr {[dict get $lines $line] ? 1.2 : 0.0}]
            }
            if {$edit ne ""} {
                set row [{*}$edit $row]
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

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "CACSYNC"} {
        return "unexpected error: $message"
    }
    return $message
}

proc check {path} {
    set result [cacsync::sequencer_check $path]
    list [dict get $result errors] [format %.3f [dict get $result sampling]] [dict get $result signs]
}

proc has_message {path pattern} {
    expr {[lsearch -glob [dict get [cacsync::sequencer_check $path] messages] $pattern] >= 0}
}

# mutants of the expected lines

proc swapped_sign {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 0 && ($n % 128) / 16 == 3} {
        dict set lines SI2P [dict get $lines SI2N]
        dict set lines SI2N 0
    }
    return $lines
}

proc late_top_plate {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 0 && ($n % 128) / 16 % 2 == 0 && $n % 16 == 14} {
        dict set lines TI1 1
    }
    return $lines
}

proc long_bottom_plate {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 0 && ($n % 128) / 16 % 2 == 1 && $n % 16 == 15} {
        dict set lines B1 1
    }
    return $lines
}

proc early_count {n} {
    cacsync::sequencer_expected [expr {$n + 1}]
}

# edits of the CLK and RST_N columns

proc reset_held {row} {
    lset row 3 0.0
    return $row
}

proc reset_high {row} {
    lset row 3 1.2
    return $row
}

proc clock_dead {row} {
    lset row 1 0.0
    return $row
}

# the CLK edge of tick 100 one nanosecond late
proc clock_late {row} {
    set edge [expr {100.5 * $::period}]
    set t [lindex $row 0]
    if {$t >= $edge && $t <= $edge + 0.6e-9} {
        lset row 0 [expr {$t + 1e-9}]
    }
    return $row
}

# expected lines, read off the weight table by hand

test expected-1 {reset state} -body {
    high_lines [cacsync::sequencer_expected -1]
} -result {DCI RST TI1 TI2 TQ1 TQ2}

test expected-2 {E0: slot 0, bank 2 empty} -body {
    high_lines [cacsync::sequencer_expected 0]
} -result {B2 DCI SI1P SQ1P TI1 TI2 TQ1 TQ2}

test expected-3 {tick 14: top plates of bank 1 open} -body {
    high_lines [cacsync::sequencer_expected 14]
} -result {B2 DCR SI1P SQ1P TI2 TQ2}

test expected-4 {tick 15: every switch open} -body {
    high_lines [cacsync::sequencer_expected 15]
} -result {}

test expected-5 {slot 3: negative samples, zero I dump resets bank 1} -body {
    high_lines [cacsync::sequencer_expected 48]
} -result {B1 DCI DQ1 SI2N SQ2N TI1 TI2 TQ2}

test expected-6 {slot 0 of the second period dumps bank 2} -body {
    high_lines [cacsync::sequencer_expected 128]
} -result {B2 DCI DI2 DQ2 SI1P SQ1P TI1 TQ1}

# check

test check-1 {correct sequence} -body {
    check [write_sequence good.dat cacsync::sequencer_expected]
} -result {0 14.004 {I +++---++ Q +---++++}}

test check-2 {sign of slot 3 swapped} -body {
    lassign [check [write_sequence sign.dat swapped_sign]] errors sampling signs
    list [expr {$errors > 0}] $signs
} -result {1 {I ++++--++ Q +---++++}}

test check-3 {top plate opening with the input switch} -body {
    set path [write_sequence late.dat late_top_plate]
    list [expr {[lindex [check $path] 0] > 0}] [has_message $path "*TI1 does not fall one tick before SI1P"]
} -result {1 1}

test check-4 {bottom plate closed into the next sampling slot} -body {
    set path [write_sequence gap.dat long_bottom_plate]
    list [expr {[lindex [check $path] 0] > 0}] [has_message $path "*no gap between SI1P and B1"]
} -result {1 1}

test check-5 {count starting one tick early} -body {
    lassign [check [write_sequence early.dat early_count]] errors sampling
    list [expr {$errors > 0}] $sampling
} -result {1 13.004}

test check-6 {missing file fails} -body {
    exec [info nameofexecutable] [file join $scripts seq_check.tcl] [file join $work none.dat]
} -returnCodes error -result {seq_check.tcl: no such file: *} -match glob

test check-7 {file without the 23 signals fails} -body {
    set path [file join $work narrow.dat]
    set channel [open $path w]
    puts $channel "0 0 0 0\n1e-9 1 1e-9 1"
    close $channel
    exec [info nameofexecutable] [file join $scripts seq_check.tcl] $path
} -returnCodes error -result {seq_check.tcl: *line 1: 4 columns, expected 46} -match glob

test check-8 {a count one tick early misses the sampling instant} -body {
    has_message [file join $work early.dat] "TI1 does not fall within 1 ns after E0 + 14 ticks"
} -result 1

test check-9 {a CLK edge off its grid} -body {
    set result [cacsync::sequencer_check [write_sequence clock_late.dat cacsync::sequencer_expected clock_late]]
    list [dict get $result errors] [dict get $result messages]
} -match glob -result {1 {{clock edge at 7.8526* is off its grid}}}

test check-10 {RST_N never released fails} -body {
    failure {cacsync::sequencer_check [write_sequence held.dat cacsync::sequencer_expected reset_held]}
} -match glob -result {*held.dat: RST_N is never released}

test check-11 {RST_N high from the start fails} -body {
    failure {cacsync::sequencer_check [write_sequence high.dat cacsync::sequencer_expected reset_high]}
} -match glob -result {*high.dat: RST_N does not start low}

test check-12 {a clock that never rises fails} -body {
    failure {cacsync::sequencer_check [write_sequence dead.dat cacsync::sequencer_expected clock_dead]}
} -match glob -result {*dead.dat: the clock never rises}

removeDirectory sequencer_work
cleanupTests
