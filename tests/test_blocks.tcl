# ===========================================================================
# test_blocks.tcl: block-run measures and the model parameter file
# ===========================================================================

source [file join $root tcl blocks.tcl]

# ---------------------------------------------------------------- parameter file
test params_read {
    set values [model::read_params [file join $cases model_params_tt.txt]]
    expect_close count [dict size $values] [llength [model::param_names]] 0
    expect_close c1_r1 [dict get $values c1_r1] 1.9882 0
    expect_close comp_offset [dict get $values comp_offset] 2.5e-3 1e-12
    expect_close fc_int1_ph1 [dict get $values fc_int1_ph1] 1.5e8 1
}

test params_round_trip {
    set values [model::read_params [file join $cases model_params_tt.txt]]
    set path [file join $work blocks_params.txt]
    blocks::write_params $path "corner tt\nsecond line" $values
    set again [model::read_params $path]
    foreach name [model::param_names] {
        expect_close $name [dict get $again $name] [dict get $values $name] \
            [expr {1e-7 * abs([dict get $values $name])}]
    }
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    if {$first ne "# corner tt"} {
        error "first line is \"$first\""
    }
}

test params_writer_refuses {
    set values [model::read_params [file join $cases model_params_tt.txt]]
    set path [file join $work blocks_params_bad.txt]
    expect_error unknown {blocks::write_params $path tt [dict merge $values {speed 1}]} "*unknown parameter speed*"
    expect_error missing {blocks::write_params $path tt [dict remove $values ring_r1]} "*ring_r1 has no value*"
    expect_error nan {blocks::write_params $path tt [dict merge $values {swing NaN}]} "*swing is not a number*"
    expect_error text {blocks::write_params $path tt [dict merge $values {swing wide}]} "*swing is not a number*"
}

# ---------------------------------------------------------------- ngspice results
test results_parse {
    set values [blocks::parse_results [blocks::read_text [file join $cases blocks_results.log]]]
    expect_close count [dict size $values] 3 0
    expect_close gain_0 [dict get $values gain_0] 80.3256 1e-9
    expect_close fc [dict get $values fc_int1_ph1] 2.00426e8 1
    blocks::require $values {gain_0 beta_int1_ph1}
    expect_error missing {blocks::require $values {gain_0 gain_1}} "*gave no gain_1*"
}

test results_bad_logs {
    foreach {name pattern} {
        duplicate "*gain_0 given twice*"
        garbled   "*not '@ name value'*"
        nan       "*fc_int1_ph1 is not a number*"
    } {
        set text [blocks::read_text [file join $cases blocks_results_$name.log]]
        expect_error $name {blocks::parse_results $text} $pattern
    }
}

test cpu_seconds_parse {
    expect_close plain [blocks::cpu_seconds "0m0.002s 0m0.000s\n0m12.500s 0m0.250s\n"] 12.75 1e-9
    expect_close minutes [blocks::cpu_seconds "0m0.002s 0m0.000s\n2m1.000s 1m0.500s"] 181.5 1e-9
    expect_error garbled {blocks::cpu_seconds "0m0.002s 0m0.000s\n12.5 0.25"} "*cannot read the CPU time*"
    expect_error short {blocks::cpu_seconds "0m12.500s 0m0.250s"} "*cannot read the CPU time*"
}

test ring_output_parse {
    set text "ring frequency 0.249012 fs, radius 0.99950, 46 cycles\nerr_pct = 0.3952\n"
    expect_close frequency [blocks::ring_frequency $text] 0.249012 1e-12
    expect_error missing {blocks::ring_frequency "err_pct = 0.3952"} "*no ringing frequency*"
    expect_error garbled {blocks::ring_frequency "ring frequency 0.2x fs, radius 1"} "*no ringing frequency*"
    expect_error range {blocks::ring_frequency "ring frequency 0.75 fs, radius 1"} "*outside*"
}

test ring_deck_body {
    set text ".include \$ROOT/spice/adder.spice\n.include \$ROOT/build/netlist/bias.spice\n.include \$ROOT/build/netlist/swn.spice\nvvdd vdd 0 1.8"
    set body [blocks::ring_deck_body $text /project]
    set expected ".include /project/spice/adder.spice\n.include /project/build/netlist/swn.spice\nvvdd vdd 0 1.8"
    if {$body ne $expected} {
        error "body is \"$body\""
    }
    expect_error "root elsewhere" {blocks::ring_deck_body "wrdata \$ROOT/ring.txt v(x)" /project} "*outside an include*"
}

