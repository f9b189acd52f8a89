# ===========================================================================
# test_readers.tcl: wrdata and column readers, interpolation
# ===========================================================================

test read_wrdata_header {
    lassign [measure::read_wrdata [file join $cases wrdata_supply.txt] 4] \
        names time vdd idd vref iref
    if {$names ne {v(vdd) i(vdd) v(vref) i(vref)}} {
        error "names are $names"
    }
    expect_close rows [llength $time] 5 0
    expect_close "last time" [lindex $time end] 2e-6 1e-18
    expect_close "i(vdd) at row 4" [lindex $idd 3] -3e-3 1e-15
    expect_close "v(vref) at row 1" [lindex $vref 0] 0.9 1e-15
}

test read_wrdata_plain {
    lassign [measure::read_wrdata [file join $cases wrdata_ramp.txt] 1] names time ramp
    if {$names ne ""} {
        error "plain file gave names $names"
    }
    expect_close "third value" [lindex $ramp 2] 0.5 1e-15
}

test read_wrdata_bad_inputs {
    expect_error missing {measure::read_wrdata [file join $cases no_such_file.txt] 1} "cannot read*"
    expect_error empty {measure::read_wrdata [file join $cases empty.txt] 1} "*empty*"
    expect_error garbled {measure::read_wrdata [file join $cases wrdata_garbled.txt] 1} "*not a number*"
    expect_error nan {measure::read_wrdata [file join $cases wrdata_nan.txt] 1} "*not a number*"
    expect_error "short row" {measure::read_wrdata [file join $cases wrdata_short_row.txt] 1} "*1 fields, expected 2*"
    expect_error "vector count" {measure::read_wrdata [file join $cases wrdata_supply.txt] 2} "*8 fields, expected 4*"
    expect_error "time columns" {measure::read_wrdata [file join $cases wrdata_time_mismatch.txt] 2} "*differs*"
    expect_error "time order" {measure::read_wrdata [file join $cases wrdata_time_backwards.txt] 1} "*backwards*"
}

test read_sequence_bad_inputs {
    expect_close "third input" [lindex [measure::read_sequence [file join $cases u_short.txt]] 2] 0.3 1e-15
    expect_error garbled {measure::read_sequence [file join $cases u_garbled.txt]} "*line 3*not a number*"
    expect_error empty {measure::read_sequence [file join $cases empty.txt]} "*empty*"
    expect_error "two columns" {measure::read_sequence [file join $cases wrdata_ramp.txt]} "*expected 1*"
}

test sample_interpolation {
    lassign [measure::read_wrdata [file join $cases wrdata_ramp.txt] 1] names time ramp
    set values [measure::sample $time $ramp {0.5e-9 2e-9 3.5e-9 4e-9 0}]
    foreach value $values expected {0.05 0.3 0.45 0.4 0.0} {
        expect_close sample $value $expected 1e-12
    }
    expect_error early {measure::sample $time $ramp {-1e-12}} "*outside*"
    expect_error late {measure::sample $time $ramp {4.1e-9}} "*outside*"
}

test crossings_edges {
    set time   {0 1 2 3 4 5 6}
    set values {0 1 0 1 0 1 0}
    set rising [measure::crossings $time $values 0.25 rising]
    set falling [measure::crossings $time $values 0.25 falling]
    foreach value $rising expected {0.25 2.25 4.25} {
        expect_close "rising edge" $value $expected 1e-12
    }
    foreach value $falling expected {1.75 3.75 5.75} {
        expect_close "falling edge" $value $expected 1e-12
    }
    expect_close "rising count" [llength $rising] 3 0
    expect_close "falling count" [llength $falling] 3 0
    expect_error "bad edge" {measure::crossings $time $values 0.5 both} "*rising or falling*"
    expect_error "short waveform" {measure::crossings {0} {1} 0.5 rising} "*two points*"
}

test peak_abs_window {
    set time {0.0 1.0 2.0 3.0 4.0}
    expect_close "whole" [measure::peak_abs $time {0.1 -0.5 0.3 0.2 -0.1} 0.0] 0.5 1e-12
    expect_close "after the peak" [measure::peak_abs $time {0.1 -0.5 0.3 0.2 -0.1} 1.5] 0.3 1e-12
    expect_close "negative last" [measure::peak_abs $time {0.1 0.2 0.3 0.2 -0.4} 0.0] 0.4 1e-12
    expect_close "positive last" [measure::peak_abs $time {0.1 -0.2 -0.3 -0.2 0.4} 0.0] 0.4 1e-12
}

test peak_abs_bad_inputs {
    expect_error "lengths" {measure::peak_abs {0.0 1.0} {0.1} 0.0} "*equal lengths*"
    expect_error "late start" {measure::peak_abs {0.0 1.0} {0.1 0.2} 2.0} "*after the waveform ends*"
    expect_error "garbled" {measure::peak_abs {0.0 1.0} {0.1 abc} 0.0} "*"
}
