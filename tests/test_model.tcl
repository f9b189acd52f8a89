# ===========================================================================
# test_model.tcl: ideal loop model in Icarus
# ===========================================================================

proc notch_frequency {c0c1} {
    set pi [expr {acos(-1.0)}]
    return [expr {acos(1.0 - $c0c1 / 2.0) / (2.0 * $pi)}]
}

proc model_notch {args} {
    global work
    set run [model::simulate [file join $work notch] {*}$args]
    return [measure::notch_fit [dict get $run x1] [dict get $run u] [dict get $run y]]
}

# ---------------------------------------------------------------- STF
# A -20 dBFS tone a few bins off each centre must come out with gain 1 and
# no phase shift. The notch keeps the quantization noise in that bin near
# 0.003 of the tone, well inside the 0.01 tolerance on the complex ratio.
foreach {range bin} {0 1367 1 2053} {
    test "model_stf_tone_range$range" [list apply {{range bin} {
        global work
        set count 8192
        set run [model::simulate [file join $work stf] -range $range -tone [list $bin 0.1 $count]]
        lassign [measure::dft_bin [dict get $run u] $bin] u_real u_imaginary
        lassign [measure::dft_bin [dict get $run y] $bin] y_real y_imaginary
        set scale [expr {$u_real ** 2 + $u_imaginary ** 2}]
        set gain_real [expr {($y_real * $u_real + $y_imaginary * $u_imaginary) / $scale}]
        set gain_imaginary [expr {($y_imaginary * $u_real - $y_real * $u_imaginary) / $scale}]
        expect_close "gain real" $gain_real 1.0 0.01
        expect_close "gain imaginary" $gain_imaginary 0.0 0.01
    }} $range $bin]
}

# With STF = 1, y - u is the quantization error e = y - u - x1 through
# NTF = P / D, P = z^2 + (C0 C1 - 2) z + 1, D = P + A0 (z - 1) - A1 C1 z.
# The identity D (y - u) = P e holds sample by sample from reset, so any
# input branch that samples u at another instant breaks it. The bit sign is
# checked as well, because the identity holds for any A2.
foreach range {0 1} {
    test "model_stf_exact_range$range" [list apply {{range} {
        global work
        set c1 [expr {$range == 1 ? 2.0 : 1.0}]
        set p1 [expr {$c1 - 2.0}]
        set d1 [expr {$c1 - 2.0 + 0.95 - 0.47 * $c1}]
        set d2 [expr {1.0 - 0.95}]
        set run [model::simulate [file join $work stf] -range $range -tone {1367 0.3 8192} -cycles 2000]
        set error {0.0 0.0}
        set difference {0.0 0.0}
        foreach u [dict get $run u] y [dict get $run y] x1 [dict get $run x1] {
            if {$y * ($u + $x1) < 0.0} {
                error "bit $y disagrees with the sign of u + x1 = [expr {$u + $x1}]"
            }
            lappend error [expr {$y - $u - $x1}]
            lappend difference [expr {$y - $u}]
        }
        for {set n 2} {$n < [llength $error]} {incr n} {
            set left [expr {[lindex $difference $n] + $d1 * [lindex $difference $n-1]
                            + $d2 * [lindex $difference $n-2]}]
            set right [expr {[lindex $error $n] + $p1 * [lindex $error $n-1] + [lindex $error $n-2]}]
            expect_close "cycle [expr {$n - 2}]" $left $right 1e-12
        }
    }} $range]
}

# ---------------------------------------------------------------- NTF zeros
test model_notch_ideal {
    set centre0 [measure::centre 0]
    set centre1 [measure::centre 1]
    lassign [model_notch -range 0 -tone {43 0.5 256} -cycles 320] frequency radius
    expect_close "fs/6" $frequency $centre0 1e-9
    expect_close "radius" $radius 1.0 1e-9
    lassign [model_notch -range 1 -tone {64 0.5 256} -cycles 320] frequency radius
    expect_close "fs/4" $frequency $centre1 1e-9
}

test model_notch_shifted {
    foreach {range bin scale} {0 43 1.007 0 43 0.993 1 64 1.007 1 64 0.993} {
        set c1 [expr {$range == 1 ? 2.0 : 1.0}]
        set expected [notch_frequency [expr {$scale * $c1}]]
        lassign [model_notch -range $range -params [list C0 $scale] -tone [list $bin 0.5 256] -cycles 320] \
            frequency radius
        expect_close "range $range C0 $scale" $frequency $expected 1e-9
        set run_error [expr {100.0 * abs($frequency - [measure::centre $range]) / [measure::centre $range]}]
        if {$run_error < 0.3 || $run_error > 0.5} {
            error "0.7 % of C0 C1 moved the notch by $run_error %"
        }
    }
}

