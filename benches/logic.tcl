#!/usr/bin/env tclsh
# ===========================================================================
# logic.tcl: control logic benches in Icarus
# ===========================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model_run.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl  [file join $root rtl venbpsd_ctrl.sv]

    # The loop model is ideal apart from clipping at 2 FS (swing 0.421 V per
    # side with k = 0.421). The ideal loop reaches 1.66 FS at fs/6 in the
    # loop bench, so the clip acts only in the overload bursts. The OTA block
    # runs give a swing near 0.6 V per side, and the lower clip makes the
    # recovery from overload a harder test than the circuit needs.
    variable clipping {+swing=0.421 +k=0.421}
}

# iverilog is expected to be silent, so any message fails the build
proc logic::compile {workdir top sources} {
    model::require_tool iverilog
    file mkdir $workdir
    set image [file join $workdir $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on $top: $output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog reported on $top: $output"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# The captures of the one line that matches pattern, as decimal numbers
proc logic::summary {output pattern what} {
    set matches {}
    foreach line [split $output \n] {
        set captures [regexp -inline $pattern [string trimright $line \r]]
        if {[llength $captures] > 0} {
            lappend matches [lmap value [lrange $captures 1 end] {scan $value %d}]
        }
    }
    if {[llength $matches] != 1} {
        error "$what: expected one summary line, found [llength $matches]"
    }
    return [lindex $matches 0]
}

# ===========================================================================
# Parsing
# ===========================================================================

proc logic::loop_failures {output} {
    lassign [summary $output {^logic bench: (\d+) checks, (\d+) failed$} "loop bench"] checks failed
    if {$checks == 0} {
        error "loop bench: no checks were made"
    }
    if {$failed > $checks} {
        error "loop bench: $failed failures in $checks checks"
    }
    return $failed
}

proc logic::unknown_outputs {output} {
    lassign [summary $output {^reset test: (\d+) outputs at (\d+) points, (\d+) unknown after reset$} \
                 "reset test"] outputs points unknown
    if {$outputs != 3} {
        error "reset test: $outputs outputs, expected 3"
    }
    if {$points == 0} {
        error "reset test: no points were checked"
    }
    if {$unknown > $outputs} {
        error "reset test: $unknown unknown of $outputs outputs"
    }
    return $unknown
}

# ===========================================================================
# Benches
# ===========================================================================

proc logic::loop_bench {workdir {plusargs {}}} {
    variable root
    variable rtl
    variable clipping
    set image [compile $workdir venbpsd_ctrl_tb \
                   [list [file join $root benches venbpsd_ctrl_tb.sv] \
                        [file join $root model venbpsd_model.sv] $rtl]]
    set output [model::run $image [concat $clipping $plusargs]]
    return [list [loop_failures $output] $output]
}

proc logic::reset_test {workdir} {
    variable root
    variable rtl
    set image [compile $workdir venbpsd_ctrl_reset_tb \
                   [list [file join $root benches venbpsd_ctrl_reset_tb.sv] $rtl]]
    set output [model::run $image {}]
    return [list [unknown_outputs $output] $output]
}

# Each bench prints its figure, or nothing when it cannot run, so that the
# other figure still comes out
proc logic::main {} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)]} {
        set workdir $env(SIGNOFF_DIR)
    } else {
        set workdir [file join $root build logic]
    }

    set status 0
    foreach {bench figure} {loop_bench failures reset_test unknown_outputs} {
        if {[catch {$bench $workdir} result]} {
            puts stderr "$bench: $result"
            set status 1
            continue
        }
        lassign $result value output
        puts [string trimright $output]
        puts "$figure = $value"
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
