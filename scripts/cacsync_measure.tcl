# Waveform arithmetic shared by the cacsync measurement scripts

package require Tcl 8.6

namespace eval cacsync {
    variable lo_period 10e-6
    variable g0 [expr {(34.0 + 24.0 * sqrt(2.0)) / 64.0}]
}

# Errors raised here carry the code CACSYNC so the entry scripts can tell them from bugs.
proc cacsync::fail {message} {
    return -code error -errorcode {CACSYNC} $message
}

# Command-line arguments

# Plain decimals only, since string is double also takes nan, inf and hex.
proc cacsync::is_decimal {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc cacsync::number {name text} {
    if {![is_decimal $text] || abs(double($text)) > 1e300} {
        fail "$name is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc cacsync::whole_number {name text} {
    if {![string is integer -strict $text] || $text < 1} {
        fail "$name must be a whole number of at least 1: '$text'"
    }
    return [expr {int($text)}]
}

proc cacsync::usage {count arguments text} {
    if {[llength $arguments] != $count} {
        fail "usage: $text"
    }
}

# Reading wrdata files

# Returns the rows of a whitespace-separated numeric table, every row COLUMNS wide.
proc cacsync::read_table {path columns} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path line $line_number: [llength $fields] columns, expected $columns"
        }
        set row {}
        foreach field $fields {
            if {![is_decimal $field] || abs(double($field)) > 1e300} {
                fail "$path line $line_number: not a number: '$field'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two data rows"
    }
    return $rows
}

# Transient file "t v1 t v2 ...": a list of SIGNALS waveforms, each {times values}.
proc cacsync::read_transient {path signals} {
    set rows [read_table $path [expr {2 * $signals}]]
    set waveforms {}
    for {set k 0} {$k < $signals} {incr k} {
        set times {}
        set values {}
        foreach row $rows {
            lappend times [lindex $row [expr {2 * $k}]]
            lappend values [lindex $row [expr {2 * $k + 1}]]
        }
        check_increasing $path $times
        lappend waveforms [list $times $values]
    }
    return $waveforms
}

# AC file "f re im": {frequencies reals imaginaries}.
proc cacsync::read_ac {path} {
    set rows [read_table $path 3]
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "$path: frequencies must be positive"
    }
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        if {[lindex $frequencies $k] <= [lindex $frequencies $k-1]} {
            fail "$path: frequencies do not rise at row [expr {$k + 1}]"
        }
    }
    return [list $frequencies $reals $imaginaries]
}

# Simulators repeat a time point at breakpoints, so equal neighbours are allowed.
proc cacsync::check_increasing {path times} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] < [lindex $times $k-1]} {
            fail "$path: time runs backwards at row [expr {$k + 1}]"
        }
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        fail "$path: no time span"
    }
}

# Piecewise-linear waveforms