test model_notch_stuck_bank {
    # Range 1 bits fitted against fs/6 read the 1/4 against 1/6 offset
    set run [model::simulate [file join $work notch] -range 1 -tone {64 0.5 256} -cycles 320]
    expect_close "range 1 against fs/6" \
        [measure::notch_error_pct [dict get $run x1] [dict get $run u] [dict get $run y] [measure::centre 0]] \
        50.0 1e-6
    # C1 bank stuck at its range 0 value while range 1 is selected
    set run [model::simulate [file join $work notch] -range 1 -params {C1_RANGE1 1.0} -tone {64 0.5 256} -cycles 320]
    expect_close "stuck bank against fs/4" \
        [measure::notch_error_pct [dict get $run x1] [dict get $run u] [dict get $run y] [measure::centre 1]] \
        [expr {100.0 / 3.0}] 1e-6
}

test model_notch_bad_inputs {
    set run [model::simulate [file join $work notch] -range 0 -tone {43 0.5 256} -cycles 320]
    expect_error "lengths" {measure::notch_fit [lrange [dict get $run x1] 1 end] [dict get $run u] [dict get $run y]} "*lengths differ*"
    expect_error "no input" {measure::notch_fit [dict get $run x1] [lrepeat 320 0.0] [dict get $run y]} "*all zero*"
}

# ---------------------------------------------------------------- model inputs
test model_first_cycles {
    # Worked by hand from the loop equations. The second bit flips if A2 is 2.
    set run [model::simulate [file join $work first] -range 0 -u {0.1 0.3 -1.2}]
    if {[dict get $run y] ne {1.0 -1.0 -1.0}} {
        error "bits are [dict get $run y]"
    }
    foreach value [dict get $run x1] expected {0.0 -0.432 1.047} {
        expect_close x1 $value $expected 1e-12
    }
    foreach value [dict get $run w] expected {-0.423 -0.244 0.709} {
        expect_close w $value $expected 1e-12
    }
}

test model_bad_inputs {
    global cases work
    set image [model::build [file join $work bad]]
    set y [file join $work bad y.txt]
    expect_error missing {model::run $image [list +u=[file join $cases no_such_file.txt] +n=4 +y=$y]} "*cannot read input*"
    expect_error short {model::run $image [list +u=[file join $cases u_short.txt] +n=10 +y=$y]} "*line 5 of 10*"
    expect_error garbled {model::run $image [list +u=[file join $cases u_garbled.txt] +n=5 +y=$y]} "*line 3 of 5*"
    expect_error "no cycle count" {model::run $image [list +u=[file join $cases u_short.txt] +y=$y]} "*needs +n*"
    expect_error range {model::run $image [list +range=2 +tone_bin=3 +tone_amp=0.1 +npoints=16 +y=$y]} "*0 or 1*"
}

# ===========================================================================
# Block non-idealities
# ===========================================================================

set sample_params [model::read_params [file join $cases model_params_tt.txt]]
set all_groups {coefficients gain settling phase_end slew clipping offset noise}

# Parameters of the sample file with every group off except keep, and the
# given values replaced
proc only {keep {changes {}}} {
    global sample_params all_groups
    set params [dict merge $sample_params $changes]
    return [list -blocks $params -off [lsearch -all -inline -not -exact $all_groups $keep]]
}

proc test_input {count seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set u {}
    for {set n 0} {$n < $count} {incr n} {
        lappend u [expr {0.5 * sin(2.0 * $pi * 0.1702 * $n) + 0.4 * (rand() - 0.5)}]
    }
    return $u
}

proc expect_same_run {what run expected} {
    foreach key {y x1 w} {
        set n 0
        foreach a [dict get $run $key] b [dict get $expected $key] {
            if {$a eq "" || $b eq "" || $a != $b} {
                error "$what: [format %s(%d) $key $n] is $a, the loop equations give $b"
            }
            incr n
        }
    }
}

proc in_band_sndr {run bin range} {
    return [figures::sndr_db [lrange [dict get $run y] 1024 end] $bin [measure::centre $range] \
                [expr {200e3 / 30e6}]]
}

