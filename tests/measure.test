# Tests of the measurement scripts against signals with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts cacsync_measure.tcl]

set work [makeDirectory measure_work]
set pi [expr {acos(-1.0)}]
set g0 [expr {(34.0 + 24.0 * sqrt(2.0)) / 64.0}]

# helpers

# Runs an entry script. Returns {0 stdout} on success and {code first_stderr_line} on
# failure, with any stdout of a failed run appended so that the test fails.
proc run_script {script args} {
    set errors [file join $::work stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::scripts $script] {*}$args \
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

# Figures printed as "name = number", as a dict.
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
    return $path
}

# "t I t Q" on a 50 ns grid to 90 us: 0 before 20 us, I Q from 20 to 60 us with
# ripple at 200 and 400 kHz (zero mean over whole LO periods), -I -Q after 60 us.
proc write_iq {name i q} {
    set rows {}
    for {set k 0} {$k <= 1800} {incr k} {
        set t [expr {$k * 50e-9}]
        set ripple [expr {0.05 * sin(2 * $::pi * 200e3 * $t) + 0.02 * cos(2 * $::pi * 400e3 * $t)}]
        if {$k < 400} {
            set vi 0.0
            set vq 0.0
        } elseif {$k <= 1200} {
            set vi [expr {$i + $ripple}]
            set vq [expr {$q - $ripple}]
        } else {
            set vi [expr {-$i}]
            set vq [expr {-$q}]
        }
        lappend rows [list $t $vi $t $vq]
    }
    return [write_rows [file join $::work $name] $rows]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# reading

test read-1 {missing file fails} -body {
    run_script detect.tcl [file join $::work none.dat] 20e-6 4 1 30
} -result {1 {detect.tcl: no such file: *}} -match glob

test read-2 {empty file fails} -body {
    run_script settle.tcl [makeFile {} empty.dat $::work] 0 1
} -result {1 {settle.tcl: * fewer than two data rows}} -match glob

test read-3 {non-numeric field fails, naming the line} -body {
    run_script settle.tcl [file join $cases garbled_field.dat] 0 3e-9
} -result {1 {settle.tcl: *line 3: not a number: 'nan'}} -match glob

test read-4 {wrong column count fails} -body {
    run_script settle.tcl [file join $cases short_row.dat] 0 3e-9
} -result {1 {settle.tcl: *line 2: 1 columns, expected 2}} -match glob

test read-5 {time running backwards fails} -body {
    write_rows [file join $::work back.dat] {{0 0} {2e-9 1} {1e-9 1} {3e-9 1}}
    run_script settle.tcl [file join $::work back.dat] 0 3e-9
} -result {1 {settle.tcl: *time runs backwards at row 3}} -match glob

test read-6 {hex and infinity are not numbers} -body {
    list [catch {cacsync::number X 0x10}] [catch {cacsync::number X Inf}] [cacsync::number X 2.5e-3]
} -result {1 1 0.0025}

test read-7 {bad argument fails before any figure} -body {
    run_script detect.tcl [write_iq bad_arg.dat 0.5 0.5] 20e-6 four 1 30
} -result {1 {detect.tcl: PERIODS must be a whole number of at least 1: 'four'}}

# averaging

# {0 2 2 0} at t = 0..3: mean over [0.5, 2.5] is (0.75 + 2 + 0.75) / 2.
test average-1 {trapezoid with interpolated window edges} -body {
    cacsync::average {0 1 2 3} {0 2 2 0} 0.5 2.5
} -result 1.75

test average-2 {edges falling on a repeated time point} -body {
    cacsync::average {0 1 1 2} {0 0 4 4} 0.0 2.0
} -result 2.0

test average-3 {window outside the data fails} -body {
    cacsync::average {0 1 2 3} {0 2 2 0} 0.5 3.5
} -returnCodes error -result {window 0.5 to 3.5 lies outside the data (0 to 3)}

test average-4 {window beyond the file fails in detect} -body {
    run_script detect.tcl [write_iq late.dat 0.5 0.5] 60e-6 4 1 30
} -result {1 {detect.tcl: window 9e-5 to 0.0001 lies outside the data (0.0 to 9e-5)}} -match glob

# detect

test detect-1 {ideal I and Q give zero error} -body {
    set theta 30.0
    set i [expr {$g0 * cos($theta * $pi / 180)}]
    set q [expr {$g0 * sin($theta * $pi / 180)}]
    lassign [run_script detect.tcl [write_iq ideal.dat $i $q] 20e-6 4 1.0 $theta] code output
    set result [figures $output]
    list $code [near [dict get $result i_v] 0.919355 1e-6] [near [dict get $result q_v] 0.530790 1e-6] \
        [near [dict get $result vector_err_pct] 0 1e-4]
} -result {0 1 1 1}

test detect-2 {1% high in both channels reads 1%} -body {
    set i [expr {1.01 * $g0 * cos($pi / 6)}]
    set q [expr {1.01 * $g0 * sin($pi / 6)}]
    lassign [run_script detect.tcl [write_iq high.dat $i $q] 20e-6 4 1.0 30] code output
    list $code [near [dict get [figures $output] vector_err_pct] 1.0 1e-4]
} -result {0 1}

test detect-3 {Q of the wrong sign reads 100%} -body {
    set i [expr {$g0 * cos($pi / 6)}]
    set q [expr {-$g0 * sin($pi / 6)}]
    lassign [run_script detect.tcl [write_iq sign.dat $i $q] 20e-6 4 1.0 30] code output
    list $code [near [dict get [figures $output] vector_err_pct] 100.0 1e-3]
} -result {0 1}

test detect-4 {half the amplitude reads 50%} -body {
    set i [expr {$g0 * cos($pi / 6)}]
    set q [expr {$g0 * sin($pi / 6)}]
    lassign [run_script detect.tcl [write_iq ideal2.dat $i $q] 20e-6 4 2.0 30] code output
    list $code [near [dict get [figures $output] vector_err_pct] 50.0 1e-3]
} -result {0 1}

# tones and linearity

# Each run of a command bench leaves its detect.dat in a folder of its own.
proc run_file {directory run} {
    file mkdir [file join $directory $run]
    return [file join $directory $run detect.dat]
}

# A run of its own for each input, and the run zero with no input: each response is its
# run less zero, so a large offset in every run drops out.
proc write_run {directory run i q} {
    write_iq [run_file $directory $run] [expr {0.3 + $i}] [expr {-0.2 + $q}]
}

proc write_polar {directory run amplitude phase} {
    write_run $directory $run [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]
}

test tones-1 {60 dB at 300 kHz and 50 dB at 500 kHz} -setup {
    set directory [makeDirectory tones]
} -body {
    write_run $directory zero 0.0 0.0
    write_run $directory ref 0.6 0.8
    write_polar $directory h3 1e-3 0.4
    write_polar $directory h5 [expr {pow(10, -2.5)}] 2.0
    lassign [run_script tones.tcl $directory 20e-6 4] code output
    set result [figures $output]
    list $code [near [dict get $result rej_300k_db] 60.0 1e-4] [near [dict get $result rej_500k_db] 50.0 1e-4]
} -cleanup {
    removeDirectory tones
} -result {0 1 1}

test tones-2 {a tone equal to the run with no input fails, printing nothing} -setup {
    set directory [makeDirectory tones_zero]
} -body {
    write_run $directory zero 0.0 0.0
    write_run $directory ref 0.6 0.8
    write_polar $directory h3 0.0 0.0
    write_polar $directory h5 1e-3 0.0
    run_script tones.tcl $directory 20e-6 4
} -cleanup {
    removeDirectory tones_zero
} -result {1 {tones.tcl: h3 response is exactly zero*}} -match glob

test tones-3 {a missing run fails} -setup {
    set directory [makeDirectory tones_missing]
} -body {
    write_run $directory zero 0.0 0.0
    write_run $directory ref 0.6 0.8
    write_polar $directory h3 1e-3 0.0
    run_script tones.tcl $directory 20e-6 4
} -cleanup {
    removeDirectory tones_missing
} -result {1 {tones.tcl: no such file: *h5/detect.dat}} -match glob

test tones-4 {a missing run with no input fails} -setup {
    set directory [makeDirectory tones_no_zero]
} -body {
    write_run $directory ref 0.6 0.8
    write_polar $directory h3 1e-3 0.4
    write_polar $directory h5 1e-3 0.4
    run_script tones.tcl $directory 20e-6 4
} -cleanup {
    removeDirectory tones_no_zero
} -result {1 {tones.tcl: no such file: *zero/detect.dat}} -match glob

# The levels are read as they are: an offset in every run stays in the figure.
proc write_level {directory run amplitude phase} {
    write_iq [run_file $directory $run] [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]
}

test linearity-1 {full scale 2% short of ten times the low level, signed as a loss} -setup {
    set directory [makeDirectory linearity]
} -body {
    write_iq [run_file $directory zero] 0.0 0.0
    write_level $directory fs 0.98 0.5
    write_level $directory lo 0.1 0.5
    lassign [run_script linearity.tcl $directory 20e-6 4 -offset] code output
    list $code [near [dict get [figures $output] compression_pct] 2.0 1e-4] \
        [near [dict get [figures $output] level_change_pct] -2.0 1e-4] \
        [near [dict get [figures $output] offset_mv] 0.0 1e-6]
} -cleanup {
    removeDirectory linearity
} -result {0 1 1 1}

test linearity-3 {the offset is the run with no input, over its last LO period} -setup {
    set directory [makeDirectory linearity_offset]
} -body {
    write_level $directory fs 1.0 0.5
    write_level $directory lo 0.1 0.5
    # zero reads -0.01, 0.02 from 20 to 60 us and 0.01, -0.02 after: the last period of
    # four from 20 us (50 to 60 us) is the first
    write_iq [run_file $directory zero] -0.01 0.02
    lassign [run_script linearity.tcl $directory 20e-6 4 -offset] code output
    list $code [near [dict get [figures $output] offset_mv] [expr {1e3 * hypot(0.01, 0.02)}] 1e-3]
} -cleanup {
    removeDirectory linearity_offset
} -result {0 1}

test linearity-5 {an offset in both levels is not subtracted} -setup {
    set directory [makeDirectory linearity_raw]
} -body {
    # 1 mV on I in every run: 1.001 against ten times 0.101 reads 0.8911% low
    write_iq [run_file $directory zero] 0.001 0.0
    write_iq [run_file $directory fs] 1.001 0.0
    write_iq [run_file $directory lo] 0.101 0.0
    lassign [run_script linearity.tcl $directory 20e-6 4 -offset] code output
    list $code [near [dict get [figures $output] compression_pct] [expr {100.0 * (1.0 - 1.001 / 1.01)}] 1e-4] \
        [near [dict get [figures $output] offset_mv] 1.0 1e-3]
} -cleanup {
    removeDirectory linearity_raw
} -result {0 1 1}

test linearity-2 {expansion reads as a positive percentage too, and keeps its sign} -setup {
    set directory [makeDirectory linearity_up]
} -body {
    write_iq [run_file $directory zero] 0.0 0.0
    write_level $directory fs 1.03 0.5
    write_level $directory lo 0.1 0.5
    lassign [run_script linearity.tcl $directory 20e-6 4] code output
    list $code [near [dict get [figures $output] compression_pct] 3.0 1e-4] \
        [near [dict get [figures $output] level_change_pct] 3.0 1e-4]
} -cleanup {
    removeDirectory linearity_up
} -result {0 1 1}

test linearity-4 {with -offset a missing run with no input fails} -setup {
    set directory [makeDirectory linearity_no_zero]
} -body {
    write_level $directory fs 1.0 0.5
    write_level $directory lo 0.1 0.5
    run_script linearity.tcl $directory 20e-6 4 -offset
} -cleanup {
    removeDirectory linearity_no_zero
} -result {1 {linearity.tcl: no such file: *zero/detect.dat}} -match glob

test linearity-6 {without -offset only the two levels are read} -setup {
    set directory [makeDirectory linearity_levels]
} -body {
    write_level $directory fs 0.99 0.5
    write_level $directory lo 0.1 0.5
    lassign [run_script linearity.tcl $directory 20e-6 4] code output
    list $code [dict keys [figures $output]] \
        [near [dict get [figures $output] compression_pct] 1.0 1e-4]
} -cleanup {
    removeDirectory linearity_levels
} -result {0 {compression_pct level_change_pct} 1}

test linearity-7 {a stray argument fails} -setup {
    set directory [makeDirectory linearity_stray]
} -body {
    run_script linearity.tcl $directory 20e-6 4 offset
} -cleanup {
    removeDirectory linearity_stray
} -result {1 {linearity.tcl: usage: linearity.tcl DIR T_START PERIODS [-offset]}}

# settled value

# Period means that approach FINAL by RATIO each LO period from FINAL + STEP0 / (RATIO - 1)
proc geometric {final first ratio count} {
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        lappend means [expr {$final + ($first - $final) * pow($ratio, $k)}]
    }
    return $means
}

