# Driver-output records for the tests of the switch-sequence check

set period [expr {1.0 / 12.8e6}]
set e0 [expr {26.5 * $period}]

# Driver outputs as they reach the switches: 3.3 V lines that follow STATE (a command prefix
# called with the tick number) DELAY after each CLK edge with 0.3 ns ramps, from six ticks
# before E0 to TICKS after it, written into $::work. Every line gets one point a tick as
# well, in the middle.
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

# The message of a CACSYNC error from SCRIPT, or what happened instead.
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "CACSYNC"} {
        return "unexpected error: $message"
    }
    return $message
}

# DI1 never closes in slot 5 of the second LO period
proc lost_edge {n} {
    set lines [cacsync::sequencer_expected $n]
    if {$n >= 128 + 80 && $n < 128 + 96} {
        dict set lines DI1 0
    }
    return $lines
}
