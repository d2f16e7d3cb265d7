# Switch sequence of the sequencer phase lines, as bridged or as they reach the switches

source [file join [file dirname [info script]] cacsync_measure.tcl]

namespace eval cacsync {
    variable phase_lines {
        SI1P SI1N TI1 DI1 SI2P SI2N TI2 DI2 SQ1P SQ1N TQ1 DQ1 SQ2P SQ2N TQ2 DQ2
        B1 B2 DCI DCR RST
    }
    # weights in seventeenths, by slot
    variable weights
    array set weights {
        I {17 12 0 -12 -17 -12 0 12}
        Q {0 -12 -17 -12 0 12 17 12}
    }
}

# Upward (DIRECTION 1) or downward (-1) crossings of LEVEL, interpolated.
proc cacsync::crossings {times values level direction} {
    set result {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [expr {$direction * ([lindex $values $k-1] - $level)}]
        set v1 [expr {$direction * ([lindex $values $k] - $level)}]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            lappend result [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return $result
}

# Expected lines for tick N after E0 (N < 0: reset), as a dict of 0 and 1.
proc cacsync::sequencer_expected {n} {
    variable phase_lines
    variable weights
    foreach line $phase_lines {
        dict set lines $line 0
    }
    if {$n < 0} {
        foreach line {TI1 TI2 TQ1 TQ2 DCI RST} {
            dict set lines $line 1
        }
        return $lines
    }

    set count [expr {$n % 128}]
    set slot [expr {$count / 16}]
    set tick [expr {$count % 16}]
    set window [expr {$tick <= 14}]

    foreach channel {I Q} {
        foreach bank {1 2} {
            set name $channel$bank
            if {$slot % 2 == $bank - 1} {
                # sampling slot
                set weight [lindex $weights($channel) $slot]
                dict set lines S${name}[expr {$weight >= 0 ? "P" : "N"}] $window
                dict set lines T$name [expr {$tick <= 13}]
            } else {
                # dump slot; bank 2 holds nothing in the first slot
                set weight [lindex $weights($channel) [expr {($slot + 7) % 8}]]
                if {$bank == 2 && $n < 16} {
                    set weight 0
                }
                dict set lines [expr {$weight != 0 ? "D" : "T"}]$name $window
            }
        }
    }
    dict set lines B1 [expr {$slot % 2 == 1 && $window}]
    dict set lines B2 [expr {$slot % 2 == 0 && $window}]
    dict set lines DCI [expr {$tick <= 7}]
    dict set lines DCR [expr {$tick >= 9 && $tick <= 14}]
    return $lines
}

# Pairs that must never be closed together, nor one in the tick after the other.
proc cacsync::sequencer_exclusive_pairs {} {
    set pairs {{DCI DCR}}
    foreach channel {I Q} {
        foreach bank {1 2} {
            set name $channel$bank
            lappend pairs [list S${name}P S${name}N] [list T$name D$name]
            foreach sample [list S${name}P S${name}N] {
                lappend pairs [list $sample B$bank] [list $sample D$name]
            }
            lappend pairs [list RST D$name]
        }
    }
    return $pairs
}

# Checks a sequencer run: PATH holds "t v" pairs of CLK, RST_N and PH0..PH20.
# Returns a dict of errors, ticks, sampling (TI1's first fall in ticks after E0), signs and messages.
proc cacsync::sequencer_check {path} {
    variable phase_lines
    set waves [read_transient $path [expr {2 + [llength $phase_lines]}]]
    lassign [lindex $waves 0] clock_times clock_values
    set high [tcl::mathfunc::max {*}$clock_values]
    if {$high <= 0.0} {
        fail "$path: the clock never rises"
    }
    set level [expr {0.5 * $high}]

    # E0: first rising clock edge after the reset release
    lassign [lindex $waves 1] reset_times reset_values
    if {[lindex $reset_values 0] >= $level} {
        fail "$path: RST_N does not start low"
    }
    set release [lindex [crossings $reset_times $reset_values $level 1] 0]
    if {$release eq ""} {
        fail "$path: RST_N is never released"
    }
    set edges [crossings $clock_times $clock_values $level 1]
    if {[llength $edges] < 3} {
        fail "$path: fewer than three clock edges"
    }
    # Crossings of the bridged clock carry up to a few 0.1 ns of sampling error, so the
    # edges are fitted to one grid and checked against it loosely.
    set count [llength $edges]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ($count - 1)}]
    set offset 0.0
    for {set k 0} {$k < $count} {incr k} {
        set offset [expr {$offset + ([lindex $edges $k] - $k * $period) / $count}]
    }
    set messages {}
    set errors 0
    set e0 ""
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$offset + $k * $period}]
        if {abs([lindex $edges $k] - $edge) > 0.5e-9} {
            incr errors
            lappend messages "clock edge at [lindex $edges $k] is off its grid"
        }
        if {$e0 eq "" && $edge > $release} {
            set e0 $edge
        }
    }
    if {$e0 eq ""} {
        fail "$path: no clock edge after the reset release"
    }

    set first [expr {-int(floor(($e0 - [lindex $clock_times 0]) / $period - 0.5))}]
    set result [check_phase_states [lrange $waves 2 end] $e0 $period $level $first]
    dict incr result errors $errors
    dict set result messages [concat $messages [dict get $result messages]]

    # slot-0 sampling instant, in ticks after E0
    lassign [lindex $waves [expr {2 + [lsearch -exact $phase_lines TI1]}]] times values
    set sampling -1.0
    foreach fall [crossings $times $values $level -1] {
        if {$fall > $e0} {
            set sampling [expr {($fall - $e0) / $period}]
            break
        }
    }
    if {$sampling < 14.0 || $sampling > 14.0 + 1e-9 / $period} {
        dict incr result errors
        dict lappend result messages "TI1 does not fall within 1 ns after E0 + 14 ticks"
    }
    dict set result sampling $sampling
    dict set result e0 $e0
    dict set result period $period
    return $result
}