# "t I t Q" on a 50 ns grid, each LO period from 20 us flat at the next of IS and QS; a
# period's mean takes a little of the next value, so give one value more than is read
proc write_periods {name is qs} {
    set rows {}
    for {set k 0} {$k <= 200 * [llength $is] + 400} {incr k} {
        set t [expr {$k * 50e-9}]
        set period [expr {min(max(0, $k - 400) / 200, [llength $is] - 1)}]
        lappend rows [list $t [lindex $is $period] $t [lindex $qs $period]]
    }
    return [write_rows [file join $::work $name] $rows]
}

test settled-12 {the amplitude settles as one series where Q alone does not} -body {
    # I 0.1 V through the integrator's decay; Q an offset of 1 mV that builds up at 0.45 a
    # period, as a run read with its offset does
    set is [geometric 0.1 0.067 0.285 4]
    set qs [lmap k {0 1 2 3} {expr {-1e-3 * (1.0 - pow(0.45, $k + 1))}}]
    set path [write_periods amplitude.dat $is $qs]
    list [catch {cacsync::settled_iq $path 20e-6 3}] \
        [near [cacsync::settled_amplitude $path 20e-6 3] [expr {hypot(0.1, 1e-3)}] 2e-6]
} -result {1 1}

test settled-13 {an amplitude that grows period by period fails} -body {
    set path [write_periods growing.dat [geometric 1.0 0.9 1.2 4] {0.0 0.0 0.0 0.0}]
    cacsync::settled_amplitude $path 20e-6 3
} -returnCodes error -result {measure_work amplitude: does not settle as one decay (step ratio 1.2, expected 0.24 to 0.33)}

