# Tests of the model bench's arithmetic against known answers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts cacsync_model.tcl]
set cases [file join $here cases model]
set pi [expr {acos(-1.0)}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# spectra

test dft-1 {a sine's amplitude in its own bin, none in another} -body {
    set values {}
    for {set n 0} {$n < 800} {incr n} {
        lappend values [expr {0.7 * cos(2 * $pi * 8 * $n / 800 + 0.3) + 0.01 * sin(2 * $pi * 24 * $n / 800)}]
    }
    list [near [cacsync::dft_amplitude $values 8] 0.7 1e-12] \
         [near [cacsync::dft_amplitude $values 24] 0.01 1e-12] \
         [near [cacsync::dft_amplitude $values 16] 0.0 1e-12]
} -result {1 1 1}

test dft-2 {too few values for the bin fail} -body {
    cacsync::dft_amplitude {1 2 3 4} 2
} -returnCodes error -result {4 values are too few for bin 2}

test block-rms-1 {block means alternate by 2 around a mean, rms 1} -body {
    set values {}
    foreach mean {3 1 3 1} {
        lappend values [expr {$mean + 0.5}] [expr {$mean - 0.5}]
    }
    cacsync::block_rms $values 2
} -result 1.0

test block-rms-2 {a partial block fails} -body {
    cacsync::block_rms {1 2 3 4 5} 2
} -returnCodes error -result {5 values do not make whole blocks of 2, two or more}

# settling

test settling-1 {slew then an exponential tail of known time constant} -body {
    set times {}
    set values {}
    set slew 2e8
    set tau 20e-9
    # slews 0.29 V in 1.45 ns, then decays the last 0.01 V with tau
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        if {$t < 1.45e-9} {
            set v [expr {$slew * $t}]
        } else {
            set v [expr {0.3 - 0.01 * exp(-($t - 1.45e-9) / $tau)}]
        }
        lappend times [expr {1e-6 + $t}]
        lappend values $v
    }
    lassign [cacsync::settling_constants $times $values 1e-6 1.6e-6] s t
    list [near $s $slew 1e3] [near $t $tau 0.2e-9]
} -result {1 1}

# parameters

test gain-rows-1 {slopes of the servo sweep at their mean output} -body {
    cacsync::gain_rows [file join $cases gain.dat]
} -result {{-0.5 1000.0} {0.5 500.0}}

test gain-rows-2 {a sweep that shows positive feedback fails} -body {
    cacsync::gain_rows [file join $cases gain_inverted.dat]
} -returnCodes error -match glob -result {*OTA gain -1000.0 at 0.0 V is not positive}

test ota-sigma-1 {nominal units: the sample error is 14.14 times the in-band noise} -body {
    set cu 55e-15
    set sigma [cacsync::ota_sigma 1e-6 [expr {17 * $cu}] [expr {12 * $cu}] [expr {47 * $cu}] \
                   [expr {8 * $cu}]]
    near $sigma 14.14e-6 0.01e-6
} -result 1

# dump spike

# A record in the spike deck's slot pattern: each dump holds its new output plus a pulse of
# the given area for 20 ns from the rise, every edge 1 ps wide.
proc spike_record {name outputs areas} {
    set start 1e-6
    set slot 1.25e-6
    set width 20e-9
    set rows [list "0 [lindex $outputs 0]"]
    foreach k {1 2 3 4 5} {
        set rise [expr {$start + $k * $slot}]
        set before [lindex $outputs [expr {$k - 1}]]
        set after [lindex $outputs $k]
        set top [expr {$after + [lindex $areas [expr {$k - 1}]] / $width}]
        lappend rows "[expr {$rise - 1e-12}] $before" "$rise $top" \
            "[expr {$rise + $width - 1e-12}] $top" "[expr {$rise + $width}] $after"
    }
    lappend rows "[expr {$start + 6 * $slot}] [lindex $outputs end]"
    makeFile [join $rows \n] $name
}

# Outputs of the five dumps by the model's equation with an ideal OTA, and the areas that
# known coefficients give them.
proc spike_case {c1 c2 cf cd spike vin} {
    set outputs [list 0.0]
    set areas {}
    foreach bank {1 2 0 2 1} sign {1 1 0 -1 1} {
        set old [lindex $outputs end]
        set q [expr {$bank == 1 ? $sign * $c1 * $vin : ($bank == 2 ? $sign * $c2 * $vin : 0.0)}]
        set new [expr {($cf * $old + $q) / ($cf + $cd)}]
        set step [expr {$new - $old}]
        if {$bank == 0} {
            lappend areas [expr {[dict get $spike spike_none] * $old +
                                 [dict get $spike spike_none_cube] * $old ** 3}]
        } else {
            lappend areas [expr {[dict get $spike spike_old$bank] * $old +
                                 [dict get $spike spike_step$bank] * $step +
                                 [dict get $spike spike_step${bank}_cube] * $step ** 3}]
        }
        lappend outputs $new
    }
    list $outputs $areas
}

# the four runs of a case, with a common input-free step and area added to every slot
proc spike_runs {spike vin {offset 1e-3} {offset_area 1e-12}} {
    set runs {}
    foreach level [list $vin [expr {-$vin}] [expr {$vin / 2.0}] [expr {-$vin / 2.0}]] {
        lassign [spike_case 17e-15 12e-15 47e-15 8e-15 $spike $level] outputs areas
        lappend runs [list [lmap v $outputs {expr {$v + $offset}}] \
                          [lmap a $areas {expr {$a + $offset_area}}]]
    }
    return $runs
}