# ---------------------------------------------------------------- waveform measures
test slew_rate_known {
    # 1.44 V in 2 ns, so 0.72 V/ns, after flat start and end
    set time   {0 1e-9 3e-9 5e-9}
    set rising {-0.72 -0.72 0.72 0.72}
    expect_close rising [blocks::slew_rate $time $rising 0.5e-9] 0.72e9 1e3
    set falling {0.5 0.5 -0.5 -0.5}
    expect_close falling [blocks::slew_rate $time $falling 0.5e-9] 0.5e9 1e3
    expect_error flat {blocks::slew_rate $time {0 0 0 0} 0} "*no step*"
    expect_error short {blocks::slew_rate {0 1} {0 1} 0} "*at least three*"
    expect_error garbled {blocks::slew_rate $time {0 0 x 1} 0} "*not a number*"
}

# A step from 1 ns that settles with 3 ns falls short by exp(-5) after
# 15 ns, and one that overshoots by 2 % decaying with 3 ns ends past it
test phase_end_error_known {
    set time {}
    set short {}
    set past {}
    set falling {}
    for {set n 0} {$n <= 500} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set after [expr {max(0.0, $t - 1e-9)}]
        lappend time $t
        lappend short [expr {0.1 * (1.0 - exp(-$after / 3e-9))}]
        lappend falling [expr {-0.1 * (1.0 - exp(-$after / 3e-9))}]
        if {$after > 0.0} {
            lappend past [expr {0.1 * (1.0 + 0.02 * exp(-$after / 3e-9))}]
        } else {
            lappend past 0.0
        }
    }
    expect_close short [blocks::phase_end_error $time $short 1e-9 15e-9] [expr {-exp(-5.0)}] 1e-6
    expect_close falling [blocks::phase_end_error $time $falling 1e-9 15e-9] [expr {-exp(-5.0)}] 1e-6
    expect_close past [blocks::phase_end_error $time $past 1e-9 15e-9] [expr {0.02 * exp(-5.0)}] 1e-6
}

test phase_end_error_bad_inputs {
    set time {0 1e-9 2e-9 3e-9 4e-9}
    expect_error flat {blocks::phase_end_error $time {0 0 0 0 0} 0 1e-9} "*no step*"
    expect_error short {blocks::phase_end_error $time {0 1 1 1 1} 0 3e-9} "*before twice the phase*"
    expect_error garbled {blocks::phase_end_error $time {0 0 x 1 1} 0 1e-9} "*not a number*"
    expect_error lengths {blocks::phase_end_error $time {0 1 1} 0 1e-9} "*equal lengths*"
    expect_error duration {blocks::phase_end_error $time {0 1 1 1 1} 0 0} "*must be positive*"
}

test high_times_known {
    # high from 1 to 3 and from 5 to 6.5, at level 0.5
    set time   {0 1 1 3 3 5 5 6.5 6.5 8}
    set values {0 0 1 1 0 0 1 1 0 0}
    set times [blocks::high_times $time $values 0.5 0]
    expect_close count [llength $times] 2 0
    expect_close first [lindex $times 0] 2.0 1e-12
    expect_close second [lindex $times 1] 1.5 1e-12
    expect_close "lower first"  [tcl::mathfunc::min {*}$times] 1.5 1e-12
    expect_close "lower second" [tcl::mathfunc::min {*}[lreverse $times]] 1.5 1e-12
    expect_error none {blocks::high_times $time $values 0.5 7} "*no complete high phase*"
}

proc triangle_decisions {offset} {
    set inputs {}
    set bits {}
    foreach n {-4 -3 -2 -1 0 1 2 3 4 3 2 1 0 -1 -2 -3 -4} {
        set input [expr {$n * 1e-3}]
        lappend inputs $input
        lappend bits [expr {$input > $offset ? 1 : 0}]
    }
    return [list $inputs $bits]
}

test flip_level_sign {
    # flips between 1 and 2 mV each way, so 1.5 mV; then -1.5 mV
    expect_close positive [blocks::flip_level {*}[triangle_decisions 1.2e-3]] 1.5e-3 1e-12
    expect_close negative [blocks::flip_level {*}[triangle_decisions -1.2e-3]] -1.5e-3 1e-12
    expect_close zero [blocks::flip_level {*}[triangle_decisions 0.5e-3]] 0.5e-3 1e-12
}