test settled-1 {a one-pole decay gives its final value from three periods} -body {
    near [cacsync::settled x [geometric 1.0583 0.47 0.285 3]] 1.0583 1e-12
} -result 1

test settled-2 {more periods are checked and the last step extrapolated} -body {
    near [cacsync::settled x [geometric -2e-3 0.05 0.3 5]] -2e-3 1e-12
} -result 1

test settled-10 {an early step off the decay fails} -body {
    cacsync::settled x [list 5.0 {*}[geometric -2e-3 0.05 0.3 4]]
} -returnCodes error -match glob -result {x: does not settle as one decay (step ratio *, expected 0.24 to 0.33)}

test settled-3 {steps under the floor are taken as settled} -body {
    cacsync::settled x {0.5 0.5000002 0.4999995 0.5000001}
} -result 0.5000001

test settled-4 {a decay whose steps change their ratio fails} -body {
    cacsync::settled h3 {0.0 0.1 0.13 0.131}
} -returnCodes error -result {h3: does not settle as one decay (step ratio 0.03333, expected 0.24 to 0.33)}

test settled-5 {a growing run fails} -body {
    cacsync::settled x [geometric 1.0 0.9 1.2 4]
} -returnCodes error -result {x: does not settle as one decay (step ratio 1.2, expected 0.24 to 0.33)}

