# Tests of the switch-sequence check of whole-detector runs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases sequence]
source [file join $scripts cacsync_sequence.tcl]
source [file join $here switch_records.tcl]

set work [makeDirectory sequence_work]

proc check {path} {
    set result [cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4]
    list [dict get $result errors] [dict get $result edges] \
        [format %.3f [expr {1e9 * [dict get $result clk_to_sample]}]]
}

proc messages {path} {
    dict get [cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4] messages
}

proc result {path} {
    cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4
}

# The messages of RESULT that match PATTERN.
proc matching {result pattern} {
    lsearch -all -inline -glob [dict get $result messages] $pattern
}

# mutants of the expected lines

# DCR opens one tick early in slot 2
proc short_reset {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n == 46} {
        dict set lines DCR 0
    }
    return $lines
}

# B1 closes in tick 5 of slot 2, while bank 1 samples
proc bottom_plate_in_sampling {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n == 37} {
        dict set lines B1 1
    }
    return $lines
}

# B1 stays closed through tick 15 of slot 1, next to bank 1's sampling in slot 2
proc bottom_plate_no_gap {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n == 31} {
        dict set lines B1 1
    }
    return $lines
}

# TI1 opens together with SI1P in slot 2
proc late_top_plate {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n == 46} {
        dict set lines TI1 1
    }
    return $lines
}

# DCR inverted throughout: every edge in its place, each the wrong way
proc inverted_reset {n} {
    set lines [cacsync::sequencer_expected $n]
    dict set lines DCR [expr {![dict get $lines DCR]}]
    return $lines
}

# bank 2 of I samples with the wrong sign in slot 3 of every LO period
proc swapped_sign {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 0 && ($n % 128) / 16 == 3} {
        dict set lines SI2P [dict get $lines SI2N]
        dict set lines SI2N 0
    }
    return $lines
}

# both input switches of bank 1 of Q closed in slot 0
proc both_signs {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 0 && $n < 15} {
        dict set lines SQ1N 1
    }
    return $lines
}

# a correct record

# Two LO periods hold 144 edges each. The release from reset makes four edges at E0 where a
# running sequence makes eight, and slot 0 of the third period starts with eight: 292 in all.
# The 50% point of a 0.3 ns ramp lies 0.15 ns after its start.

test sequence-1 {correct sequence, 1.5 ns from CLK to the switches} -body {
    check [write_switches good.dat cacsync::sequencer_expected 1.5e-9]
} -result {0 292 1.650}

test sequence-2 {edges 3 ns late still belong to their CLK edges} -body {
    check [write_switches late3.dat cacsync::sequencer_expected 3e-9]
} -result {0 292 3.150}

# The last tick centre falls on the record's last point, and rounding leaves it out.

test sequence-8 {a correct record: ticks from reset to the record's end, signs of the weight table} -body {
    set result [result [file join $work good.dat]]
    list [dict get $result errors] [dict get $result messages] [dict get $result first] \
        [dict get $result last] [dict get $result ticks] [dict get $result signs]
} -result {0 {} -4 262 267 {I +++---++ Q +---++++}}

# edges against their CLK edges

test sequence-3 {edges 12 ns late are outside the window} -body {
    set path [write_switches late12.dat cacsync::sequencer_expected 12e-9]
    lassign [check $path] errors edges clk_to_sample
    list $errors $edges $clk_to_sample \
        [expr {[lsearch -glob [messages $path] "TI1: edge at *, 12.15 ns from its CLK edge at tick 14"] >= 0}]
} -result {292 292 12.150 1}

test sequence-9 {edges ahead of their CLK edges are outside the window} -body {
    set result [result [write_switches early.dat cacsync::sequencer_expected -1e-9]]
    list [dict get $result errors] [dict get $result edges] \
        [format %.3f [expr {1e9 * [dict get $result clk_to_sample]}]] \
        [llength [matching $result "*, -0.85 ns from its CLK edge at tick *"]] \
        [matching $result "TI1: edge at 3.1632 us, *"]
} -result {292 292 -0.850 292 {{TI1: edge at 3.1632 us, -0.85 ns from its CLK edge at tick 14}}}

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

test sequence-10 {an edge one tick early is a wrong state and an edge before its CLK edge} -body {
    dict get [result [write_switches short_reset.dat short_reset 1.5e-9]] messages
} -result {{tick 46: DCR is 0} {DCR: edge at 5.6657 us, -76.47 ns from its CLK edge at tick 47}}