test flip_level_bad_inputs {
    expect_error "no flip" {blocks::flip_level {-1 0 1} {0 0 0}} "*do not flip both ways*"
    expect_error "one way" {blocks::flip_level {-1 0 1} {0 0 1}} "*do not flip both ways*"
    expect_error "not a bit" {blocks::flip_level {-1 0 1} {0 0.5 1}} "*not a number and a bit*"
    expect_error lengths {blocks::flip_level {-1 0 1} {0 1}} "*equal lists*"
}

test decisions_from_waveforms {
    # PH2 falls at 10 and 20; Y is high after the second decision only
    set time {0 9 10 11 15 19 20 21 25 30}
    set ph2  {1.8 1.8 0.9 0 0 1.8 0.9 0 0 0}
    set y    {0 0 0 0 0 0 0 1.8 1.8 1.8}
    set qp   {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9}
    set qn   {0.91 0.91 0.91 0.91 0.9 0.89 0.89 0.89 0.89 0.89}
    expect_error "few decisions" {blocks::decisions $time $ph2 $y $qp $qn 1.8 10} "*only 2 decisions*"
    set time [concat $time {31 32 40 41 42 50 51 52 60 70}]
    set ph2  [concat $ph2  {1.8 1.8 0.9 0 0 1.8 0.9 0 1.8 1.8}]
    set y    [concat $y    {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}]
    set qp   [concat $qp   [lrepeat 10 0.9]]
    set qn   [concat $qn   [lrepeat 10 0.89]]
    lassign [blocks::decisions $time $ph2 $y $qp $qn 1.8 10] inputs bits
    if {$bits ne {0 1 1 1}} {
        error "bits are $bits"
    }
    expect_close "first input" [lindex $inputs 0] -0.01 1e-12
    expect_close "second input" [lindex $inputs 1] 0.01 1e-12
    set middle [lreplace $y 8 8 0.9]
    expect_error "mid level" {blocks::decisions $time $ph2 $middle $qp $qn 1.8 10} "*neither high nor low*"
}

# ---------------------------------------------------------------- gain and swing
test clip_level_known {
    # 80 dB at 0, 60 dB at 0.5, 20 dB at 0.6: 40 dB is met at 0.55
    expect_close clip [blocks::clip_level {0 0.5 0.6} {80 60 20} 40] 0.55 1e-12
    expect_error never {blocks::clip_level {0 0.5 0.6} {80 60 50} 40} "*stays above*"
    expect_error first {blocks::clip_level {0 0.5} {30 20} 40} "*at the first level*"
    expect_error garbled {blocks::clip_level {0 0.5} {80 x} 40} "*not a number*"
}

test swing_lower_side {
    set levels {0.5 0.6}
    set plus  {gain_0 80 plus_0 60 plus_1 20 minus_0 70 minus_1 10}
    expect_close "plus lower" [blocks::swing $levels $plus 40] 0.55 1e-12
    set minus {gain_0 80 plus_0 70 plus_1 10 minus_0 60 minus_1 20}
    expect_close "minus lower" [blocks::swing $levels $minus 40] 0.55 1e-12
}

test worst_gain_order {
    expect_close "first lower" [blocks::worst_gain 74.1 76.8] 74.1 0
    expect_close "second lower" [blocks::worst_gain 76.8 74.1] 74.1 0
}

# ---------------------------------------------------------------- capacitors
test capacitor_reader {
    lassign [blocks::read_capacitors [file join $cases blocks_capacitors.spice] pair] units parasitics
    expect_close "units tp bp" [dict get $units {tp bp}] 3 0
    expect_close "units tn bn" [dict get $units {tn bn}] 3 0
    expect_close "dummies" [dict get $units {vss vss}] 1 0
    if {[dict exists $units {a b}]} {
        error "read a unit of another subcircuit"
    }
    set capacitors [list $units $parasitics]
    # 3 units, 2 fF along and 0.25 fF against on P; 3 units and 1 fF along on N
    expect_close positive [blocks::branch_capacitance $capacitors TP BP BN 50e-15] 151.75e-15 1e-20
    expect_close negative [blocks::branch_capacitance $capacitors TN BN BP 50e-15] 151e-15 1e-20
    expect_close pair [blocks::branch_pair $capacitors {TP BP BN} {TN BN BP} 50e-15] 151.375e-15 1e-20
    expect_close "both tops" [blocks::branch_capacitance $capacitors {TP TN} {BP BN} {} 50e-15] 303.25e-15 1e-20
    expect_error "no units" {blocks::branch_capacitance $capacitors TP VSS {} 50e-15} "*no MIM units*"
}