test settled-6 {a ringing run fails} -body {
    cacsync::settled x [geometric 1.0 0.9 -0.3 4]
} -returnCodes error -match glob -result {x: does not settle as one decay *}

test settled-7 {two periods are too few} -body {
    cacsync::settled x {1 2}
} -returnCodes error -result {x: 2 LO periods, the settled value needs 3}

test settled-11 {a decay faster than the integrator's fails} -body {
    cacsync::settled x [geometric 1.0 0.5 0.1 3]
} -returnCodes error -result {x: does not settle as one decay (step ratio 0.1, expected 0.24 to 0.33)}

test settled-8 {a step under the floor before a large one fails} -body {
    cacsync::settled x {1.0 1.0 1.01 1.02}
} -returnCodes error -match glob -result {x: does not settle as one decay (period steps *}

test settled-9 {period means of a ramp are its values at the window centres} -body {
    set times {0 1e-5 2e-5 3e-5 4e-5}
    lmap m [cacsync::period_means $times {0 1 2 3 4} 0 4] {format %.6f $m}
} -result {0.500000 1.500000 2.500000 3.500000}

test detect-5 {detect reads the settled value of a one-pole decay} -body {
    # I and Q decay toward the ideal 30-degree vector by 0.285 each LO period from 20 us
    set rows {}
    set fi [expr {$g0 * cos($pi / 6)}]
    set fq [expr {$g0 * sin($pi / 6)}]
    set tau [expr {-10e-6 / log(0.285)}]
    for {set k 0} {$k <= 1800} {incr k} {
        set t [expr {$k * 50e-9}]
        set decay [expr {$t < 20e-6 ? 1.0 : exp(-($t - 20e-6) / $tau)}]
        lappend rows [list $t [expr {$fi * (1 - $decay)}] $t [expr {$fq * (1 - 0.5 * $decay)}]]
    }
    lassign [run_script detect.tcl [write_rows [file join $::work decay.dat] $rows] 20e-6 4 1.0 30] code output
    list $code [near [dict get [figures $output] vector_err_pct] 0 1e-6]
} -result {0 1}

# settling

# 1 - exp(-t/10 ns) from 1 V to 2 V enters the 0.05% band at 10 ns * ln(2000) = 76.009 ns.
proc write_exponential {name direction} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        if {$t < 20e-9} {
            set v 1.0
        } else {
            set v [expr {1.0 + $direction * (1.0 - exp(-($t - 20e-9) / 10e-9))}]
        }
        lappend rows [list $t $v]
    }
    write_rows [file join $::work $name] $rows
}

