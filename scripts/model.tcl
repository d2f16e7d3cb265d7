#!/usr/bin/env tclsh
# model.tcl DIR T_START PERIODS CLOCKS: the model's parameters from the block runs in DIR, its
# table, its runs in Icarus, and its figures against the whole-detector run DIR/detect of
# CLOCKS sample clocks, both read from T_START over PERIODS LO periods

source [file join [file dirname [info script]] cacsync_runs.tcl]

namespace eval cacsync {
    # sample clocks after the reset edge in the beat and noise records, and where they start
    variable model_settle_clocks 128
    variable beat_periods 800
    variable noise_blocks 64
    variable noise_block_periods 50
}

# The values NAMES that a run printed ("name = value") in its log.
proc cacsync::printed_values {path names} {
    set text [read_text $path]
    lmap name $names {printed_value $text $name $path}
}

# Gain rows "vout A" from the servo sweep "vt vout vt vsum": the slope between neighbours,
# at their mean output.
proc cacsync::gain_rows {path} {
    set rows [read_table $path 4]
    if {[llength $rows] < 3} {
        fail "$path: [llength $rows] sweep points, expected 3 or more"
    }
    set gains {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a - vout_a - vsum_a
        lassign $b - vout_b - vsum_b
        if {$vsum_b == $vsum_a} {
            fail "$path: no summing-node step between $vout_a and $vout_b V"
        }
        set gain [expr {-($vout_b - $vout_a) / ($vsum_b - $vsum_a)}]
        if {$gain <= 0.0} {
            fail "$path: OTA gain $gain at [expr {($vout_a + $vout_b) / 2}] V is not positive"
        }
        lappend gains [list [expr {($vout_a + $vout_b) / 2.0}] $gain]
    }
    return $gains
}

# The OTA noise as a white error on each input sample, sigma, that gives the input-referred
# in-band noise VN through the damped integrator. Every dump adds s*Ck*sigma of charge, and
# a white charge error q per slot reaches the output as 2 var(q)/(fs Cd^2) per Hz inside the
# pole, as in the noise bench; the band integral keeps the pole's shape from 0.1 Hz to 1 kHz.
proc cacsync::ota_sigma {vn c1 c2 cf cd} {
    variable lo_period
    set fs [expr {8.0 / $lo_period}]
    set a [expr {$cf / ($cf + $cd)}]
    set band 0.0
    set points 10000
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {0.1 + $k * (1000.0 - 0.1) / ($points - 1)}]
        set band [expr {$band + (1 - $a) ** 2 /
                        (1 - 2 * $a * cos(2 * acos(-1.0) * $f / $fs) + $a ** 2)}]
    }
    set band [expr {$band / $points * (1000.0 - 0.1)}]
    set mean_square [expr {(2 * $c1 ** 2 + 4 * $c2 ** 2) / 8.0}]
    set gain [expr {(2 * $c1 + 2 * sqrt(2.0) * $c2) / (8 * $cd)}]
    return [expr {$vn * $gain * $cd / sqrt(2 * $mean_square * $band / $fs)}]
}

# The parameter table from the block runs in DIRECTORY.
proc cacsync::model_table {directory} {
    lassign [printed_values [file join $directory blocks run.log] {tk cf cd lag1 lag2}] \
        kelvins cf cd lag1 lag2
    set gains [gain_rows [file join $directory blocks gain.dat]]

    set log [file join $directory mixer run.log]
    lassign [printed_values $log {c1_ff c2_ff meas_failures}] c1 c2 failures
    if {$failures != 0} {
        fail "$log: the mixer run failed a measurement"
    }
    set c1 [expr {$c1 * 1e-15}]
    set c2 [expr {$c2 * 1e-15}]

    lassign [read_transient [file join $directory settle settle.dat] 1] wave
    lassign [settling_constants {*}$wave 2e-6 2.62e-6] slew tau

    lassign [printed_values [file join $directory clkdrv run.log] {clk_to_ti1_ns clk_to_ti2_ns}] \
        driver1 driver2
    lassign [printed_values [file join $directory noise run.log] {ota_white_uv ota_flicker_uv}] \
        white flicker
    set vn [expr {1e-6 * hypot($white, $flicker)}]

    set rows [list \
        [list c1 $c1 "bank C1, charge per volt, per side (mixer run)"] \
        [list c2 $c2 "bank C2 (mixer run)"] \
        [list cf $cf "Cf per side (blocks run)"] \
        [list cd $cd "Cd per side (blocks run)"] \
        [list aperture1 [expr {1e-9 * $driver1 + $lag1}] "CLK to TI1 falling plus the input lag of C1 sampling"] \
        [list aperture2 [expr {1e-9 * $driver2 + $lag2}] "the same for C2"] \
        [list tau $tau "OTA small-signal settling constant (settle run)"] \
        [list slew $slew "OTA differential output slew, V/s (settle run)"] \
        [list temp_k $kelvins "temperature"] \
        [list ota_sigma [ota_sigma $vn $c1 $c2 $cf $cd] \
             "OTA noise as a white error on each sample, from [format %.3g [expr {1e6 * $vn}]] uV in band (noise run)"]]
    set lines {}
    foreach row $rows {
        lassign $row name value about
        lappend lines "# $about" [format "%s %.9g" $name $value]
    }
    lappend lines "# OTA gain against differential output (blocks run)"
    foreach gain $gains {
        lappend lines [format "gain %.6g %.6g" {*}$gain]
    }
    return [join $lines \n]\n
}