test capacitor_reader_bad_inputs {
    expect_error garbled {blocks::read_capacitors [file join $cases blocks_capacitors_garbled.spice] pair} "*not a number: 7ff*"
    expect_error size {blocks::read_capacitors [file join $cases blocks_capacitors_size.spice] pair} "*not one 5 x 5 um unit*"
    expect_error subcircuit {blocks::read_capacitors [file join $cases blocks_capacitors.spice] nothing} "*no subcircuit nothing*"
    expect_error missing {blocks::read_capacitors [file join $cases no_such.spice] pair} "cannot read*"
}

proc unit_branches {{scale 1.0}} {
    set u 53e-15
    return [dict create ci1 [expr {10 * $u}] ca0 [expr {4 * $u}] c1f [expr {10 * $u}] \
        c1 [expr {20 * $u}] ci2 [expr {10 * $u}] cc0 [expr {10 * $u * $scale}] \
        ca1 [expr {2 * $u}] cf3 [expr {10 * $u}] cu3 [expr {3 * $u}] cx3 [expr {7 * $u}]]
}

test coefficients_from_units {
    set values [blocks::coefficients [unit_branches] 0.421]
    foreach {name expected} {a0 0.950119 b0 0.950119 a1 0.475059 b1 0.475059
                             a2 1.017985 c0 1.0 c1_r0 1.0 c1_r1 2.0 k 0.421} {
        expect_close $name [dict get $values $name] $expected 1e-5
    }
    set nominal [blocks::coefficients [blocks::unit_branches 60e-15] 0.421]
    foreach name {a0 a1 a2 c0 c1_r0 c1_r1} {
        expect_close "nominal $name" [dict get $nominal $name] [dict get $values $name] 1e-9
    }
    # 1 % more C0 moves c0 alone
    set values [blocks::coefficients [unit_branches 1.01] 0.421]
    expect_close "c0 high" [dict get $values c0] 1.01 1e-9
    expect_close "c1 unmoved" [dict get $values c1_r1] 2.0 1e-9
}

# ---------------------------------------------------------------- noise
proc ideal_coefficients {} {
    return {a0 0.95 b0 0.95 a1 0.475 b1 0.475 a2 1.0 c0 1.0 c1_r0 1.0 c1_r1 2.0 k 0.421}
}

test loop_transfers_known {
    set coefficients [ideal_coefficients]
    # the signal transfer is 1 at every frequency with a2 = 1
    foreach frequency {0.01 0.1 0.2 0.25 0.4} {
        set stf [blocks::magnitude [dict get [blocks::loop_transfers $coefficients 2.0 $frequency] u]]
        expect_close "stf at $frequency" $stf 1.0 1e-9
    }
    # notches at fs/4 (c1 = 2) and fs/6 (c1 = 1)
    set fs4 [blocks::loop_transfers $coefficients 2.0 0.25]
    expect_close "ntf at fs/4" [blocks::magnitude [dict get $fs4 e]] 0.0 1e-9
    set fs6 [blocks::loop_transfers $coefficients 1.0 [expr {1.0 / 6.0}]]
    expect_close "ntf at fs/6" [blocks::magnitude [dict get $fs6 e]] 0.0 1e-9
    # at fs/2, I = 0.5 and D = -1, so the NTF is 1 / 0.525
    expect_close "ntf at fs/2" [blocks::magnitude [dict get \
        [blocks::loop_transfers $coefficients 2.0 0.5] e]] [expr {1.0 / 0.525}] 1e-9
    # INT1 at fs/4: 1 / |b0 - c1 b1 (1 - j) / 2| = 1 / (0.475 sqrt 2)
    expect_close "n1 at fs/4" [blocks::magnitude [dict get $fs4 n1]] [expr {1.0 / (0.475 * sqrt(2.0))}] 1e-6
}