# ---------------------------------------------------------------- ideal loop
# Every bit and state of the model without block figures equals the loop
# equations in Tcl, and so does the model with every group switched off
test model_matches_loop_equations {
    global work sample_params all_groups
    foreach range {0 1} {
        set u [test_input 3000 [expr {3 + $range}]]
        set expected [model::ideal_loop $u $range]
        expect_same_run "range $range" [model::simulate [file join $work exact] -range $range -u $u] $expected
        expect_same_run "range $range, all off" \
            [model::simulate [file join $work exact] -range $range -u $u \
                 -blocks $sample_params -off $all_groups] $expected
    }
    set u [test_input 1000 9]
    expect_same_run "C0 1.007" \
        [model::simulate [file join $work exact] -range 1 -u $u -params {C0 1.007}] \
        [model::ideal_loop $u 1 {C0 1.007}]
}

test model_loop_equations_differ {
    # A0 at 0.96 must show up, so the comparison above can see a difference
    set u [test_input 200 3]
    expect_error "A0" {expect_same_run "A0" [model::ideal_loop $u 0 {A0 0.96}] [model::ideal_loop $u 0]} "*loop equations give*"
}

# ---------------------------------------------------------------- settling
# Slow crossovers, a different one per network, worked by hand for the first
# two cycles: each transfer keeps 1 - exp(-t / tau) of its step
test model_settling_first_cycles {
    global work
    set changes {fc_int1_ph1 20e6 fc_int1_ph2_r0 25e6 fc_int2_ph1_r0 30e6}
    set run [model::simulate [file join $work settle] -range 0 -u {0.1 0.0 0.0} {*}[only settling $changes]]
    set pi [expr {acos(-1.0)}]
    set t 15.95e-9
    foreach {name fc} $changes {
        set kept($name) [expr {1.0 - exp(-2.0 * $pi * $fc * $t)}]
    }
    set w0 [expr {(0.47 * 0.1 - 0.47) * $kept(fc_int2_ph1_r0)}]
    set x1_ph1 [expr {(0.95 * 0.1 - 0.95) * $kept(fc_int1_ph1)}]
    set x1_1 [expr {$x1_ph1 - $w0 * $kept(fc_int1_ph2_r0)}]
    expect_close "w(0)" [lindex [dict get $run w] 0] $w0 1e-12
    expect_close "x1(1)" [lindex [dict get $run x1] 1] $x1_1 1e-12
}

# Measured phase-end errors in place of the single pole: each transfer keeps
# 1 + eps of its step, an overshoot in one network and a shortfall in another
test model_phase_end_first_cycles {
    global work sample_params all_groups
    set changes {eps_int1_ph1 0.004 eps_int1_ph2_r0 -0.002 eps_int2_ph1_r0 -0.001}
    set params [dict merge $sample_params $changes]
    set off [lsearch -all -inline -not -regexp $all_groups {^(settling|phase_end)$}]
    set run [model::simulate [file join $work settle] -range 0 -u {0.1 0.0 0.0} -blocks $params -off $off]
    set w0 [expr {(0.47 * 0.1 - 0.47) * (1.0 - 0.001)}]
    set x1_ph1 [expr {(0.95 * 0.1 - 0.95) * (1.0 + 0.004)}]
    set x1_1 [expr {$x1_ph1 - $w0 * (1.0 - 0.002)}]
    expect_close "w(0)" [lindex [dict get $run w] 0] $w0 1e-12
    expect_close "x1(1)" [lindex [dict get $run x1] 1] $x1_1 1e-12
}

test model_phase_end_needs_settling {
    global work sample_params all_groups
    set off [lsearch -all -inline -not -exact $all_groups phase_end]
    expect_error "phase end alone" {model::simulate [file join $work settle] -range 0 -u {0.1 0.0 0.0} \
        -blocks $sample_params -off $off} "*need the settling group*"
}

test model_settling_raises_noise {
    global work
    set bin [figures::tone_bin 0 8192]
    set fast [model::simulate [file join $work settle] -range 0 -tone [list $bin 0.5 8192] -cycles 9216 \
                  {*}[only settling]]
    set slow_fc {}
    foreach name [dict keys $::sample_params fc_*] {
        lappend slow_fc $name 25e6
    }
    set slow [model::simulate [file join $work settle] -range 0 -tone [list $bin 0.5 8192] -cycles 9216 \
                  {*}[only settling $slow_fc]]
    set fast_sndr [in_band_sndr $fast $bin 0]
    set slow_sndr [in_band_sndr $slow $bin 0]
    if {!($slow_sndr < $fast_sndr - 3.0)} {
        error "SNDR $slow_sndr dB at 25 MHz crossovers against $fast_sndr dB from the sample file"
    }
}

