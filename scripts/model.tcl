#!/usr/bin/env tclsh
# model.tcl DIR T_START PERIODS CLOCKS: the model's parameters from the block runs in DIR, its
# table, its runs in Icarus, and its figures against the whole-detector run DIR/detect of
# CLOCKS sample clocks, both read from T_START over PERIODS LO periods

source [file join [file dirname [info script]] cacsync_model.tcl]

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

    set image [cacsync::model_image $model]

    # full scale against the transistors, on the same record and reading
    set path [cacsync::model_run $model $image agree $clocks 1.0 100e3 30 0]
    lassign [cacsync::settled_iq $path $start $periods] model_i model_q
    lassign [cacsync::settled_iq [file join $directory detect detect.dat] $start $periods] \
        circuit_i circuit_q
    set model_amplitude [expr {hypot($model_i, $model_q)}]

    # level dependence as the linearity bench reads it, 2 Vpp against 0.2 Vpp at theta = 0;
    # with its noise off the model gives exactly zero with no input, so no zero run is needed
    foreach level {full low} amplitude {1.0 0.1} {
        set path [cacsync::model_run $model $image $level $clocks $amplitude 100e3 0 0]
        lassign [cacsync::settled_iq $path $start $periods] i q
        set response($level) [expr {hypot($i, $q)}]
    }
    set level_change [expr {100.0 * ($response(full) / (10.0 * $response(low)) - 1.0)}]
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
        noise_uv [expr {1e6 * $noise / $model_amplitude}] \
        compression_pct [expr {abs($level_change)}] \
        level_change_pct $level_change
}