test settle-1 {exponential rise} -body {
    lassign [run_script settle.tcl [write_exponential rise.dat 1] 20e-9 380e-9] code output
    list $code [near [dict get [figures $output] settle_ns] 76.009 0.01]
} -result {0 1}

test settle-2 {exponential fall} -body {
    lassign [run_script settle.tcl [write_exponential fall.dat -1] 20e-9 380e-9] code output
    list $code [near [dict get [figures $output] settle_ns] 76.009 0.01]
} -result {0 1}

# In band at 10 ns, out again at 55 ns, back in at 59.75 ns: the last entry counts.
test settle-3 {last entry into the band, not the first} -body {
    run_script settle.tcl [file join $cases settle_glitch.dat] 0 100e-9
} -result {0 {settle_ns = 59.75}}

test settle-4 {no step fails} -body {
    write_rows [file join $::work flat.dat] {{0 1} {1e-9 1} {2e-9 1}}
    run_script settle.tcl [file join $::work flat.dat] 0 2e-9
} -result {1 {settle.tcl: no step between 0.0 and 2e-9}}

# phase margin

# Loop gain A0 / product of (1 + j f / pole), 40 points a decade from 1 Hz to 10 GHz.
proc write_loop {name gain poles} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {pow(10.0, $k / 40.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            # divide by (1 + j f/pole)
            set x [expr {$f / $pole}]
            set d [expr {1.0 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
        }
        lappend rows [list $f $re $im]
    }
    write_rows [file join $::work $name] $rows
}

# Margin of the same loop from its exact crossing, found by bisection.
proc exact_margin {gain poles} {
    set low 1.0
    set high 1e10
    for {set n 0} {$n < 200} {incr n} {
        set f [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        }
        if {$magnitude > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($f / $pole) * 180.0 / $::pi}]
    }
    return [expr {180.0 + $phase}]
}

