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

cleanupTests