# One run of the model's testbench in DIRECTORY/RUN.dat.
proc cacsync::model_run {directory image run clocks amplitude frequency theta noise} {
    set path [file join $directory $run.dat]
    run_logged [file join $directory $run.log] [list vvp -N $image \
        +cacsync_params=[file join $directory model.params] +cacsync_noise=$noise +cacsync_seed=1 \
        +out=$path +clocks=$clocks +amp=$amplitude +fin=$frequency +theta=$theta]
    return $path
}

# LO-period means of I and Q in a record from START.
proc cacsync::record_means {path start periods} {
    lassign [read_transient $path 2] i_wave q_wave
    list [period_means {*}$i_wave $start $periods] [period_means {*}$q_wave $start $periods]
}

cacsync::main model.tcl {
    cacsync::usage 4 $argv "model.tcl DIR T_START PERIODS CLOCKS"
    lassign $argv directory start periods clocks
    set start [cacsync::number T_START $start]
    set periods [cacsync::whole_number PERIODS $periods]
    set clocks [cacsync::whole_number CLOCKS $clocks]
    set directory [file normalize $directory]
    set model [file join $directory model]
    file mkdir $model

    set channel [open [file join $model model.params] w]
    puts -nonewline $channel [cacsync::model_table $directory]
    close $channel

    set image [file join $model cacsync_model_tb.vvp]
    cacsync::run_logged [file join $model build.log] [list iverilog -g2012 -o $image \
        -s cacsync_model_tb {*}[lmap source {tb/cacsync_model_tb.sv model/cacsync_model.sv
                                                rtl/cacsync_seq.sv} {
            file join $cacsync::root $source}]]

    # full scale against the transistors, on the same record and reading
    set path [cacsync::model_run $model $image agree $clocks 1.0 100e3 30 0]
    lassign [cacsync::settled_iq $path $start $periods] model_i model_q
    lassign [cacsync::settled_iq [file join $directory detect detect.dat] $start $periods] \
        circuit_i circuit_q
    set model_amplitude [expr {hypot($model_i, $model_q)}]
    set circuit_amplitude [expr {hypot($circuit_i, $circuit_q)}]
    set degrees [expr {180.0 / acos(-1.0)}]

    # 101 kHz at full scale: whole beat periods after settling
    set t0 [cacsync::printed_value [cacsync::read_text [file join $model agree.log]] t0 \
                [file join $model agree.log]]
    set from [expr {$t0 + $cacsync::model_settle_clocks * 1.25e-6}]
    set clocks [expr {$cacsync::model_settle_clocks + $cacsync::beat_periods * 8 + 2}]
    set path [cacsync::model_run $model $image beat $clocks 1.0 101e3 0 0]
    set worst -1e9
    foreach means [cacsync::record_means $path $from $cacsync::beat_periods] {
        set beat [cacsync::dft_amplitude $means [expr {$cacsync::beat_periods / 100}]]
        set third [cacsync::dft_amplitude $means [expr {3 * $cacsync::beat_periods / 100}]]
        set worst [expr {max($worst, 20.0 * log10($third / $beat))}]
    }

    # no input, noise on: in-band output noise from 0.5 ms block means
    set count [expr {$cacsync::noise_blocks * $cacsync::noise_block_periods}]
    set clocks [expr {$cacsync::model_settle_clocks + $count * 8 + 2}]
    set path [cacsync::model_run $model $image noise $clocks 0.0 100e3 0 1]
    set noise 0.0
    foreach means [cacsync::record_means $path $from $count] {
        set noise [expr {max($noise, [cacsync::block_rms $means $cacsync::noise_block_periods])}]
    }

    list beat_h3_dbc $worst \
        dr_db [expr {20.0 * log10($model_amplitude / sqrt(2.0) / $noise)}] \
        agree_pct [expr {100.0 * abs($model_amplitude / $circuit_amplitude - 1.0)}] \
        model_gain_err_pct [expr {100.0 * ($model_amplitude / $cacsync::g0 - 1.0)}] \
        circuit_gain_err_pct [expr {100.0 * ($circuit_amplitude / $cacsync::g0 - 1.0)}] \
        model_phase_err_deg [expr {atan2($model_q, $model_i) * $degrees - 30.0}] \
        circuit_phase_err_deg [expr {atan2($circuit_q, $circuit_i) * $degrees - 30.0}] \
        noise_uv [expr {1e6 * $noise / $model_amplitude}]
}