test pm-1 {two-pole loop against its exact margin} -body {
    set path [write_loop two_pole.dat 1000.0 {1e3 2e6}]
    lassign [run_script phase_margin.tcl pm_deg $path] code output
    list $code [near [dict get [figures $output] pm_deg] [exact_margin 1000.0 {1e3 2e6}] 0.05]
} -result {0 1}

test pm-2 {least margin is picked in either order} -body {
    set wide [write_loop wide.dat 1000.0 {1e3 4e6}]
    set narrow [write_loop narrow.dat 1000.0 {1e3 0.5e6}]
    set least [exact_margin 1000.0 {1e3 0.5e6}]
    lassign [run_script phase_margin.tcl pm_deg $wide $narrow] code1 output1
    lassign [run_script phase_margin.tcl pm_deg $narrow $wide] code2 output2
    list $code1 $code2 [near [dict get [figures $output1] pm_deg] $least 0.05] \
        [near [dict get [figures $output2] pm_deg] $least 0.05] [expr {$least < 50.0}]
} -result {0 0 1 1 1}

# Three poles take the phase past -180 before the crossing, so only an unwrapped
# phase gives the negative margin.
test pm-3 {phase unwrapped past -180 degrees} -body {
    set path [write_loop three_pole.dat 1000.0 {1e4 1e4 1e4}]
    lassign [run_script phase_margin.tcl pm_deg $path] code output
    set margin [dict get [figures $output] pm_deg]
    list $code [near $margin [exact_margin 1000.0 {1e4 1e4 1e4}] 0.1] [expr {$margin < 0}]
} -result {0 1 1}

test pm-4 {loop gain starting below 1 fails} -body {
    run_script phase_margin.tcl pm_deg [write_loop low.dat 0.5 {1e3}]
} -result {1 {phase_margin.tcl: *loop gain starts below 1}} -match glob

test pm-5 {no crossing fails} -body {
    run_script phase_margin.tcl pm_deg [write_loop flat.dat 1e6 {1e12}]
} -result {1 {phase_margin.tcl: *|T| never falls through 1}} -match glob

test pm-6 {one bad file among good ones fails} -body {
    set good [write_loop good.dat 1000.0 {1e3 2e6}]
    run_script phase_margin.tcl pm_deg $good [file join $cases garbled_ac.dat]
} -result {1 {phase_margin.tcl: *not a number: '1.0e-3.5'}} -match glob

test pm-7 {negative feedback sign error fails} -body {
    run_script phase_margin.tcl pm_deg [write_loop inverted.dat -1000.0 {1e3 2e6}]
} -result {1 {phase_margin.tcl: *not positive real at the lowest frequency}} -match glob

removeDirectory measure_work
cleanupTests
