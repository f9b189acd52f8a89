# ===========================================================================
# test_model_figures.tcl: SNDR, DR, IM3, ringing and the parameter file
# ===========================================================================

set band_fs [expr {200e3 / 30e6}]

# Seeded Gaussian samples by Box-Muller
proc gaussian_noise {sigma count seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        lappend samples [expr {$sigma * $radius * cos(2.0 * $pi * rand())}]
    }
    return $samples
}

# In-band tones nine bins apart around bin, clear of each other's main
# lobes and of the band edges, as {samples power}
proc known_noise {amplitude bin count} {
    set samples [lrepeat $count 0.0]
    set power 0.0
    set phase 0.0
    for {set k [expr {$bin - 63}]} {$k <= $bin + 27} {incr k 9} {
        if {$k == $bin} {
            continue
        }
        set samples [add_signals $samples [tone $amplitude $k $count $phase]]
        set phase [expr {$phase + 1.1}]
        set power [expr {$power + $amplitude ** 2 / 2.0}]
    }
    return [list $samples $power]
}

proc add_signals {args} {
    set result [lindex $args 0]
    foreach signal [lrange $args 1 end] {
        set sum {}
        foreach a $result b $signal {
            lappend sum [expr {$a + $b}]
        }
        set result $sum
    }
    return $result
}

# ---------------------------------------------------------------- SNDR
# A 0.5 tone against in-band tones nine bins apart, each outside every other
# main lobe, so the noise power is exactly the sum of their powers.
test sndr_known_tones {
    global band_fs
    set count 16384
    set bin 2749
    set centre [expr {1.0 / 6.0}]
    lassign [figures::band_bins $count $centre $band_fs] low high
    expect_close "band low" $low 2677 0
    expect_close "band high" $high 2785 0

    foreach {amplitude noise_amplitude} {0.5 0.002 0.5 0.004 0.25 0.002} {
        lassign [known_noise $noise_amplitude $bin $count] noise noise_power
        set expected [expr {10.0 * log10($amplitude ** 2 / 2.0 / $noise_power)}]
        set sndr [figures::sndr_db [add_signals [tone $amplitude $bin $count 0.3] $noise] \
                      $bin $centre $band_fs]
        expect_close "SNDR at $amplitude and $noise_amplitude" $sndr $expected 0.01
    }
}

# White noise of sigma puts sigma^2 sum(w^2) in every bin, and the tone
# puts N A^2 / 4 sum(w^2) in its main lobe, so SNDR = N A^2 / (4 M sigma^2)
# over M noise bins. The estimate from about 100 bins is good to 1 dB.
test sndr_white_noise {
    global band_fs
    set count 16384
    set bin 4127
    set centre 0.25
    lassign [figures::band_bins $count $centre $band_fs] low high
    set bins [expr {$high - $low + 1 - 9}]
    foreach {amplitude sigma} {0.5 0.02 0.5 0.04 1.0 0.02} {
        set samples [add_signals [tone $amplitude $bin $count] [gaussian_noise $sigma $count 11]]
        set expected [expr {10.0 * log10($count * $amplitude ** 2 / (4.0 * $bins * $sigma ** 2))}]
        expect_close "SNDR at $amplitude and $sigma" \
            [figures::sndr_db $samples $bin $centre $band_fs] $expected 1.0
    }
}

test sndr_bad_inputs {
    global band_fs
    set samples [tone 0.5 2749 16384]
    expect_error "tone out of band" {figures::sndr_db $samples 2700 0.25 $band_fs} "*not inside*"
    expect_error "lobe over the edge" {figures::sndr_db $samples 2783 [expr {1.0 / 6.0}] $band_fs} "*not inside*"
    expect_error "length" {figures::sndr_db [lrange $samples 1 end] 2749 [expr {1.0 / 6.0}] $band_fs} "*power-of-two*"
    expect_error "no signal" {figures::sndr_db [lrepeat 16384 0.0] 2749 [expr {1.0 / 6.0}] $band_fs} "*no signal*"
    lset samples 100 abc
    expect_error "garbled" {figures::sndr_db $samples 2749 [expr {1.0 / 6.0}] $band_fs} "*not a number*"
}

# ---------------------------------------------------------------- IM3
# y = x + alpha x^3 of two tones of amplitude a gives products of
# 3/4 alpha a^3 and tones of a + 9/4 alpha a^3
test im3_cubic_known_answer {
    global band_fs
    set count 16384
    set amplitude [expr {10.0 ** (-12.0 / 20.0)}]
    foreach alpha {0.01 0.02 -0.01} {
        set x [add_signals [tone $amplitude 4091 $count] [tone $amplitude 4103 $count 0.7]]
        set y {}
        foreach value $x {
            lappend y [expr {$value + $alpha * $value ** 3}]
        }
        set expected [expr {20.0 * log10(abs(0.75 * $alpha * $amplitude ** 3)
                                          / (($amplitude + 2.25 * $alpha * $amplitude ** 3)))}]
        expect_close "IM3 at alpha $alpha" [figures::im3_dbc $y 4091 4103 0.25 $band_fs] $expected 0.01
    }
}