test refer_noise_known {
    set coefficients [ideal_coefficients]
    set gain [expr {1.0 / (0.475 * sqrt(2.0))}]
    lassign [blocks::refer_noise $coefficients 2.0 0.25 {{one n1 4e-6}}] total parts
    expect_close one $total [expr {2e-3 * $gain}] 1e-9
    lassign [blocks::refer_noise $coefficients 2.0 0.25 {{one n1 4e-6} {two n1 4e-6} {shaped nv 1.0}}] total parts
    expect_close "two add" $total [expr {sqrt(2.0) * 2e-3 * $gain}] 1e-9
    expect_close "shaped away" [lindex $parts 5] 0.0 1e-9
    expect_error point {blocks::refer_noise $coefficients 2.0 0.25 {{bad n3 1e-6}}} "*unknown point n3*"
    expect_error negative {blocks::refer_noise $coefficients 2.0 0.25 {{bad n1 -1e-6}}} "*no valid variance*"
}

test noise_sources_known {
    set vg {int1_ph1 1e-4 int1_ph2_r0 1e-4 int1_ph2_r1 1e-4 int2_ph1_r0 1e-4 int2_ph1_r1 1e-4}
    set sources [blocks::noise_sources [unit_branches] 1 27.0 $vg 0.421]
    set table [dict create]
    foreach source $sources {
        dict set table [lindex $source 0] [lrange $source 1 2]
    }
    # A0/B0: 4 kT C / Ci^2 with 4 and 10 units at 300.15 K, over k^2
    set kt [expr {1.380649e-23 * 300.15}]
    set expected [expr {4.0 * $kt * 4 * 53e-15 / (10 * 53e-15) ** 2 / 0.421 ** 2}]
    lassign [dict get $table ktc_a0b0] point variance
    expect_close "a0b0 variance" $variance $expected [expr {1e-9 * $expected}]
    if {$point ne "n1"} {
        error "A0/B0 enters at $point"
    }
    # C1 at range 1 is 20 units, five times A0/B0
    expect_close "c1 over a0b0" [expr {[lindex [dict get $table ktc_c1] 1] / $variance}] 5.0 1e-9
    # OTA in PH1: (Cs / Cf)^2 vg^2 / k^2 with Cs = 4 units and wire
    set cs [expr {4 * 53e-15 + 50e-15}]
    set expected [expr {($cs / (10 * 53e-15)) ** 2 * 1e-8 / 0.421 ** 2}]
    expect_close "ota int1 ph1" [lindex [dict get $table ota_int1_ph1] 1] $expected [expr {1e-9 * $expected}]
    # colder is quieter
    set cold [blocks::noise_sources [unit_branches] 1 -40.0 $vg 0.421]
    expect_close "cold ratio" [expr {[lindex $cold 0 2] / $variance}] [expr {233.15 / 300.15}] 1e-9
    expect_error "no vg" {blocks::noise_sources [unit_branches] 1 27.0 {int1_ph1 1e-4} 0.421} "*no virtual-ground noise*"
}

test noise_estimate_worse_range {
    set coefficients [ideal_coefficients]
    set vg {int1_ph1 1e-4 int1_ph2_r0 1e-4 int1_ph2_r1 1e-4 int2_ph1_r0 1e-4 int2_ph1_r1 1e-4}
    set totals {}
    foreach range {0 1} {
        set sources [blocks::noise_sources [unit_branches] $range 27.0 $vg 0.421]
        lappend totals [lindex [blocks::refer_noise $coefficients \
            [dict get $coefficients c1_r$range] [measure::centre $range] $sources] 0]
    }
    if {[lindex $totals 0] == [lindex $totals 1]} {
        error "ranges give equal noise"
    }
    lassign [blocks::noise_estimate [unit_branches] $coefficients 27.0 $vg 0.421] noise lines
    expect_close larger $noise [tcl::mathfunc::max {*}$totals] 1e-15
    # swapping the noise of the two C1 networks changes which range is worse
    set louder {int1_ph1 1e-4 int1_ph2_r0 1e-2 int1_ph2_r1 1e-4 int2_ph1_r0 1e-4 int2_ph1_r1 1e-4}
    lassign [blocks::noise_estimate [unit_branches] $coefficients 27.0 $louder 0.421] noise lines
    set range0 [lindex [blocks::refer_noise $coefficients 1.0 [measure::centre 0] \
        [blocks::noise_sources [unit_branches] 0 27.0 $louder 0.421]] 0]
    expect_close "range 0 louder" $noise $range0 1e-15
    if {[llength $lines] != 20} {
        error "[llength $lines] lines of contributions, expected 20"
    }
}