proc cacsync::check_window {times start stop} {
    if {$stop <= $start} {
        fail "empty window: $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "window $start to $stop lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
}

# Index of the last time point at or before T (times sorted, T inside the data).
proc cacsync::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc cacsync::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set k [locate $times $t]
    if {$k == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean over [START, STOP] by the trapezoidal rule, interpolated at both ends.
proc cacsync::average {times values start stop} {
    check_window $times $start $stop
    set first [expr {[locate $times $start] + 1}]
    set t_previous $start
    set v_previous [value_at $times $values $start]
    set area 0.0
    for {set k $first} {$k < [llength $times]} {incr k} {
        set t [lindex $times $k]
        if {$t >= $stop} {
            break
        }
        set v [lindex $values $k]
        set area [expr {$area + 0.5 * ($v + $v_previous) * ($t - $t_previous)}]
        set t_previous $t
        set v_previous $v
    }
    set v [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($v + $v_previous) * ($stop - $t_previous)}]
    return [expr {$area / ($stop - $start)}]
}

# Detector figures

proc cacsync::lo_window {start periods} {
    variable lo_period
    return [list $start [expr {$start + $periods * $lo_period}]]
}

# Mean I and Q of a file "t I t Q" over a window of whole LO periods.
proc cacsync::detect_iq {path start periods} {
    lassign [lo_window $start $periods] from to
    lassign [read_transient $path 2] i_wave q_wave
    return [list [average {*}$i_wave $from $to] [average {*}$q_wave $from $to]]
}

# The detector settles through the damped integrator's one pole: the mean over each LO period
# moves toward its final value by the same factor every period, 0.285 for a 20 kHz pole over
# one 10 us LO period (0.283 to 0.295 measured at tt and ss). The settled value is
# the last mean plus the rest of that geometric series. Every step between the means must
# show that factor, so a run that does not settle as that one decay fails instead of being
# extrapolated. Steps under settle_floor volts are taken as settled.
namespace eval cacsync {
    variable settle_floor 1e-5
    variable settle_ratio_low 0.24
    variable settle_ratio_high 0.33
}

proc cacsync::period_means {times values start periods} {
    variable lo_period
    set means {}
    for {set k 0} {$k < $periods} {incr k} {
        set from [expr {$start + $k * $lo_period}]
        lappend means [average $times $values $from [expr {$from + $lo_period}]]
    }
    return $means
}

proc cacsync::settled {label means} {
    variable settle_floor
    variable settle_ratio_low
    variable settle_ratio_high
    if {[llength $means] < 3} {
        fail "$label: [llength $means] LO periods, the settled value needs 3"
    }
    set steps {}
    foreach a [lrange $means 0 end-1] b [lrange $means 1 end] {
        lappend steps [expr {$b - $a}]
    }
    set last [lindex $steps end]
    if {abs($last) <= $settle_floor} {
        return [lindex $means end]
    }
    foreach before [lrange $steps 0 end-1] after [lrange $steps 1 end] {
        if {abs($before) <= $settle_floor} {
            fail "$label: does not settle as one decay (period steps [join $steps {, }])"
        }
        set ratio [expr {$after / $before}]
        if {$ratio < $settle_ratio_low || $ratio > $settle_ratio_high} {
            fail [format "%s: does not settle as one decay (step ratio %.4g, expected %g to %g)" \
                      $label $ratio $settle_ratio_low $settle_ratio_high]
        }
    }
    return [expr {[lindex $means end] + $last * $ratio / (1.0 - $ratio)}]
}

# Settled I and Q of a file "t I t Q" from PERIODS whole LO periods starting at START, less
# those of the file BASE (the same run with no input) where one is given.
proc cacsync::settled_iq {path start periods {base ""}} {
    lassign [read_transient $path 2] i_wave q_wave
    set i_means [period_means {*}$i_wave $start $periods]
    set q_means [period_means {*}$q_wave $start $periods]
    if {$base ne ""} {
        lassign [read_transient $base 2] i_base q_base
        set i_means [lmap a $i_means b [period_means {*}$i_base $start $periods] {expr {$a - $b}}]
        set q_means [lmap a $q_means b [period_means {*}$q_base $start $periods] {expr {$a - $b}}]
    }
    set name [file tail [file dirname $path]]
    return [list [settled "$name I" $i_means] [settled "$name Q" $q_means]]
}

# Settled |I + jQ| of a file "t I t Q" from PERIODS whole LO periods starting at START. The
# amplitude of each period is settled as one series, because a run read with its offset has
# a channel that carries little more than that offset, whose start from reset is no clean
# decay, and such a channel moves the amplitude only in the second order.
proc cacsync::settled_amplitude {path start periods} {
    lassign [read_transient $path 2] i_wave q_wave
    set amplitudes [lmap i [period_means {*}$i_wave $start $periods] \
                        q [period_means {*}$q_wave $start $periods] {expr {hypot($i, $q)}}]
    return [settled "[file tail [file dirname $path]] amplitude" $amplitudes]
}

# The last LO period's mean of I and Q: the output offset of a run with no input.
proc cacsync::last_period_iq {path start periods} {
    variable lo_period
    set from [expr {$start + ($periods - 1) * $lo_period}]
    return [detect_iq $path $from 1]
}

proc cacsync::vector_error_pct {i q amplitude theta_deg} {
    variable g0
    set radians [expr {$theta_deg * acos(-1.0) / 180.0}]
    set expected [expr {$g0 * $amplitude}]
    set error [expr {hypot($i - $expected * cos($radians), $q - $expected * sin($radians))}]
    return [expr {100.0 * $error / $expected}]
}

proc cacsync::rejection_db {reference tone label} {
    if {$reference <= 0.0} {
        fail "reference amplitude is zero"
    }
    # A perfect zero means the two runs were identical, not infinite rejection.
    if {$tone <= 0.0} {
        fail "$label response is exactly zero (identical inverted runs?): rejection unbounded"
    }
    return [expr {20.0 * log10($reference / $tone)}]
}

proc cacsync::compression_pct {full_scale low} {
    if {$low <= 0.0} {
        fail "low-level amplitude is zero"
    }
    return [expr {100.0 * abs($full_scale / (10.0 * $low) - 1.0)}]
}

# Settling

# Time from START of the last entry into the band of FRACTION of the step around v(STOP).
proc cacsync::settle_time {times values start stop {fraction 5e-4}} {
    check_window $times $start $stop
    set v_start [value_at $times $values $start]
    set v_final [value_at $times $values $stop]
    set step [expr {$v_final - $v_start}]
    if {$step == 0.0} {
        fail "no step between $start and $stop"
    }
    set band [expr {$fraction * abs($step)}]

    # window points, interpolated at both ends
    set ts [list $start]
    set vs [list $v_start]
    for {set k [expr {[locate $times $start] + 1}]} {$k < [llength $times]} {incr k} {
        set t [lindex $times $k]
        if {$t >= $stop} {
            break
        }
        lappend ts $t
        lappend vs [lindex $values $k]
    }
    lappend ts $stop
    lappend vs $v_final

    set last_outside -1
    for {set k 0} {$k < [llength $ts]} {incr k} {
        if {abs([lindex $vs $k] - $v_final) > $band} {
            set last_outside $k
        }
    }
    if {$last_outside < 0} {
        return 0.0
    }

    # crossing of the band edge after the last point outside
    set t0 [lindex $ts $last_outside]
    set t1 [lindex $ts $last_outside+1]
    set v0 [lindex $vs $last_outside]
    set v1 [lindex $vs $last_outside+1]
    set edge [expr {$v0 > $v_final ? $v_final + $band : $v_final - $band}]
    if {$t1 == $t0 || $v1 == $v0} {
        set t_entry $t1
    } else {
        set t_entry [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
    }
    return [expr {$t_entry - $start}]
}

# Output slew and small-signal time constant of the step between START and STOP: the
# steepest slope, and the time between the last entries into the 1% and the 0.05% bands
# over ln 20, which is one time constant of an exponential tail.
proc cacsync::settling_constants {times values start stop} {
    set from [expr {[locate $times $start] + 1}]
    set slew 0.0
    for {set k $from} {$k < [llength $times] && [lindex $times $k] <= $stop} {incr k} {
        set dt [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {$dt > 0.0} {
            set slope [expr {abs([lindex $values $k] - [lindex $values $k-1]) / $dt}]
            set slew [expr {max($slew, $slope)}]
        }
    }
    set tail [expr {[settle_time $times $values $start $stop 5e-4] -
                    [settle_time $times $values $start $stop 1e-2]}]
    if {$slew <= 0.0 || $tail <= 0.0} {
        fail "no settling tail between $start and $stop"
    }
    return [list $slew [expr {$tail / log(20.0)}]]
}

# Spectra of a record of equally spaced values

# Amplitude of the component with BIN whole cycles over the record.
proc cacsync::dft_amplitude {values bin} {
    set count [llength $values]
    if {$count < 2 * $bin + 1} {
        fail "$count values are too few for bin $bin"
    }
    set step [expr {2.0 * acos(-1.0) * $bin / $count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $values {
        set re [expr {$re + $value * cos($step * $n)}]
        set im [expr {$im - $value * sin($step * $n)}]
        incr n
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

# The rms about their mean of the means of consecutive blocks of SIZE values. A block mean
# over a time T passes white noise in an equivalent band of 1/(2T).
proc cacsync::block_rms {values size} {
    set blocks [expr {[llength $values] / $size}]
    if {$blocks < 2 || [llength $values] % $size != 0} {
        fail "[llength $values] values do not make whole blocks of $size, two or more"
    }
    set means {}
    for {set k 0} {$k < $blocks} {incr k} {
        set sum 0.0
        foreach value [lrange $values [expr {$k * $size}] [expr {($k + 1) * $size - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend means [expr {$sum / $size}]
    }
    set mean [expr {[tcl::mathop::+ {*}$means] / $blocks}]
    set square 0.0
    foreach value $means {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($square / $blocks)}]
}

# Loop-gain phase margin

# Margin in degrees at the first downward crossing of |T| = 1.
proc cacsync::phase_margin {path} {
    lassign [read_ac $path] frequencies reals imaginaries
    set pi [expr {acos(-1.0)}]

    if {[lindex $reals 0] <= 0.0} {
        fail "$path: loop gain is not positive real at the lowest frequency"
    }
    if {hypot([lindex $reals 0], [lindex $imaginaries 0]) < 1.0} {
        fail "$path: loop gain starts below 1"
    }

    # unwrap from the lowest frequency
    set phases {}
    set previous 0.0
    foreach real $reals imaginary $imaginaries {
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend phases $phase
        set previous $phase
    }

    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        set m0 [expr {hypot([lindex $reals $k], [lindex $imaginaries $k])}]
        set m1 [expr {hypot([lindex $reals $k+1], [lindex $imaginaries $k+1])}]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            # |T| in dB and phase taken linear in log f
            if {$m1 == 0.0} {
                set fraction 1.0
            } else {
                set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            }
            set phase [expr {[lindex $phases $k]
                             + $fraction * ([lindex $phases $k+1] - [lindex $phases $k])}]
            return [expr {180.0 + $phase}]
        }
    }
    fail "$path: |T| never falls through 1"
}

# Entry scripts

# Runs BODY, which returns a list of name value pairs, and prints them only if all succeed.
proc cacsync::main {script body} {
    if {[catch {uplevel 1 $body} figures options]} {
        if {[dict get $options -errorcode] eq "CACSYNC"} {
            puts stderr "$script: $figures"
        } else {
            puts stderr "$script: [dict get $options -errorinfo]"
        }
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    exit 0
}