test im3_worst_both_orders {
    global band_fs
    set count 16384
    foreach {tone1 tone2 lower upper} {0.25 0.25 0.001 0.003  0.25 0.25 0.003 0.001
                                       0.25 0.125 0.002 0.001  0.125 0.25 0.002 0.001} {
        set y [add_signals [tone $tone1 4091 $count] [tone $tone2 4103 $count 0.7] \
                   [tone $lower 4079 $count 0.2] [tone $upper 4115 $count 1.3]]
        set expected [expr {20.0 * log10(max($lower, $upper) / min($tone1, $tone2))}]
        expect_close "IM3 of $tone1 $tone2 $lower $upper" \
            [figures::im3_dbc $y 4091 4103 0.25 $band_fs] $expected 0.01
    }
}

test im3_bad_inputs {
    global band_fs
    set y [add_signals [tone 0.25 4091 16384] [tone 0.25 4103 16384]]
    expect_error "product out of band" {figures::im3_dbc $y 4060 4103 0.25 $band_fs} "*outside the band*"
    expect_error "overlapping tones" {figures::im3_dbc $y 4091 4095 0.25 $band_fs} "*overlap*"
    expect_error "no tones" {figures::im3_dbc [lrepeat 16384 0.0] 4091 4103 0.25 $band_fs} "*no tone*"
}

# ---------------------------------------------------------------- DR
test dr_worst_point {
    expect_close "worst" [figures::dynamic_range_db {-40 -30 -20} {5.0 17.0 24.0}] 44.0 1e-12
    expect_close "reversed" [figures::dynamic_range_db {-20 -30 -40} {24.0 17.0 5.0}] 44.0 1e-12
    expect_close "low point worst" [figures::dynamic_range_db {-40 -20} {1.0 30.0}] 41.0 1e-12
    expect_close "high point worst" [figures::dynamic_range_db {-40 -20} {10.0 25.0}] 45.0 1e-12
}

# Tones at every level over the same known noise read the noise floor
test dr_known_floor {
    global band_fs
    set count 16384
    lassign [known_noise 0.0005 2749 $count] noise noise_power
    set levels {-40.0 -30.0 -20.0}
    set sndrs {}
    foreach level $levels {
        set samples [add_signals [tone [figures::amplitude $level] 2749 $count] $noise]
        lappend sndrs [figures::sndr_db $samples 2749 [expr {1.0 / 6.0}] $band_fs]
    }
    set expected [expr {10.0 * log10(0.5 / $noise_power)}]
    expect_close "DR" [figures::dynamic_range_db $levels $sndrs] $expected 0.01
}

test dr_bad_inputs {
    expect_error "one level" {figures::dynamic_range_db {-40} {5.0}} "*two or more*"
    expect_error "lengths" {figures::dynamic_range_db {-40 -30} {5.0}} "*two or more*"
    expect_error "full scale" {figures::dynamic_range_db {-40 0} {5.0 40.0}} "*not below full scale*"
    expect_error "NaN" {figures::dynamic_range_db {-40 -30} {NaN 17.0}} "*not a number*"
    expect_error "text" {figures::dynamic_range_db {-40 -30} {5.0 x}} "*not a number*"
}

# ---------------------------------------------------------------- ringing
test ring_error_both_orders {
    set high {0.1668 0.1660}
    set low  {0.2496 0.2495}
    set expected [expr {100.0 * 0.0008 / 0.1660}]
    expect_close "high first" [figures::ring_error_pct [list $high $low]] $expected 1e-9
    expect_close "high last" [figures::ring_error_pct [list $low $high]] $expected 1e-9
    expect_close "below" [figures::ring_error_pct {{0.2480 0.25} {0.1666 0.1666}}] 0.8 1e-9
}

test ring_error_bad_inputs {
    expect_error "none" {figures::ring_error_pct {}} "*no ringing*"
    expect_error "pair" {figures::ring_error_pct {{0.1666}}} "*needs a model and a transistor*"
    expect_error "zero" {figures::ring_error_pct {{0.1666 0.0}}} "*must be positive*"
}

