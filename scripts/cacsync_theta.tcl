# Gain and phase of the settled output against the input phase, and the beat harmonics
# that they predict

source [file join [file dirname [info script]] cacsync_measure.tcl]

namespace eval cacsync {
    # distinct values of 4 theta closer than this (degrees) are one point of the fit
    variable theta_resolution 0.01
}

# Solves the square system ROWS (each row its coefficients and then its right side) by
# Gaussian elimination with partial pivoting.
proc cacsync::solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12} {
            fail "the phases do not determine the fit"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        set lead [lindex $rows $column]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $rows $row $column] / [lindex $lead $column]}]
            lset rows $row [lmap a [lindex $rows $row] b $lead {expr {$a - $factor * $b}}]
        }
    }
    set result {}
    for {set k 0} {$k < $size} {incr k} {
        lappend result [expr {[lindex $rows $k end] / [lindex $rows $k $k]}]
    }
    return $result
}

# Least-squares fit of the relative output e(theta) = (I + jQ) exp(-j theta) / (G0 A) to
# c0 + c1 exp(j 4 theta) + cm1 exp(-j 4 theta) + o exp(-j theta), where o is the output
# offset (I + jQ) over G0 A. POINTS is a list of {theta_deg re im}. Returns the real and
# imaginary parts of c0, c1, cm1 and o, then the rms residual.
proc cacsync::fit_theta {points} {
    variable theta_resolution
    set distinct {}
    foreach point $points {
        set angle [expr {fmod(4.0 * [lindex $point 0], 360.0)}]
        if {$angle < 0.0} {
            set angle [expr {$angle + 360.0}]
        }
        set new 1
        foreach seen $distinct {
            set gap [expr {abs($angle - $seen)}]
            if {min($gap, 360.0 - $gap) < $theta_resolution} {
                set new 0
            }
        }
        if {$new} {
            lappend distinct $angle
        }
    }
    if {[llength $distinct] < 4} {
        fail "[llength $distinct] distinct phases in 4 theta, the fit needs 4 or more"
    }

    # real unknowns: re and im of c0, c1, cm1 and o; two real equations per point
    set equations {}
    foreach point $points {
        lassign $point theta re im
        set angle [expr {4.0 * $theta * acos(-1.0) / 180.0}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set radians [expr {$theta * acos(-1.0) / 180.0}]
        set c1 [expr {cos($radians)}]
        set s1 [expr {sin($radians)}]
        lappend equations [list 1.0 0.0 $c [expr {-$s}] $c $s $c1 $s1 $re]
        lappend equations [list 0.0 1.0 $s $c [expr {-$s}] $c [expr {-$s1}] $c1 $im]
    }
    set normal {}
    for {set i 0} {$i < 8} {incr i} {
        set row {}
        for {set j 0} {$j <= 8} {incr j} {
            set sum 0.0
            foreach equation $equations {
                set sum [expr {$sum + [lindex $equation $i] * [lindex $equation $j]}]
            }
            lappend row $sum
        }
        lappend normal $row
    }
    set solution [solve $normal]

    set square 0.0
    foreach equation $equations {
        set model 0.0
        foreach a [lrange $equation 0 7] x $solution {
            set model [expr {$model + $a * $x}]
        }
        set square [expr {$square + ($model - [lindex $equation end]) ** 2}]
    }
    lappend solution [expr {sqrt($square / [llength $points])}]
    return $solution
}

# name suffix of a phase: 22.5 gives 22p5
proc cacsync::theta_label {theta} {
    string map {. p - m} [format %g $theta]
}

# Figures of the points {theta_deg i q} of one amplitude: gain and phase error at each
# phase, the cos and sin parts of their 4-theta modulation, the output offset, the fit's
# residual, and the third and fifth harmonics that the modulation puts into the beat of a
# 101 kHz input. The offset is fitted so that it does not pass for a modulation.
proc cacsync::theta_figures {amplitude points} {
    variable g0
    if {$amplitude <= 0.0} {
        fail "AMPLITUDE must be positive"
    }
    set full [expr {$g0 * $amplitude}]
    set degrees [expr {180.0 / acos(-1.0)}]

    set figures {}
    set relative {}
    foreach point $points {
        lassign $point theta i q
        set radians [expr {$theta / $degrees}]
        set re [expr {($i * cos($radians) + $q * sin($radians)) / $full}]
        set im [expr {($q * cos($radians) - $i * sin($radians)) / $full}]
        lappend relative [list $theta $re $im]
        set label [theta_label $theta]
        lappend figures gain_err_pct_$label [expr {100.0 * (hypot($re, $im) - 1.0)}] \
            phase_err_deg_$label [expr {atan2($im, $re) * $degrees}]
    }

    lassign [fit_theta $relative] c0_re c0_im c1_re c1_im cm1_re cm1_im offset_re offset_im \
        residual
    set c0 [expr {hypot($c0_re, $c0_im)}]
    if {$c0 == 0.0} {
        fail "no mean output"
    }

    # relative to c0, as amplitude and phase modulation in cos and sin of 4 theta
    set r1_re [expr {($c1_re * $c0_re + $c1_im * $c0_im) / $c0 ** 2}]
    set r1_im [expr {($c1_im * $c0_re - $c1_re * $c0_im) / $c0 ** 2}]
    set rm1_re [expr {($cm1_re * $c0_re + $cm1_im * $c0_im) / $c0 ** 2}]
    set rm1_im [expr {($cm1_im * $c0_re - $cm1_re * $c0_im) / $c0 ** 2}]
    set h3 [expr {hypot($rm1_re, $rm1_im)}]
    set h5 [expr {hypot($r1_re, $r1_im)}]
    if {$h3 == 0.0 || $h5 == 0.0} {
        fail "a predicted harmonic is exactly zero"
    }

    lappend figures \
        gain_cos4_ppm [expr {1e6 * ($r1_re + $rm1_re)}] \
        gain_sin4_ppm [expr {1e6 * ($rm1_im - $r1_im)}] \
        phase_cos4_urad [expr {1e6 * ($r1_im + $rm1_im)}] \
        phase_sin4_urad [expr {1e6 * ($r1_re - $rm1_re)}] \
        offset_i_mv [expr {1e3 * $full * $offset_re}] \
        offset_q_mv [expr {1e3 * $full * $offset_im}] \
        fit_residual_ppm [expr {1e6 * $residual / $c0}] \
        h3_dbc [expr {20.0 * log10($h3)}] \
        h5_dbc [expr {20.0 * log10($h5)}]
}
