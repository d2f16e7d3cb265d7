#!/usr/bin/env tclsh
# datasheet_plots.tcl RUN_DIR OUT_DIR: the datasheet's curves from one `signoff sim` run of the
# model, tones and linearity benches at tt in RUN_DIR (make datasheet-plots), drawn with gnuplot

source [file join [file dirname [info script]] cacsync_model.tcl]

namespace eval datasheet {
    variable periods 20
}

# Writes ROWS (lists of numbers) to PATH, one row a line.
proc datasheet::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc datasheet::gnuplot {directory script} {
    set path [file join $directory plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    cacsync::run_logged [file join $directory gnuplot.log] [list gnuplot $path]
}

# rms of |I + jQ| over whole LO periods of a model run, after settling
proc datasheet::model_amplitude {model image t0 amplitude frequency theta} {
    variable periods
    set clocks [expr {$cacsync::model_settle_clocks + 8 * $periods + 2}]
    set path [cacsync::model_run $model $image sweep $clocks $amplitude $frequency $theta 0]
    set from [expr {$t0 + $cacsync::model_settle_clocks * $cacsync::lo_period / 8}]
    lassign [cacsync::record_means $path $from $periods] i_means q_means
    set square 0.0
    foreach i $i_means q $q_means {
        set square [expr {$square + $i * $i + $q * $q}]
    }
    return [expr {sqrt($square / $periods)}]
}

# settled |I + jQ| of a transistor run less the run with no input
proc datasheet::circuit_amplitude {path base} {
    lassign [cacsync::settled_iq $path 5.6640625e-6 3 $base] i q
    return [expr {hypot($i, $q)}]
}

cacsync::main datasheet_plots.tcl {
    cacsync::usage 2 $argv "datasheet_plots.tcl RUN_DIR OUT_DIR"
    lassign [lmap path $argv {file normalize $path}] run out
    set spec [file join $run spec]
    set bench [file join $spec model tt]
    set model [file join $bench model]
    set image [file join $model cacsync_model_tb.vvp]
    set work [file join $run plots]
    file mkdir $work $out
    set t0 [cacsync::printed_value [cacsync::read_text [file join $model agree.log]] t0 \
                [file join $model agree.log]]

    # detected amplitude against input frequency, relative to 100 kHz
    set reference [datasheet::model_amplitude $model $image $t0 1.0 100e3 30]
    set rows {}
    for {set f 50e3} {$f <= 1.0e6 + 1.0} {set f [expr {$f + 5e3}]} {
        set a [datasheet::model_amplitude $model $image $t0 1.0 $f 30]
        lappend rows [list [expr {$f / 1e3}] [expr {20.0 * log10(max($a, 1e-9) / $reference)}]]
    }
    datasheet::write_rows [file join $work sweep.dat] $rows

    set tones [file join $spec tones tt]
    set zero [file join $tones zero detect.dat]
    set circuit_reference [datasheet::circuit_amplitude [file join $tones ref detect.dat] $zero]
    set points {}
    foreach {run f} {ref 100 h3 300 h5 500} {
        set a [datasheet::circuit_amplitude [file join $tones $run detect.dat] $zero]
        lappend points [list $f [expr {20.0 * log10($a / $circuit_reference)}]]
    }
    datasheet::write_rows [file join $work sweep_circuit.dat] $points

    # compression against amplitude, theta = 0, relative to the gain at 0.1 V
    set small [expr {[datasheet::model_amplitude $model $image $t0 0.1 100e3 0] / 0.1}]
    set rows {}
    foreach a {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
        set gain [expr {[datasheet::model_amplitude $model $image $t0 $a 100e3 0] / $a}]
        lappend rows [list $a [expr {100.0 * ($gain / $small - 1.0)}]]
    }
    datasheet::write_rows [file join $work compression.dat] $rows
    set linearity [file join $spec linearity tt]
    set full [cacsync::settled_amplitude [file join $linearity fs detect.dat] 5.6640625e-6 3]
    set low [cacsync::settled_amplitude [file join $linearity lo detect.dat] 5.6640625e-6 3]
    datasheet::write_rows [file join $work compression_circuit.dat] \
        [list [list 1.0 [expr {100.0 * ($full / (10.0 * $low) - 1.0)}]]]

    # OTA settling after the largest C1 packet
    lassign [cacsync::read_transient [file join $bench settle settle.dat] 1] wave
    lassign $wave times values
    set final [cacsync::value_at $times $values 2.62e-6]
    set settle_ns [expr {1e9 * [cacsync::settle_time $times $values 2e-6 2.62e-6]}]
    set rows {}
    foreach t $times v $values {
        if {$t >= 1.95e-6 && $t <= 2.7e-6} {
            lappend rows [list [expr {1e9 * ($t - 2e-6)}] [expr {1e3 * $v}]]
        }
    }
    datasheet::write_rows [file join $work settle.dat] $rows

    # the model's settled output at full scale and 30 degrees, two LO periods
    set clocks [expr {$cacsync::model_settle_clocks + 16 + 2}]
    set path [cacsync::model_run $model $image ripple $clocks 1.0 100e3 30 0]
    lassign [cacsync::read_transient $path 2] i_wave q_wave
    set from [expr {$t0 + $cacsync::model_settle_clocks * $cacsync::lo_period / 8}]
    set last [expr {$from + $cacsync::lo_period}]
    set stop [expr {$from + 2 * $cacsync::lo_period}]
    set i_mean [cacsync::average {*}$i_wave $last $stop]
    set q_mean [cacsync::average {*}$q_wave $last $stop]
    set rows {}
    foreach t [lindex $i_wave 0] i [lindex $i_wave 1] q [lindex $q_wave 1] {
        if {$t >= $from && $t <= $stop} {
            lappend rows [list [expr {1e6 * ($t - $from)}] $i $q]
        }
    }
    datasheet::write_rows [file join $work output.dat] $rows

    # the staircase's reach, read at tick 7.5 of each slot of the last period, past the spikes
    set tick [expr {$cacsync::lo_period / 128.0}]
    set ripple 0.0
    for {set slot 0} {$slot < 8} {incr slot} {
        set t [expr {$last + 9.5 * $tick + $slot * 16 * $tick}]
        set ripple [expr {max($ripple, abs([cacsync::value_at {*}$i_wave $t] - $i_mean),
                              abs([cacsync::value_at {*}$q_wave $t] - $q_mean))}]
    }

    datasheet::gnuplot $work [string map [list @WORK@ $work @OUT@ $out @I@ $i_mean @Q@ $q_mean \
                                               @FINAL@ [expr {1e3 * $final}]] {
cd "@WORK@"
set terminal pngcairo size 640,400 font ",10"
set grid
set key bottom left

set output "@OUT@/amplitude_vs_frequency.png"
set xlabel "input frequency (kHz)"
set ylabel "detected amplitude (dB, relative to 100 kHz)"
set xrange [50:1000]
set yrange [-100:5]
set key at graph 0.66, graph 0.14
plot "sweep.dat" using 1:2 with lines lw 2 title "model, tt", \
     "sweep_circuit.dat" using 1:2 with points pt 7 ps 1.5 title "transistors, tt"

set output "@OUT@/compression.png"
set xlabel "input amplitude (V, differential peak)"
set ylabel "gain against 0.1 V (%)"
set xrange [0:1.25]
set autoscale y
set key default
set key top left
plot "compression.dat" using 1:2 with linespoints lw 2 title "model, tt", \
     "compression_circuit.dat" using 1:2 with points pt 7 ps 1.5 title "transistors, tt (2 Vpp against 0.2 Vpp)"

set output "@OUT@/ota_settling.png"
set xlabel "time from the start of the dump (ns)"
set ylabel "differential output (mV)"
set xrange [-50:700]
set autoscale y
set key default
set key bottom right
plot "settle.dat" using 1:2 with lines lw 2 title "OTA in its integrator, largest C1 packet, tt", \
     @FINAL@ * 1.0005 with lines dt 2 lc rgb "gray" title "final value +/- 0.05%", \
     @FINAL@ * 0.9995 with lines dt 2 lc rgb "gray" notitle

set output "@OUT@/output_ripple.png"
set xlabel "time (us, two LO periods after 128 clocks)"
set ylabel "differential output (V)"
set xrange [0:20]
set yrange [0:1.3]
set key default
set key bottom right
plot "output.dat" using 1:2 with lines lw 2 title "I (OUTIP - OUTIN), model", \
     "output.dat" using 1:3 with lines lw 2 title "Q (OUTQP - OUTQN), model", \
     @I@ with lines dt 2 lc rgb "gray" title "means over the last LO period", \
     @Q@ with lines dt 2 lc rgb "gray" notitle
}]
    list ripple_v $ripple settle_ns $settle_ns i_mean_v $i_mean q_mean_v $q_mean
}
