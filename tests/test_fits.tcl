# ===========================================================================
# test_fits.tcl: least squares, ring fit and pole pair
# ===========================================================================

proc ringing {frequency radius count {phase 0.4}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.1 * $radius ** $n * cos(2.0 * $pi * $frequency * $n + $phase)}]
    }
    return $samples
}

test least_squares_scaled_columns {
    # Columns 1e-4 apart in scale, exact solution
    set rows {}
    set rhs {}
    foreach n {1 2 3 4 5 6 7 8} {
        set a [expr {1e-4 * sin($n)}]
        set b [expr {cos(3 * $n)}]
        lappend rows [list $a $b]
        lappend rhs [expr {2500.0 * $a - 0.75 * $b}]
    }
    lassign [measure::least_squares $rows $rhs] first second
    expect_close first $first 2500.0 1e-6
    expect_close second $second -0.75 1e-12
    expect_error singular {measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "*singular*"
}

test ring_fit_known_pole {
    lassign [measure::ring_fit [ringing 0.1672 0.995 60]] frequency radius
    expect_close frequency $frequency 0.1672 1e-10
    expect_close radius $radius 0.995 1e-10
    lassign [measure::ring_fit [ringing 0.2485 1.0 40]] frequency radius
    expect_close "frequency near fs/4" $frequency 0.2485 1e-10
}

test ring_fit_with_offset {
    # an amplifier offset adds a constant to every sample and moves no pole
    set shifted {}
    foreach value [ringing 0.1650 0.998 60] {
        lappend shifted [expr {$value + 0.02}]
    }
    lassign [measure::ring_fit $shifted] frequency radius
    expect_close "frequency with offset" $frequency 0.1650 1e-9
    expect_close "radius with offset" $radius 0.998 1e-9
}

test ring_error_both_sides {
    set centre [measure::centre 0]
    set high [expr {$centre * 1.02}]
    set low  [expr {$centre * 0.97}]
    expect_close above [measure::ring_error_pct [ringing $high 0.99 80] $centre] 2.0 1e-7
    expect_close below [measure::ring_error_pct [ringing $low 0.99 80] $centre] 3.0 1e-7
    expect_close "fs/4 centre" [measure::ring_error_pct [ringing 0.25 0.99 80] [measure::centre 1]] 0.0 1e-7
}

test pole_pair_signs {
    # z^2 - z + 1 has its poles at fs/6, z^2 + z + 1 at fs/3
    lassign [measure::pole_pair 1.0 -1.0] frequency radius
    expect_close "fs/6" $frequency [expr {1.0 / 6}] 1e-12
    expect_close radius $radius 1.0 1e-12
    lassign [measure::pole_pair -1.0 -1.0] frequency radius
    expect_close "fs/3" $frequency [expr {1.0 / 3}] 1e-12
}

test ring_fit_bad_inputs {
    set decay {}
    foreach n {0 1 2 3 4 5 6 7 8 9} {
        lappend decay [expr {0.5 ** $n + 0.25 ** $n}]
    }
    expect_error "real poles" {measure::ring_fit $decay} "*poles are real*"
    expect_error "short" {measure::ring_fit {0.1 0.2 0.3}} "*needs more than*"
    expect_error "garbled" {measure::ring_fit {0.1 0.2 abc 0.3 0.1 0.0}} "*not a number*"
    expect_error "centre" {measure::error_pct 0.2 0} "*positive*"
    expect_error "range" {measure::centre 2} "*0 or 1*"
}

# x1 from the fitted form with known a1, a2 and a fixed input pattern
proc notch_sequence {a1 a2 count} {
    set u {}
    set y {}
    set x1 {0.0 0.0}
    for {set n 0} {$n < $count} {incr n} {
        lappend u [expr {0.5 * sin(0.37 * $n)}]
        lappend y [expr {($n * 7 % 5) < 2 ? 1.0 : -1.0}]
    }
    for {set n 1} {$n < $count - 1} {incr n} {
        lappend x1 [expr {$a1 * [lindex $x1 $n] + $a2 * [lindex $x1 $n-1]
            + 0.95 * [lindex $u $n] - 0.4 * [lindex $u $n-1]
            - 0.95 * [lindex $y $n] + 0.4 * [lindex $y $n-1]}]
    }
    return [list $x1 $u $y]
}

test notch_fit_known_pole {
    set pi [expr {acos(-1.0)}]
    set radius [expr {sqrt(0.9)}]
    set expected [expr {acos(1.0 / (2.0 * $radius)) / (2.0 * $pi)}]
    lassign [notch_sequence 1.0 -0.9 200] x1 u y
    lassign [measure::notch_fit $x1 $u $y] frequency fitted_radius
    expect_close frequency $frequency $expected 1e-10
    expect_close radius $fitted_radius $radius 1e-10

    # x1 at circuit scale (0.421 of full scale) fits the same poles
    set scaled {}
    foreach value $x1 {
        lappend scaled [expr {0.421 * $value}]
    }
    lassign [measure::notch_fit $scaled $u $y] frequency fitted_radius
    expect_close "scaled frequency" $frequency $expected 1e-10
}

test notch_fit_real_poles {
    lassign [notch_sequence 0.7 -0.1 200] x1 u y
    expect_error "real poles" {measure::notch_fit $x1 $u $y} "*poles are real*"
}

test ring_wave_known_curve {
    # 0.1 r^n cos(2 pi f n + 0.4) + 0.02 has a = 0.1 cos 0.4, b = -0.1 sin 0.4
    set samples {}
    foreach value [ringing 0.1672 0.995 40] {
        lappend samples [expr {$value + 0.02}]
    }
    set wave [measure::ring_wave $samples]
    lassign $wave frequency radius a b offset
    expect_close frequency $frequency 0.1672 1e-9
    expect_close radius $radius 0.995 1e-9
    expect_close a $a [expr {0.1 * cos(0.4)}] 1e-9
    expect_close b $b [expr {-0.1 * sin(0.4)}] 1e-9
    expect_close offset $offset 0.02 1e-9

    # between samples the curve follows the same expression
    set pi [expr {acos(-1.0)}]
    set expected [expr {0.1 * 0.995 ** 10.5 * cos(2.0 * $pi * 0.1672 * 10.5 + 0.4) + 0.02}]
    expect_close "at n = 10.5" [measure::ring_wave_at $wave 10.5] $expected 1e-9
}

test ring_wave_bad_inputs {
    expect_error "garbled" {measure::ring_wave {0.1 0.2 abc 0.3 0.1 0.0}} "*not a number*"
    expect_error "short" {measure::ring_wave {0.1 -0.05 -0.08}} "*needs more than*"
    expect_error "wave" {measure::ring_wave_at {0.16 0.99 0.1} 3} "*needs frequency*"
}