set spike_known {spike_none 1e-9 spike_none_cube 2e-10 spike_old1 -2e-9 spike_step1 -3e-8
                 spike_step1_cube -4e-8 spike_old2 -1.5e-9 spike_step2 -2.5e-8
                 spike_step2_cube -3.5e-8}
set ideal_gain {{-4 1e12} {4 1e12}}

test spike-readings-1 {outputs at tick 7.5 and pulse areas read back from a record} -body {
    set outputs {0.001 0.3 0.5 0.42 0.13 0.42}
    set areas {-8e-9 -5e-9 6e-10 6e-9 -8e-9}
    set path [spike_record spike_known.dat $outputs $areas]
    lassign [cacsync::spike_readings $path 1e-6 1.25e-6 78.125e-9] read_outputs read_areas
    concat [lmap a $outputs b $read_outputs {near $a $b 1e-12}] \
        [lmap a $areas b $read_areas {near $a $b [expr {1e-3 * abs($a)}]}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test spike-readings-2 {a record that ends before the last dump's reading fails} -body {
    set path [makeFile "0 0\n5e-6 0.1\n6e-6 0.2" spike_short.dat]
    cacsync::spike_readings $path 1e-6 1.25e-6 78.125e-9
} -returnCodes error -match glob -result {*lies outside the data*}

test spike-readings-3 {a missing record fails} -body {
    cacsync::spike_readings [file join $cases no_such_spike.dat] 1e-6 1.25e-6 78.125e-9
} -returnCodes error -match glob -result {*no_such_spike.dat*}

test spike-fit-1 {known coefficients and packets come back; an input-free step cancels} -body {
    set fit [cacsync::spike_fit {*}[spike_runs $spike_known 1.0] 1.0 47e-15 8e-15 $ideal_gain]
    set known [dict merge $spike_known {c1 17e-15 c2 12e-15}]
    lmap name [dict keys $known] {
        near [dict get $fit $name] [dict get $known $name] [expr {1e-6 * abs([dict get $known $name])}]
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test spike-fit-2 {a linear spike gives no cubic terms} -body {
    set linear [dict map {name value} $spike_known {
        expr {[string match *_cube $name] ? 0.0 : $value}
    }]
    set fit [cacsync::spike_fit {*}[spike_runs $linear 1.0] 1.0 47e-15 8e-15 $ideal_gain]
    lmap name {spike_none_cube spike_step1_cube spike_step2_cube} {
        near [dict get $fit $name] 0.0 1e-15
    }
} -result {1 1 1}

test spike-fit-3 {finite OTA gain is taken out of the packets} -body {
    # the model's equation with A = 1000 everywhere, solved for the outputs
    set a 1000.0
    set runs {}
    foreach level {1.0 -1.0 0.5 -0.5} {
        set outputs [list 0.0]
        foreach bank {1 2 0 2 1} sign {1 1 0 -1 1} {
            set old [lindex $outputs end]
            set ck [expr {$bank == 1 ? 17e-15 : ($bank == 2 ? 12e-15 : 0.0)}]
            set q [expr {$sign * $ck * $level}]
            lappend outputs [expr {(47e-15 * $old * (1 + 1 / $a) + $q) /
                                   ((55e-15) * (1 + 1 / $a) + $ck / $a)}]
        }
        lappend runs [list $outputs [lmap v {1 2 3 4 5} {expr {1e-9 * $level}}]]
    }
    set fit [cacsync::spike_fit {*}$runs 1.0 47e-15 8e-15 {{-4 1000} {4 1000}}]
    list [near [dict get $fit c1] 17e-15 1e-24] [near [dict get $fit c2] 12e-15 1e-24]
} -result {1 1}

test spike-fit-4 {an output that never leaves zero cannot be fitted} -body {
    set flat [list {0 0 0 0 0 0} {0 0 0 0 0}]
    cacsync::spike_fit $flat $flat $flat $flat 1.0 47e-15 8e-15 $ideal_gain
} -returnCodes error -match glob -result {*too near zero}

test spike-fit-5 {two dumps of one bank that disagree fail} -body {
    set runs [spike_runs $spike_known 1.0 0.0 0.0]
    # the last C1 dump of the full-level runs lands 2% high
    foreach k {0 1} sign {1 -1} {
        lassign [lindex $runs $k] outputs areas
        lset outputs 5 [expr {(47e-15 * [lindex $outputs 4] + $sign * 1.02 * 17e-15) / 55e-15}]
        lset runs $k [list $outputs $areas]
    }
    cacsync::spike_fit {*}$runs 1.0 47e-15 8e-15 $ideal_gain
} -returnCodes error -match glob -result {C1's two dumps give packets of *}

test solve-linear-1 {a 3 by 3 system that needs a row swap} -body {
    lmap x [cacsync::solve_linear {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}] {format %.12g $x}
} -result {1 2 3}

test solve-linear-2 {a singular system fails} -body {
    cacsync::solve_linear {{1 2} {2 4}} {3 6}
} -returnCodes error -result {singular system}

test least-squares-1 {the best line through four points} -body {
    lmap x [cacsync::least_squares {{1 0} {1 1} {1 2} {1 3}} {1 1 5 5}] {format %.12g $x}
} -result {0.6 1.6}

test gain-at-1 {gain between rows is linear and held beyond the ends} -body {
    set rows {{-1 100} {0 300} {1 200}}
    list [cacsync::gain_at $rows -2] [cacsync::gain_at $rows -0.5] [cacsync::gain_at $rows 0.5] \
        [cacsync::gain_at $rows 3]
} -result {100 200.0 250.0 200}

cleanupTests