# Checks the 21 phase lines WAVES (each {times values}, in phase_lines order) against the
# weight table and the gap rules, in the middle of every tick from tick FIRST after E0 to the
# last whole tick of the data. Returns a dict of errors, ticks, signs and messages.
proc cacsync::check_phase_states {waves e0 period level first} {
    variable phase_lines
    lassign [lindex $waves 0] times
    set last [expr {int(floor(([lindex $times end] - $e0) / $period - 0.5))}]
    if {$last < $first} {
        fail "the data ends before tick $first"
    }
    set ticks {}
    set states {}
    for {set n $first} {$n <= $last} {incr n} {
        set t [expr {$e0 + ($n + 0.5) * $period}]
        set state {}
        foreach line $phase_lines wave $waves {
            dict set state $line [expr {[value_at {*}$wave $t] > $level}]
        }
        lappend ticks $n
        lappend states $state
    }
    set messages {}
    set errors 0

    # against the weight table
    foreach n $ticks state $states {
        set expected [sequencer_expected $n]
        foreach line $phase_lines {
            if {[dict get $state $line] != [dict get $expected $line]} {
                incr errors
                lappend messages "tick $n: $line is [dict get $state $line]"
            }
        }
    }

    # one-tick gaps, from the waveforms alone
    foreach pair [sequencer_exclusive_pairs] {
        lassign $pair a b
        for {set k 0} {$k < [llength $states]} {incr k} {
            set now [lindex $states $k]
            set next [lindex $states $k+1]
            if {[dict get $now $a] && [dict get $now $b]} {
                incr errors
                lappend messages "tick [lindex $ticks $k]: $a and $b overlap"
            }
            if {$next ne "" && (([dict get $now $a] && [dict get $next $b])
                                || ([dict get $now $b] && [dict get $next $a]))} {
                incr errors
                lappend messages "tick [lindex $ticks $k]: no gap between $a and $b"
            }
        }
    }

    # top plate opens exactly one tick before the input switch
    foreach channel {I Q} {
        foreach bank {1 2} {
            set name $channel$bank
            for {set k 1} {$k < [llength $states] - 1} {incr k} {
                set before [lindex $states $k-1]
                set now [lindex $states $k]
                set next [lindex $states $k+1]
                foreach sample [list S${name}P S${name}N] {
                    if {[dict get $now $sample] && ![dict get $next $sample]
                            && ([dict get $now T$name] || ![dict get $before T$name])} {
                        incr errors
                        lappend messages "tick [lindex $ticks $k]: T$name does not fall one tick before $sample"
                    }
                }
            }
        }
    }

    # sign of every slot, read from the first LO period
    set signs {}
    foreach channel {I Q} {
        set pattern ""
        for {set slot 0} {$slot < 8} {incr slot} {
            set bank [expr {$slot % 2 + 1}]
            set index [lsearch -exact $ticks [expr {16 * $slot}]]
            if {$index < 0} {
                append pattern ?
                continue
            }
            set state [lindex $states $index]
            set positive [dict get $state S$channel${bank}P]
            set negative [dict get $state S$channel${bank}N]
            append pattern [expr {$positive && !$negative ? "+" : (!$positive && $negative ? "-" : "?")}]
        }
        lappend signs $channel $pattern
    }

    return [dict create errors $errors ticks [llength $ticks] signs $signs messages $messages \
                first $first last $last]
}

