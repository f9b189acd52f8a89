# ===========================================================================
# test_logic.tcl: control logic benches and their summary lines
# ===========================================================================

source [file join $root benches logic.tcl]

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- loop bench summary
test logic_failures_known {
    expect_close "clean run" [logic::loop_failures [case_text logic_bench.log]] 0 0
    expect_close "faulty run" [logic::loop_failures [case_text logic_bench_failed.log]] 142 0
}

test logic_failures_bad_output {
    expect_error garbled {logic::loop_failures [case_text logic_bench_garbled.log]} "*found 0*"
    expect_error cut {logic::loop_failures [case_text logic_bench_cut.log]} "*found 0*"
    expect_error twice {logic::loop_failures [case_text logic_bench_twice.log]} "*found 2*"
    expect_error "no checks" {logic::loop_failures [case_text logic_bench_no_checks.log]} "*no checks*"
    expect_error empty {logic::loop_failures [case_text empty.txt]} "*found 0*"
    expect_error "reset output" {logic::loop_failures [case_text logic_reset.log]} "*found 0*"
}

# ---------------------------------------------------------------- reset test summary
test logic_unknown_outputs_known {
    expect_close "clean run" [logic::unknown_outputs [case_text logic_reset.log]] 0 0
    expect_close "two unknown" [logic::unknown_outputs [case_text logic_reset_unknown.log]] 2 0
}

test logic_unknown_outputs_bad_output {
    expect_error garbled {logic::unknown_outputs [case_text logic_reset_garbled.log]} "*found 0*"
    expect_error "more than the outputs" {logic::unknown_outputs [case_text logic_reset_range.log]} "*4 unknown of 3*"
    expect_error empty {logic::unknown_outputs [case_text empty.txt]} "*found 0*"
    expect_error "loop output" {logic::unknown_outputs [case_text logic_bench.log]} "*found 0*"
}

# ---------------------------------------------------------------- runs
test logic_loop_bench_clean {
    global work
    lassign [logic::loop_bench [file join $work logic]] failures
    expect_close failures $failures 0 0
}

# Without the integrator reset some changes into fs/4 leave the states
# beyond the bound, so the state check must fail
test logic_loop_bench_without_reset {
    global work
    lassign [logic::loop_bench [file join $work logic] +no_integrator_reset] failures
    if {$failures < 1} {
        error "the state check passed with the integrator reset cut off"
    }
}

test logic_bad_runs {
    global work root
    expect_error "missing source" {
        logic::compile [file join $work logic] venbpsd_ctrl_reset_tb \
            [list [file join $root benches no_such_bench.sv]]
    } "iverilog failed*"
    set image [logic::compile [file join $work logic] venbpsd_ctrl_tb \
                   [list [file join $root benches venbpsd_ctrl_tb.sv] \
                        [file join $root model venbpsd_model.sv] $logic::rtl]]
    expect_error "no clipping" {model::run $image {}} "vvp failed*clipping*"
    expect_error "garbled swing" {model::run $image {+swing=abc +k=0.421}} "vvp reported: WARNING*"
}

# The script prints both figures, and neither when the tools are missing
test logic_script_figures {
    global work root
    set saved {}
    foreach name {PATH SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_DIR) [file join $work logic_script]
    file mkdir $::env(SIGNOFF_DIR)
    set tclsh [info nameofexecutable]
    try {
        set output [exec $tclsh [file join $root benches logic.tcl] 2>@1]
        set figures [regexp -all -inline -line {^\w+ = .*$} $output]
        if {$figures ne {{failures = 0} {unknown_outputs = 0}}} {
            error "figures are $figures"
        }
        set ::env(PATH) [file join $work no_tools]
        if {![catch {exec $tclsh [file join $root benches logic.tcl] 2>@1} output]} {
            error "the script passed without iverilog: $output"
        }
        if {[regexp -line {^\w+ = } $output]} {
            error "the script printed a figure without iverilog: $output"
        }
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}
