# ===========================================================================
# test_loop_gain.tcl: unity crossover, phase margin and worst pick
# ===========================================================================

# T = gain / ((1 + j f/f1)(1 + j f/f2)) at 40 points a decade, as columns
# frequency, |T| and 180 + phase(T) in degrees
proc two_pole {gain f1 f2} {
    set pi [expr {acos(-1.0)}]
    set frequency {}
    set magnitude {}
    set margin {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {1e3 * 10.0 ** ($k / 40.0)}]
        lappend frequency $f
        lappend magnitude [expr {$gain / hypot(1.0, $f / $f1) / hypot(1.0, $f / $f2)}]
        lappend margin [expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / $pi}]
    }
    return [list $frequency $magnitude $margin]
}

test crossover_one_pole {
    # |T| = 1 at f1 sqrt(gain^2 - 1), margin 180 - atan(sqrt(gain^2 - 1))
    lassign [two_pole 1000.0 1e5 1e15] frequency magnitude margin
    lassign [measure::crossover $frequency $magnitude $margin] fc pm
    set ratio [expr {sqrt(1000.0 ** 2 - 1.0)}]
    expect_close "crossover" [expr {$fc / (1e5 * $ratio)}] 1.0 2e-4
    expect_close "margin" $pm [expr {180.0 - atan($ratio) * 180.0 / acos(-1.0)}] 0.01
}

test crossover_two_poles {
    # second pole near the crossover, margin about 52 degrees
    lassign [two_pole 3000.0 3e4 1e8] frequency magnitude margin
    lassign [measure::crossover $frequency $magnitude $margin] fc pm
    set pi [expr {acos(-1.0)}]
    set low 1e7
    set high 2e8
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {3000.0 / hypot(1.0, $middle / 3e4) / hypot(1.0, $middle / 1e8) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set expected [expr {180.0 - (atan($low / 3e4) + atan($low / 1e8)) * 180.0 / $pi}]
    expect_close "crossover" [expr {$fc / $low}] 1.0 1e-3
    expect_close "margin" $pm $expected 0.05

    # a rise through 1 at the start is no crossover
    set bumped [lreplace $magnitude 0 2 0.5 0.8 0.9]
    lassign [measure::crossover $frequency $bumped $margin] fc_bumped
    expect_close "after a low start" [expr {$fc_bumped / $low}] 1.0 1e-3
}

test crossover_bad_inputs {
    lassign [two_pole 1000.0 1e5 1e15] frequency magnitude margin
    expect_error "lengths" {measure::crossover $frequency [lrange $magnitude 1 end] $margin} "*equal lengths*"
    expect_error "empty" {measure::crossover {} {} {}} "*two or more*"
    expect_error "garbled" {measure::crossover $frequency [lreplace $magnitude 5 5 x] $margin} "*not a number*"
    expect_error "NaN" {measure::crossover $frequency $magnitude [lreplace $margin 5 5 NaN]} "*holds NaN*"
    expect_error "order" {measure::crossover [lreverse $frequency] $magnitude $margin} "*must rise*"
    expect_error "zero" {measure::crossover $frequency [lreplace $magnitude 5 5 0.0] $margin} "*not positive*"
    expect_error "too low" {measure::crossover $frequency [lrepeat 281 0.5] $margin} "*never falls*"
    expect_error "too high" {measure::crossover $frequency [lrepeat 281 2.0] $margin} "*never falls*"
}

test lowest_both_orders {
    set entries {{2 73.07} {8 69.72} {0 70.32}}
    expect_close "lowest" [lindex [measure::lowest $entries] 0] 8 0
    expect_close "reversed" [lindex [measure::lowest [lreverse $entries]] 0] 8 0
    expect_close "value" [lindex [measure::lowest $entries] 1] 69.72 0
    expect_error "empty" {measure::lowest {}} "*nothing*"
    expect_error "garbled" {measure::lowest {{1 70.0} {2 abc}}} "*no number*"
}
