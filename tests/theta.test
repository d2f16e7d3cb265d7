# Tests of the phase-sweep script against records with a known gain and phase in theta

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]

set work [makeDirectory theta_work]
set pi [expr {acos(-1.0)}]
set g0 [expr {(34.0 + 24.0 * sqrt(2.0)) / 64.0}]
set start 5.6640625e-6

# helpers

# Runs theta.tcl. Returns {0 stdout} on success and {code first_stderr_line} on failure, with
# any stdout of a failed run appended so that the test fails.
proc run_theta {args} {
    set errors [file join $::work stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::scripts theta.tcl] {*}$args \
                         2> $errors} output options]
    if {!$code} {
        return [list 0 [string trim $output]]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    set channel [open $errors r]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    set printed [string trim [regsub {child process exited abnormally$} $output ""]]
    if {$printed ne ""} {
        append message " STDOUT: $printed"
    }
    return [list [lindex $status 2] $message]
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A detect record "t I t Q" on a 0.25 us grid, whose LO-period means settle by 0.285 a
# period toward G0 (1 + GAIN_ERR + m(theta)) at THETA plus PHASE_ERR degrees, with the gain
# and phase (radians) modulated by {gain_cos4 gain_sin4 phase_cos4 phase_sin4}, and an
# LO-rate ripple that whole periods remove. OFFSET {I Q} in volts is added to the outputs.
proc write_detect {name theta gain_err phase_err {modulation {0 0 0 0}} {offset {0 0}}} {
    lassign $modulation gain_cos gain_sin phase_cos phase_sin
    lassign $offset offset_i offset_q
    set angle [expr {4.0 * $theta * $::pi / 180.0}]
    set gain [expr {$::g0 * (1.0 + $gain_err + $gain_cos * cos($angle) + $gain_sin * sin($angle))}]
    set phase [expr {($theta + $phase_err) * $::pi / 180.0 + $phase_cos * cos($angle) +
                     $phase_sin * sin($angle)}]
    set final_i [expr {$gain * cos($phase) + $offset_i}]
    set final_q [expr {$gain * sin($phase) + $offset_q}]
    set rate [expr {log(0.285) / 10e-6}]
    set rows {}
    for {set n 0} {$n <= 144} {incr n} {
        set t [expr {$n * 0.25e-6}]
        set decay [expr {$t < 5.5e-6 ? 1.0 : exp($rate * ($t - 5.5e-6))}]
        set ripple [expr {0.1 * sin(2 * $::pi * 100e3 * $t)}]
        lappend rows [format "%.12e %.12e %.12e %.12e" $t \
                          [expr {$final_i * (1.0 - 0.9 * $decay) + $ripple}] $t \
                          [expr {$final_q * (1.0 - 0.9 * $decay) - $ripple}]]
    }
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# the five phases of the sweep, each with its record
proc sweep {prefix gain_err phase_err modulation {offset {0 0}}} {
    set arguments {}
    foreach theta {0 22.5 45 67.5 90} {
        lappend arguments $theta [write_detect ${prefix}_$theta.dat $theta $gain_err $phase_err \
                                      $modulation $offset]
    }
    return $arguments
}

# known answers

test theta-1 {a gain of 1 + 1e-4 cos(4 theta) gives H3 and H5 of -86.0 dBc} -body {
    lassign [run_theta $start 3 1.0 {*}[sweep amplitude 0 0 {1e-4 0 0 0}]] code output
    set result [figures $output]
    list $code \
        [near [dict get $result gain_err_pct_0] 0.01 1e-6] \
        [near [dict get $result gain_err_pct_22p5] 0.0 1e-6] \
        [near [dict get $result gain_err_pct_45] -0.01 1e-6] \
        [near [dict get $result gain_cos4_ppm] 100.0 0.01] \
        [near [dict get $result gain_sin4_ppm] 0.0 0.01] \
        [near [dict get $result phase_cos4_urad] 0.0 0.01] \
        [near [dict get $result phase_sin4_urad] 0.0 0.01] \
        [near [dict get $result h3_dbc] -86.02 0.01] \
        [near [dict get $result h5_dbc] -86.02 0.01] \
        [near [dict get $result fit_residual_ppm] 0.0 0.01]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test theta-2 {amplitude and phase modulation together split H3 from H5 by their sign} -body {
    lassign [run_theta $start 3 1.0 {*}[sweep mixed 0 0 {1e-4 0 0 0.5e-4}]] code output
    set result [figures $output]
    list $code \
        [near [dict get $result phase_sin4_urad] 50.0 0.01] \
        [near [dict get $result h3_dbc] -92.04 0.01] \
        [near [dict get $result h5_dbc] -82.50 0.01]
} -result {0 1 1 1}

test theta-3 {a common gain and phase error leave the modulation as it is} -body {
    lassign [run_theta $start 3 1.0 {*}[sweep offset -0.003 -0.08 {0 2e-5 4e-5 0}]] code output
    set result [figures $output]
    list $code \
        [near [dict get $result gain_err_pct_67p5] -0.302 1e-5] \
        [near [dict get $result phase_err_deg_22p5] -0.08 1e-5] \
        [near [dict get $result gain_sin4_ppm] 20.0 0.2] \
        [near [dict get $result phase_cos4_urad] 40.0 0.2] \
        [near [dict get $result h3_dbc] -90.46 0.05] \
        [near [dict get $result h5_dbc] -100.0 0.05]
} -result {0 1 1 1 1 1 1}

test theta-10 {an output offset is fitted apart from the modulation} -body {
    lassign [run_theta $start 3 1.0 {*}[sweep offset_out 0 0 {1e-4 0 0 0} {0.6e-3 -0.4e-3}]] code output
    set result [figures $output]
    list $code \
        [near [dict get $result offset_i_mv] 0.6 1e-4] \
        [near [dict get $result offset_q_mv] -0.4 1e-4] \
        [near [dict get $result gain_cos4_ppm] 100.0 0.01] \
        [near [dict get $result h3_dbc] -86.02 0.01] \
        [near [dict get $result h5_dbc] -86.02 0.01]
} -result {0 1 1 1 1 1}

test theta-4 {a run that breaks the 90-degree pattern shows in the residual} -body {
    set arguments [sweep residual 0 0 {1e-4 0 0 0}]
    lset arguments end [write_detect residual_off.dat 90 4e-4 0]
    lassign [run_theta $start 3 1.0 {*}$arguments] code output
    list $code [expr {[dict get [figures $output] fit_residual_ppm] > 20.0}]
} -result {0 1}

# inputs that must fail

test theta-5 {a missing record fails} -body {
    set arguments [sweep missing 0 0 {0 0 0 0}]
    lset arguments end [file join $work none.dat]
    run_theta $start 3 1.0 {*}$arguments
} -result {1 {theta.tcl: no such file: *}} -match glob

test theta-6 {a field ngspice wrote as nan fails} -body {
    run_theta $start 3 1.0 0 [file join $cases beat_nan.dat] 22.5 [file join $cases beat_nan.dat] \
        45 [file join $cases beat_nan.dat]
} -result {1 {theta.tcl: *beat_nan.dat line 2: not a number: '-nan'}} -match glob

test theta-7 {a record that does not settle as one decay fails} -body {
    set path [file join $work flat_step.dat]
    set channel [open $path w]
    for {set n 0} {$n <= 144} {incr n} {
        set t [expr {$n * 0.25e-6}]
        set v [expr {2e4 * $t}]
        puts $channel [format "%.12e %.6f %.12e %.6f" $t $v $t $v]
    }
    close $channel
    run_theta $start 3 1.0 0 $path 22.5 $path 45 $path
} -result {1 {theta.tcl: * does not settle as one decay *}} -match glob

test theta-8 {phases that repeat in 4 theta do not determine the fit} -body {
    set arguments [sweep repeat 0 0 {0 0 0 0}]
    run_theta $start 3 1.0 0 [lindex $arguments 1] 90 [lindex $arguments 9] 180 [lindex $arguments 1]
} -result {1 {theta.tcl: 1 distinct phases in 4 theta, the fit needs 4 or more}}

test theta-9 {bad arguments fail before any figure} -body {
    set path [write_detect arguments.dat 0 0 0]
    list [run_theta $start 3 1.0 0 $path 22.5] [run_theta $start 3 1.0 zero $path 22.5 $path 45 $path] \
        [run_theta $start 3 0 0 $path 22.5 $path 45 $path]
} -result {{1 {theta.tcl: usage: theta.tcl T_START PERIODS AMPLITUDE THETA_DEG FILE [THETA_DEG FILE ...]}} {1 {theta.tcl: THETA_DEG is not a number: 'zero'}} {1 {theta.tcl: AMPLITUDE must be positive}}}

removeDirectory theta_work
cleanupTests