# ---------------------------------------------------------------- gain
# With the gain flat over the level, a transfer from start by q settles at
# start + (q - start (1 / beta - 1) / A) / (1 + 1 / (A beta)), to within
# (1 / (A beta))^3 of q after the model's two fixed-point steps
test model_gain_first_cycles {
    global work
    set changes {gain0_db 60.0 gain_edge_db 60.0 beta_int1_ph1 0.6 beta_int1_ph2_r0 0.45 beta_int2_ph1_r0 0.3}
    set run [model::simulate [file join $work gain] -range 0 -u {0.1 0.0 0.0} {*}[only gain $changes]]
    set gain 1000.0
    proc settled {start charge gain beta} {
        return [expr {$start + ($charge - $start * (1.0 / $beta - 1.0) / $gain) / (1.0 + 1.0 / ($gain * $beta))}]
    }
    set w0 [settled 0.0 [expr {0.47 * 0.1 - 0.47}] $gain 0.3]
    set x1_ph1 [settled 0.0 [expr {0.95 * 0.1 - 0.95}] $gain 0.6]
    set x1_1 [settled $x1_ph1 [expr {-$w0}] $gain 0.45]
    expect_close "w(0)" [lindex [dict get $run w] 0] $w0 1e-7
    expect_close "x1(1)" [lindex [dict get $run x1] 1] $x1_1 1e-7
}

# The gain falls with the level, 1 / A = (1 / A0) (1 + bow (l / v_edge)^2),
# so a large step loses more than the flat gain would. The reference is
# iterated to convergence, the model stops within (1 / (A beta))^3.
test model_gain_against_level {
    global work
    set changes {gain0_db 60.0 gain_edge_db 50.0 v_edge 0.36 beta_int2_ph1_r0 0.3}
    set run [model::simulate [file join $work gain] -range 0 -u {0.1 0.0} {*}[only gain $changes]]
    set charge [expr {0.47 * 0.1 - 0.47}]
    set bow [expr {10.0 ** (10.0 / 20.0) - 1.0}]
    set out $charge
    for {set step 0} {$step < 50} {incr step} {
        set level [expr {0.421 * $out / (2.0 * 0.36)}]
        set ground [expr {$out / 1000.0 * (1.0 + $bow * $level * $level / 3.0)}]
        set out [expr {$charge - $ground / 0.3}]
    }
    expect_close "w(0)" [lindex [dict get $run w] 0] $out 1e-7
    set flat [expr {$charge / (1.0 + 1.0 / 300.0)}]
    if {!(abs([lindex [dict get $run w] 0]) < abs($flat))} {
        error "falling gain moved w(0) to [lindex [dict get $run w] 0], flat gain gives $flat"
    }
}

test model_gain_lowers_radius {
    global work
    set radii {}
    foreach gain {80.0 60.0 45.0} {
        set run [model::simulate [file join $work gain] -range 0 -hold_y 1 \
                     -u [concat 1.0 1.0 1.0 0.7 [lrepeat 47 1.0]] \
                     {*}[only gain [list gain0_db $gain gain_edge_db $gain]]]
        lassign [measure::ring_fit [lrange [dict get $run x1] 5 end]] frequency radius
        lappend radii $radius
    }
    lassign $radii high middle low
    if {!($high < 1.0 && $middle < $high && $low < $middle)} {
        error "pole radius at 80, 60 and 45 dB is $radii"
    }
}

# ---------------------------------------------------------------- slew
# Slew rates of 1e7, 2e7 and 0.5e7 V/s move at most 0.379, 0.758 and
# 0.189 FS in 15.95 ns at k = 0.421
test model_slew_first_cycles {
    global work
    set changes {slew_int2_ph1_r0 1e7 slew_int1_ph1 2e7 slew_int1_ph2_r0 0.5e7}
    set run [model::simulate [file join $work slew] -range 0 -u {0.1 0.0 0.0} {*}[only slew $changes]]
    set step [expr {1e7 * 15.95e-9 / 0.421}]
    expect_close "w(0)" [lindex [dict get $run w] 0] [expr {-$step}] 1e-12
    expect_close "x1(1)" [lindex [dict get $run x1] 1] [expr {-2.0 * $step + 0.5 * $step}] 1e-12
}

# ---------------------------------------------------------------- clipping
# A 0 dBFS tone drives x1 to about 1.7 FS, and a 0.25 V swing holds both
# states at 2 x 0.25 / 0.421 FS
test model_clipping_bounds_states {
    global work
    set limit [expr {2.0 * 0.25 / 0.421}]
    set bin [figures::tone_bin 0 8192]
    set free [model::simulate [file join $work clip] -range 0 -tone [list $bin 1.0 8192] -cycles 2000]
    set clipped [model::simulate [file join $work clip] -range 0 -tone [list $bin 1.0 8192] -cycles 2000 \
                     {*}[only clipping {swing 0.25}]]
    foreach key {x1 w} {
        set free_peak [tcl::mathfunc::max {*}[lmap value [dict get $free $key] {expr {abs($value)}}]]
        set peak [tcl::mathfunc::max {*}[lmap value [dict get $clipped $key] {expr {abs($value)}}]]
        if {$free_peak <= $limit} {
            error "$key reaches only $free_peak FS without clipping"
        }
        expect_close "$key peak" $peak $limit 1e-12
    }
}

