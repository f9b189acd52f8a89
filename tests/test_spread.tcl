# ===========================================================================
# test_spread.tcl: mismatch sample statistics
# ===========================================================================

test spread_known_answer {
    lassign [measure::spread {1.0 2.0 3.0 4.0}] count mean sigma low high
    expect_close count $count 4 0
    expect_close mean $mean 2.5 1e-12
    expect_close sigma $sigma 1.2909944487 1e-9
    expect_close low $low 1.0 0
    expect_close high $high 4.0 0
}

test spread_worst_both_orders {
    lassign [measure::spread {0.46 0.21}] count mean sigma low high
    expect_close "high, first" $high 0.46 0
    lassign [measure::spread {0.21 0.46}] count mean sigma low high
    expect_close "high, last" $high 0.46 0
    expect_close "low, first" $low 0.21 0
}

test spread_bad_inputs {
    expect_error "one value" {measure::spread {0.3}} "*at least two*"
    expect_error "empty" {measure::spread {}} "*at least two*"
    expect_error "garbled" {measure::spread {0.3 x}} "*"
}

test values_csv_rows {
    set rows [measure::read_values_csv [file join $cases values_rows.csv]]
    expect_close "mismatch count" [llength [dict get $rows ring_fs6_mismatch]] 3 0
    expect_close "third sample" [lindex [dict get $rows ring_fs6_mismatch] 2] 0.40 0
    expect_close "nominal" [dict get $rows ring_fs4] 0.38 0
}

test values_csv_bad_inputs {
    expect_error "nan" {measure::read_values_csv [file join $cases values_nan.csv]} "*not a figure*"
    expect_error "header" {measure::read_values_csv [file join $cases values_garbled.csv]} "*header*"
    expect_error "empty" {measure::read_values_csv [file join $cases empty.txt]} "*header*"
    expect_error "missing" {measure::read_values_csv [file join $cases no_such_file.csv]} "*"
}