# The ideal model rings exactly at the centres, and a C1 of 1.02 moves the
# ring to acos(1 - C0 C1 / 2) / 2 pi
test model_ring_known_answer {
    global work
    foreach range {0 1} {
        lassign [figures::ring_run [file join $work ring] $range {}] frequency radius
        expect_close "range $range" $frequency [measure::centre $range] 1e-9
        expect_close "radius" $radius 1.0 1e-9
    }
    set params [model::read_params [file join $cases model_params_tt.txt]]
    dict set params c1_r0 1.02
    set off {gain settling phase_end slew clipping offset noise}
    set run [model::simulate [file join $work ring] -range 0 -blocks $params -off $off \
                 -u [concat 1.0 1.0 1.0 0.7 [lrepeat 47 1.0]] -hold_y 1]
    lassign [measure::ring_fit [lrange [dict get $run x1] 5 end]] frequency radius
    set c0c1 [expr {[dict get $params c0] * 1.02}]
    expect_close "C1 1.02" $frequency [expr {acos(1.0 - $c0c1 / 2.0) / (2.0 * acos(-1.0))}] 1e-9
}

# ---------------------------------------------------------------- parameter file
test params_sample {
    global cases
    set params [model::read_params [file join $cases model_params_tt.txt]]
    expect_close "names" [dict size $params] 43 0
    expect_close "fc_int1_ph2_r1" [dict get $params fc_int1_ph2_r1] 78e6 0
    expect_close "comp_offset" [dict get $params comp_offset] 2.5e-3 0
    expect_close "ring_r0" [dict get $params ring_r0] 0.16586667 0
    if {[llength [model::param_plusargs $params]] != 41} {
        error "[llength [model::param_plusargs $params]] plusargs, expected 41 (all but the ringing)"
    }
    if {[llength [model::param_plusargs $params {gain slew}]] != 41 - 9 - 6} {
        error "gain and slew off left [llength [model::param_plusargs $params {gain slew}]] plusargs"
    }
    expect_error "unknown group" {model::param_plusargs $params {gain nosuch}} "*unknown non-ideality nosuch*"
}

test params_bad_files {
    global cases
    foreach {name pattern} {
        no_such_params.txt      "*cannot read*"
        empty.txt               "*lacks a0*"
        model_params_garbled.txt   "*line 34 is not \"name value\"*"
        model_params_text.txt      "*t_ph1 is not a number*"
        model_params_unknown.txt   "*unknown name slew_adder_ph1*"
        model_params_duplicate.txt "*repeats gain0_db*"
        model_params_missing.txt   "*lacks beta_int2_ph1_r1"
        model_params_nan.txt       "*comp_offset is not a number*"
        model_params_range.txt     "*beta_adder_ph2 = 1.48 is outside*"
    } {
        expect_error $name {model::read_params [file join $cases $name]} $pattern
    }
}

test bench_refuses_bad_file {
    global cases root
    set bench [file join $root benches model_figures.tcl]
    expect_error "NaN file" {exec tclsh $bench [file join $cases model_params_nan.txt] 2>@1} "*not a number*"
    expect_error "no file" {exec tclsh $bench [file join $cases no_such_params.txt] 2>@1} "*cannot read*"
}

test sndr_sweep_order {
    # each level keeps its own SNDR whichever order the sweep runs in
    set up [figures::sndr_sweep [file join $work sweep] 0 {} {-20.0 -6.0}]
    set down [figures::sndr_sweep [file join $work sweep] 0 {} {-6.0 -20.0}]
    expect_close "-20 dBFS" [lindex $up 0] [lindex $down 1] 0
    expect_close "-6 dBFS" [lindex $up 1] [lindex $down 0] 0
    expect_close "single run" [lindex $up 1] [figures::sndr_run [file join $work sweep] 0 {} -6.0] 0
    expect_close "picked" [figures::sweep_at {-20.0 -6.0} $up -6] [lindex $up 1] 0
    if {[lindex $up 1] < [lindex $up 0] + 6.0} {
        error "SNDR rises only from [lindex $up 0] to [lindex $up 1] dB over 14 dB of input"
    }
}

test sndr_sweep_bad_inputs {
    expect_error "none" {figures::sndr_sweep [file join $work sweep] 0 {} {}} "*no input levels*"
    expect_error "garbled" {figures::sndr_sweep [file join $work sweep] 0 {} {-6 abc}} "*not a number*"
    expect_error "above full scale" {figures::sndr_sweep [file join $work sweep] 0 {} {-6 3}} "*at or below full scale*"
    expect_error "NaN" {figures::sndr_sweep [file join $work sweep] 0 {} {NaN}} "*not a number*"
    expect_error "missing level" {figures::sweep_at {-20 -12} {10.0 30.0} -6} "*not in the sweep*"
    expect_error "lengths" {figures::sweep_at {-20 -6} {10.0} -6} "*2 levels and 1*"
}