# Checks the phase lines as they reach the switches in a whole-detector run. PATH holds
# "t v" pairs of the 21 driver outputs; CLK rises at E0 + n*PERIOD and LEVEL is VDD/2.
# Besides the states in every tick, every edge of every line must belong to the CLK edge
# that the schedule gives it: the same count, the same direction, and no more than
# edge_window after that edge. Returns the dict of check_phase_states with edges (the count)
# and clk_to_sample (CLK edge at E0 + 14 ticks to TI1 falling, in s).
namespace eval cacsync {
    variable edge_window 10e-9
}

proc cacsync::switch_sequence_check {path e0 period level first} {
    variable phase_lines
    variable edge_window
    set waves [read_transient $path [llength $phase_lines]]
    set result [check_phase_states $waves $e0 $period $level $first]
    set last [dict get $result last]
    set from [expr {$e0 + ($first + 0.5) * $period}]
    set to [expr {$e0 + ($last + 0.5) * $period}]

    set errors 0
    set messages {}
    set edges 0
    set clk_to_sample ""
    foreach line $phase_lines wave $waves {
        # scheduled edges: +1 or -1 at tick n
        set scheduled {}
        set previous [dict get [sequencer_expected $first] $line]
        for {set n [expr {$first + 1}]} {$n <= $last} {incr n} {
            set now [dict get [sequencer_expected $n] $line]
            if {$now != $previous} {
                lappend scheduled $n [expr {$now ? 1 : -1}]
            }
            set previous $now
        }

        # edges seen between the first and last checked tick centres
        set seen {}
        foreach direction {1 -1} {
            foreach t [crossings {*}$wave $level $direction] {
                if {$t > $from && $t < $to} {
                    lappend seen [list $t $direction]
                }
            }
        }
        set seen [lsort -real -index 0 $seen]
        incr edges [llength $seen]

        if {[llength $seen] != [llength $scheduled] / 2} {
            incr errors
            lappend messages "$line: [llength $seen] edges, expected [expr {[llength $scheduled] / 2}]"
            continue
        }
        foreach {n direction} $scheduled edge $seen {
            lassign $edge t actual
            set delay [expr {$t - ($e0 + $n * $period)}]
            if {$actual != $direction || $delay < 0.0 || $delay > $edge_window} {
                incr errors
                lappend messages [format "%s: edge at %.4f us, %.2f ns from its CLK edge at tick %d" \
                    $line [expr {$t * 1e6}] [expr {$delay * 1e9}] $n]
            }
            if {$line eq "TI1" && $n == 14 && $direction == -1} {
                set clk_to_sample $delay
            }
        }
    }
    if {$clk_to_sample eq ""} {
        incr errors
        lappend messages "no TI1 falling edge at tick 14"
    }
    dict incr result errors $errors
    dict set result messages [concat [dict get $result messages] $messages]
    dict set result edges $edges
    dict set result clk_to_sample $clk_to_sample
    return $result
}
