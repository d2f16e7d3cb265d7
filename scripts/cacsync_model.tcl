# Model bench: the model's parameter table from block runs, and its runs in Icarus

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

# Readings of one record of benches/dump_spike.sp, whose first slot (a) starts at START and
# is followed by dumps of C1 from zero (b), C2 (c), no bank (d), C2 of the other sign (e) and
# C1 (f): the output at tick 7.5 of every slot, and each dump's area of the output less that
# value, from the DCI rise to tick 7.5. Returns {outputs areas}.
proc cacsync::spike_readings {path start slot tick} {
    lassign [read_transient $path 1] wave
    lassign $wave times values
    set reading [expr {7.5 * $tick}]
    set outputs [list [value_at $times $values [expr {$start + $reading}]]]
    set areas {}
    foreach k {1 2 3 4 5} {
        set rise [expr {$start + $k * $slot}]
        set v_new [value_at $times $values [expr {$rise + $reading}]]
        set mean [average $times $values $rise [expr {$rise + $reading}]]
        lappend outputs $v_new
        lappend areas [expr {($mean - $v_new) * $reading}]
    }
    return [list $outputs $areas]
}

# OTA gain at output V from the gain rows, linear between rows and held beyond the ends, as
# in the model.
proc cacsync::gain_at {gains v} {
    lassign [lindex $gains 0] v_low a_low
    if {$v <= $v_low} {
        return $a_low
    }
    foreach row [lrange $gains 1 end] {
        lassign $row v_high a_high
        if {$v <= $v_high} {
            return [expr {$a_low + ($a_high - $a_low) * ($v - $v_low) / ($v_high - $v_low)}]
        }
        set v_low $v_high
        set a_low $a_high
    }
    return $a_low
}

# The dump's spike and each bank's packet from half the difference of the spike deck's runs
# with the input at +VIN and -VIN, readings as spike_readings gives them. Each area is fitted
# as old*v_old + step*(v_new - v_old), with v_old and v_new the outputs at tick 7.5 of the
# slot before and of its own. Each packet is the charge per volt of input that the model's
# dump equation needs for the step seen, with Cf, Cd and the gain rows as the model has them.
# Returns the dict spike_none, spike_old1, spike_step1, spike_old2, spike_step2 (seconds),
# c1 and c2 (farads).
proc cacsync::spike_fit {positive negative vin cf cd gains} {
    lassign $positive outputs_positive areas_positive
    lassign $negative outputs_negative areas_negative
    set outputs [lmap a $outputs_positive b $outputs_negative {expr {($a - $b) / 2.0}}]
    set areas [lmap a $areas_positive b $areas_negative {expr {($a - $b) / 2.0}}]
    foreach k {1 2 3 4 5} name {b c d e f} {
        set old($name) [lindex $outputs $k-1]
        set step($name) [expr {[lindex $outputs $k] - $old($name)}]
        set area($name) [lindex $areas $k-1]
    }

    if {abs($old(d)) < 0.05} {
        fail "the dump with no bank starts from [format %.3g $old(d)] V, too near zero"
    }
    set fit [dict create spike_none [expr {$area(d) / $old(d)}]]
    foreach bank {1 2} first {b c} second {f e} {
        set determinant [expr {$old($first) * $step($second) - $old($second) * $step($first)}]
        if {abs($determinant) < 0.01} {
            fail "the two C$bank dumps do not tell the old output from the step"
        }
        dict set fit spike_old$bank [expr {($area($first) * $step($second) -
                                            $area($second) * $step($first)) / $determinant}]
        dict set fit spike_step$bank [expr {($old($first) * $area($second) -
                                             $old($second) * $area($first)) / $determinant}]
    }

    # packets: the model's dump equation solved for q, which holds Ck/A with Ck = q/vin
    foreach bank {1 2} first {b c} second {f e} sign {1 -1} {
        set estimates {}
        foreach name [list $first $second] polarity [list 1 $sign] {
            set v_old $old($name)
            set v_new [expr {$v_old + $step($name)}]
            set a_new [gain_at $gains $v_new]
            set charge [expr {$v_new * ($cf + $cd) * (1.0 + 1.0 / $a_new) -
                              $cf * $v_old * (1.0 + 1.0 / [gain_at $gains $v_old])}]
            lappend estimates [expr {$charge / ($polarity * $vin - $v_new / $a_new)}]
        }
        lassign $estimates one two
        if {$one <= 0.0 || abs($two / $one - 1.0) > 0.005} {
            fail "C$bank's two dumps give packets of [format "%.5g and %.5g" $one $two] F"
        }
        dict set fit c$bank [expr {($one + $two) / 2.0}]
    }
    return $fit
}