test sequence-11 {a line inverted throughout has every edge the wrong way} -body {
    set result [result [write_switches inverted.dat inverted_reset 1.5e-9]]
    list [llength [matching $result "tick *: DCR is *"]] \
        [llength [matching $result "DCR: edge at *, 1.65 ns from its CLK edge at tick *"]] \
        [matching $result "DCR: * edges, expected *"] \
        [lindex [matching $result "tick *: DCI and DCR overlap"] 0]
} -result {267 32 {} {tick -4: DCI and DCR overlap}}

test sequence-12 {a record that ends before tick 14 has no sampling edge} -body {
    set result [result [write_switches twelve.dat cacsync::sequencer_expected 1.5e-9 12]]
    list [dict get $result errors] [dict get $result messages] [dict get $result clk_to_sample]
} -result {1 {{no TI1 falling edge at tick 14}} {}}

# gaps between switches

test sequence-13 {a bottom plate closed while its bank samples overlaps the input switch} -body {
    set result [result [write_switches overlap.dat bottom_plate_in_sampling 1.5e-9]]
    list [matching $result "tick 37: *"] [matching $result "B1: *"]
} -result {{{tick 37: B1 is 1} {tick 37: SI1P and B1 overlap} {tick 37: no gap between SI1P and B1} {tick 37: SQ1N and B1 overlap} {tick 37: no gap between SQ1N and B1}} {{B1: 18 edges, expected 16}}}

test sequence-14 {a bottom plate closed in the tick before its bank samples leaves no gap} -body {
    set result [result [write_switches no_gap.dat bottom_plate_no_gap 1.5e-9]]
    list [matching $result "tick 3?: *"] [matching $result "*overlap"]
} -result {{{tick 31: B1 is 1} {tick 31: no gap between SI1P and B1} {tick 31: no gap between SQ1N and B1}} {}}

test sequence-15 {a top plate that opens with the input switch} -body {
    set result [result [write_switches top_plate.dat late_top_plate 1.5e-9]]
    list [dict get $result errors] [matching $result "tick 46: *"] [matching $result "TI1: *"]
} -result {3 {{tick 46: TI1 is 1} {tick 46: TI1 does not fall one tick before SI1P}} {{TI1: edge at 5.7438 us, 79.77 ns from its CLK edge at tick 46}}}

# signs

test sequence-16 {a swapped sign shows in the states and in the signs by slot} -body {
    set result [result [write_switches sign.dat swapped_sign 1.5e-9]]
    list [dict get $result signs] [matching $result "tick 48: *"]
} -result {{I ++++--++ Q +---++++} {{tick 48: SI2P is 1} {tick 48: SI2N is 0}}}

test sequence-17 {both input switches closed leave the sign unknown} -body {
    set result [result [write_switches both.dat both_signs 1.5e-9]]
    list [dict get $result signs] [lrange [matching $result "*SQ1P and SQ1N overlap"] 0 1]
} -result {{I +++---++ Q ?---++++} {{tick 0: SQ1P and SQ1N overlap} {tick 1: SQ1P and SQ1N overlap}}}

# records that cannot be read

test sequence-6 {a run that ends before the checked ticks fails} -body {
    set path [write_switches short.dat cacsync::sequencer_expected 1.5e-9 -5]
    failure {cacsync::switch_sequence_check $path $::e0 $::period 1.65 -4}
} -result {the data ends before tick -4}

test sequence-7 {a file with the wrong column count fails} -body {
    failure {cacsync::switch_sequence_check [file join $::cases narrow.dat] $::e0 $::period 1.65 -4}
} -match glob -result {*line 1: 4 columns, expected 42}

test sequence-18 {a field that is not a number fails} -body {
    failure {cacsync::switch_sequence_check [file join $::cases garbled.dat] $::e0 $::period 1.65 -4}
} -match glob -result {*garbled.dat line 2: not a number: '3.3V'}

test sequence-19 {a record of one row fails} -body {
    failure {cacsync::switch_sequence_check [file join $::cases one_row.dat] $::e0 $::period 1.65 -4}
} -match glob -result {*one_row.dat holds fewer than two data rows}

test sequence-20 {a record whose time runs backwards fails} -body {
    failure {cacsync::switch_sequence_check [file join $::cases backwards.dat] $::e0 $::period 1.65 -4}
} -match glob -result {*backwards.dat: time runs backwards at row 3}

test sequence-21 {a missing record fails} -body {
    failure {cacsync::switch_sequence_check [file join $::work none.dat] $::e0 $::period 1.65 -4}
} -match glob -result {no such file: *none.dat}

removeDirectory sequence_work
cleanupTests
