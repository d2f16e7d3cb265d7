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

# X with MATRIX times X = VECTOR, by Gaussian elimination with partial pivoting.
proc cacsync::solve_linear {matrix vector} {
    set n [llength $vector]
    for {set row 0} {$row < $n} {incr row} {
        lset matrix $row [lmap value [concat [lindex $matrix $row] [lindex $vector $row]] {
            expr {double($value)}
        }]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set largest 0.0
        foreach value [lindex $matrix $pivot] {
            set largest [expr {max($largest, abs($value))}]
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-9 * $largest} {
            fail "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            lset matrix $row [lmap a [lindex $matrix $row] b [lindex $matrix $column] {
                expr {$a - $factor * $b}
            }]
        }
    }
    set x {}
    for {set row 0} {$row < $n} {incr row} {
        lappend x [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $x
}

# X that minimises |MATRIX times X - VECTOR|, through the normal equations.
proc cacsync::least_squares {matrix vector} {
    set columns [llength [lindex $matrix 0]]
    set normal {}
    set right {}
    for {set i 0} {$i < $columns} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach line $matrix {
                set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach line $matrix value $vector {
            set sum [expr {$sum + [lindex $line $i] * $value}]
        }
        lappend right $sum
    }
    solve_linear $normal $right
}

# Per dump b to f of a spike deck record pair at +V and -V, half their difference: the old
# output, the step and the area.
proc cacsync::spike_dumps {positive negative} {
    lassign $positive outputs_positive areas_positive
    lassign $negative outputs_negative areas_negative
    set outputs [lmap a $outputs_positive b $outputs_negative {expr {($a - $b) / 2.0}}]
    set areas [lmap a $areas_positive b $areas_negative {expr {($a - $b) / 2.0}}]
    set dumps {}
    foreach k {1 2 3 4 5} name {b c d e f} {
        set old [lindex $outputs $k-1]
        dict set dumps $name [list $old [expr {[lindex $outputs $k] - $old}] [lindex $areas $k-1]]
    }
    return $dumps
}

# The dump's spike and each bank's packet from the spike deck's runs at +VIN and -VIN (FULL)
# and at half that (HALF), readings as spike_readings gives them. Each bank's area is fitted
# as old*v_old + step*dv + step_cube*dv^3 over its two dumps at both levels (least squares),
# and the no-bank slot's as none*v_old + none_cube*v_old^3, with v_old and v_new the outputs
# at tick 7.5 of the slot before and of its own and dv = v_new - v_old. The deck's old outputs
# stay below 0.5 V, so a bank's cubic in v_old would be an extrapolation to the detector's
# 1 V and is left out. Each packet is the charge per volt of input that the model's dump
# equation needs for the full-level step seen, with Cf, Cd and the gain rows as the model has
# them. Returns the dict of spike_none, spike_none_cube, spike_old1, spike_step1,
# spike_step1_cube, the same for bank 2 (seconds, and seconds per volt squared), c1 and c2
# (farads).
proc cacsync::spike_fit {full_positive full_negative half_positive half_negative vin cf cd gains} {
    set full [spike_dumps $full_positive $full_negative]
    set half [spike_dumps $half_positive $half_negative]

    set matrix {}
    set vector {}
    foreach dumps [list $full $half] {
        lassign [dict get $dumps d] old - area
        if {abs($old) < 0.02} {
            fail "the dump with no bank starts from [format %.3g $old] V, too near zero"
        }
        lappend matrix [list $old [expr {$old ** 3}]]
        lappend vector $area
    }
    if {[catch {solve_linear $matrix $vector} x]} {
        fail "the dumps with no bank do not tell the linear from the cubic area"
    }
    set fit [dict create spike_none [lindex $x 0] spike_none_cube [lindex $x 1]]

    foreach bank {1 2} first {b c} second {f e} {
        set matrix {}
        set vector {}
        foreach dumps [list $full $half] {
            foreach name [list $first $second] {
                lassign [dict get $dumps $name] old step area
                lappend matrix [list $old $step [expr {$step ** 3}]]
                lappend vector $area
            }
        }
        if {[catch {least_squares $matrix $vector} x]} {
            fail "the C$bank dumps do not tell the old output from the step"
        }
        foreach name [list spike_old$bank spike_step$bank spike_step${bank}_cube] value $x {
            dict set fit $name $value
        }
    }

    # packets: the model's dump equation solved for q, which holds Ck/A with Ck = q/vin
    foreach bank {1 2} first {b c} second {f e} sign {1 -1} {
        set estimates {}
        foreach name [list $first $second] polarity [list 1 $sign] {
            lassign [dict get $full $name] v_old step
            set v_new [expr {$v_old + $step}]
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
    set runs {spike_positive spike_negative spike_half_positive spike_half_negative}
    foreach run $runs {
        set log [file join $directory $run run.log]
        lassign [printed_values $log {spike_start spike_slot spike_tick spike_vin}] \
            spike_start spike_slot spike_tick vin($run)
        lappend readings [spike_readings [file join $directory $run spike.dat] $spike_start \
                              $spike_slot $spike_tick]
    }
    set full $vin(spike_positive)
    foreach run $runs ratio {1 -1 0.5 -0.5} {
        if {$full <= 0.0 || abs($vin($run) - $ratio * $full) > 1e-9} {
            fail "spike runs at [join [lmap run $runs {set vin($run)}] {, }] V, expected\
                  +VIN, -VIN, +VIN/2 and -VIN/2"
        }
    }
    set spike [spike_fit {*}$readings $full $cf $cd $gains]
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
        [list spike_none [dict get $spike spike_none] "dump spike's area per volt of old output, no bank (spike runs)"] \
        [list spike_none_cube [dict get $spike spike_none_cube] "and per volt cubed"] \
        [list spike_old1 [dict get $spike spike_old1] "per volt of old output with C1 dumping"] \
        [list spike_step1 [dict get $spike spike_step1] "per volt of C1's output step"] \
        [list spike_step1_cube [dict get $spike spike_step1_cube] "per volt cubed of C1's step"] \
        [list spike_old2 [dict get $spike spike_old2] "the same three for C2"] \
        [list spike_step2 [dict get $spike spike_step2] ""] \
        [list spike_step2_cube [dict get $spike spike_step2_cube] ""]]
    set lines {}
    foreach row $rows {
        lassign $row name value about
        if {$about ne ""} {
            lappend lines "# $about"
        }
        lappend lines [format "%s %.9g" $name $value]
    }
    lappend lines "# OTA gain against differential output (blocks run)"
    foreach gain $gains {
        lappend lines [format "gain %.6g %.6g" {*}$gain]
    }
    return [join $lines \n]\n
}

# The model's testbench built into DIRECTORY/cacsync_model_tb.vvp; returns the image's path.
proc cacsync::model_image {directory} {
    set image [file join $directory cacsync_model_tb.vvp]
    run_logged [file join $directory build.log] [list iverilog -g2012 -o $image \
        -s cacsync_model_tb {*}[lmap source {tb/cacsync_model_tb.sv model/cacsync_model.sv
                                                rtl/cacsync_seq.sv} {
            file join $cacsync::root $source}]]
    return $image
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