# The parameter table from the block runs in DIRECTORY.
proc cacsync::model_table {directory} {
    lassign [printed_values [file join $directory blocks run.log] {tk cf cd lag1 lag2}] \
        kelvins cf cd lag1 lag2
    set gains [gain_rows [file join $directory blocks gain.dat]]

    set log [file join $directory mixer run.log]
    lassign [printed_values $log {c1_ff c2_ff meas_failures}] mixer1 mixer2 failures
    if {$failures != 0} {
        fail "$log: the mixer run failed a measurement"
    }

    lassign [read_transient [file join $directory settle settle.dat] 1] wave
    lassign [settling_constants {*}$wave 2e-6 2.62e-6] slew tau

    lassign [printed_values [file join $directory clkdrv run.log] {clk_to_ti1_ns clk_to_ti2_ns}] \
        driver1 driver2
    lassign [printed_values [file join $directory noise run.log] {ota_white_uv ota_flicker_uv}] \
        white flicker

    set readings {}
    foreach run {spike_positive spike_negative} {
        set log [file join $directory $run run.log]
        lassign [printed_values $log {spike_start spike_slot spike_tick spike_vin}] \
            spike_start spike_slot spike_tick vin($run)
        lappend readings [spike_readings [file join $directory $run spike.dat] $spike_start \
                              $spike_slot $spike_tick]
    }
    if {$vin(spike_positive) <= 0.0 || $vin(spike_negative) != -$vin(spike_positive)} {
        fail "spike runs at $vin(spike_positive) and $vin(spike_negative) V, expected +VIN and -VIN"
    }
    set spike [spike_fit {*}$readings $vin(spike_positive) $cf $cd $gains]
    set c1 [dict get $spike c1]
    set c2 [dict get $spike c2]
    set against_mixer [format "%+.3f%% and %+.3f%%" [expr {100.0 * ($c1 / ($mixer1 * 1e-15) - 1.0)}] \
                           [expr {100.0 * ($c2 / ($mixer2 * 1e-15) - 1.0)}]]
    set vn [expr {1e-6 * hypot($white, $flicker)}]

    set rows [list \
        [list c1 $c1 "bank C1, charge per volt into the integrator, per side (spike runs)"] \
        [list c2 $c2 "bank C2 (spike runs); both $against_mixer against the mixer run"] \
        [list cf $cf "Cf per side (blocks run)"] \
        [list cd $cd "Cd per side (blocks run)"] \
        [list aperture1 [expr {1e-9 * $driver1 - $lag1}] "CLK to TI1 falling less the input lag of C1 sampling"] \
        [list aperture2 [expr {1e-9 * $driver2 - $lag2}] "the same for C2"] \
        [list tau $tau "OTA small-signal settling constant (settle run)"] \
        [list slew $slew "OTA differential output slew, V/s (settle run)"] \
        [list temp_k $kelvins "temperature"] \
        [list ota_sigma [ota_sigma $vn $c1 $c2 $cf $cd] \
             "OTA noise as a white error on each sample, from [format %.3g [expr {1e6 * $vn}]] uV in band (noise run)"] \
        [list spike_none [dict get $spike spike_none] "dump spike's area per volt of old output, no bank (spike run)"] \
        [list spike_old1 [dict get $spike spike_old1] "the same with C1 dumping"] \
        [list spike_step1 [dict get $spike spike_step1] "area per volt of C1's output step"] \
        [list spike_old2 [dict get $spike spike_old2] "per volt of old output with C2 dumping"] \
        [list spike_step2 [dict get $spike spike_step2] "per volt of C2's output step"]]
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
