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
        [list aperture1 [expr {1e-9 * $driver1 - $lag1}] "CLK to TI1 falling less the input lag of C1 sampling"] \
        [list aperture2 [expr {1e-9 * $driver2 - $lag2}] "the same for C2"] \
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