# ---------------------------------------------------------------- offset
# The first decision is on A2 u(0) + offset / (0.7 k), 0.0679 FS for 20 mV
test model_offset_threshold {
    global work
    foreach {offset u expected} {0.02 -0.060 1.0  0.02 -0.075 -1.0  0.0 -0.060 -1.0
                                 -0.02 0.060 -1.0 -0.02 0.075 1.0} {
        set run [model::simulate [file join $work offset] -range 0 -u [list $u 0.0] \
                     {*}[only offset [list comp_offset $offset]]]
        expect_close "y(0) at $offset V and u $u" [lindex [dict get $run y] 0] $expected 0
    }
}

test model_offset_shifts_mean {
    global work
    set bin [figures::tone_bin 0 8192]
    set means {}
    foreach offset {-0.02 0.0 0.02 0.05} {
        set run [model::simulate [file join $work offset] -range 0 -tone [list $bin 0.5 8192] \
                     {*}[only offset [list comp_offset $offset]]]
        lappend means [expr {[tcl::mathop::+ {*}[dict get $run y]] / 8192.0}]
    }
    if {[lsort -real $means] ne $means || [lindex $means 0] > -0.05 || [lindex $means end] < 0.2} {
        error "mean of y at -20, 0, 20 and 50 mV is $means"
    }
}

# ---------------------------------------------------------------- noise
test model_noise_seeded {
    global work
    set bin [figures::tone_bin 0 8192]
    set tone [list $bin 0.5 8192]
    set quiet [model::simulate [file join $work noise] -range 0 -tone $tone -cycles 9216]
    set first [model::simulate [file join $work noise] -range 0 -tone $tone -cycles 9216 \
                   {*}[only noise {noise_rms 0.03}]]
    set again [model::simulate [file join $work noise] -range 0 -tone $tone -cycles 9216 \
                   {*}[only noise {noise_rms 0.03}]]
    set other [model::simulate [file join $work noise] -range 0 -tone $tone -cycles 9216 -seed 7 \
                   {*}[only noise {noise_rms 0.03}]]
    if {[dict get $first y] ne [dict get $again y]} {
        error "the same seed gave other bits"
    }
    if {[dict get $first y] eq [dict get $other y]} {
        error "seed 7 gave the same bits as the default seed"
    }
    # 0.03 FS of white noise puts -52 dB of the -6 dBFS tone into the band
    set quiet_sndr [in_band_sndr $quiet $bin 0]
    set noisy_sndr [in_band_sndr $first $bin 0]
    if {!($noisy_sndr < $quiet_sndr - 1.0)} {
        error "SNDR $noisy_sndr dB with noise against $quiet_sndr dB without"
    }
}

# ---------------------------------------------------------------- plusargs
test model_incomplete_groups {
    global work cases
    set image [model::build [file join $work groups]]
    set y [file join $work groups y.txt]
    set base [list +tone_bin=3 +tone_amp=0.1 +npoints=16 +y=$y +k=0.421 +t_ph1=15e-9 +t_ph2=15e-9]
    expect_error "gain" {model::run $image [concat $base +gain0_db=70]} "*gain needs all 9*"
    expect_error "coefficients" {model::run $image [concat $base +a0=0.95]} "*coefficients needs all 8*"
    expect_error "no k" {model::run $image [list +tone_bin=3 +tone_amp=0.1 +npoints=16 +y=$y +swing=0.5]} \
        "*need the state scale k*"
    expect_error "no phase times" {model::run $image [list +tone_bin=3 +tone_amp=0.1 +npoints=16 +y=$y \
        +k=0.421 +slew_int1_ph1=1e9 +slew_int1_ph2_r0=1e9 +slew_int1_ph2_r1=1e9 +slew_int2_ph1_r0=1e9 \
        +slew_int2_ph1_r1=1e9 +slew_adder_ph2=1e9]} "*phase times*"
    expect_error "garbled number" {model::run $image [concat $base +swing=0.5V]} "*WARNING*"
    expect_error "unknown option" {model::simulate [file join $work groups] -tone {3 0.1 16} -nosuch 1} \
        "*unknown option*"
    expect_error "unknown parameter" {model::build [file join $work groups] {C2 1.0}} "*unknown model parameter*"
}
