# ===========================================================================
# test_gates.tcl: gate netlist to SPICE converter
# ===========================================================================

source [file join $root tcl gates_spice.tcl]

proc gates_case {netlist {library gates_cells.spice} args} {
    global cases
    return [gates::convert [gates::read_text [file join $cases $netlist]] \
        [gates::read_text [file join $cases $library]] {*}$args]
}

# Lines of one subcircuit, by name
proc subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [regexp "^\\.ends" $line]} {
            break
        }
    }
    if {[llength $lines] == 0} {
        error "no subcircuit $name"
    }
    return $lines
}

proc parameter {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value]} {
        error "no $key on \"$line\""
    }
    return $value
}

# ---------------------------------------------------------------- known answers
test gates_ports_and_pins {
    set text [gates_case gates_small.v gates_cells.spice -ports {A B CLK Y Q}]
    set top [subckt_lines $text small]
    if {[lindex $top 0] ne ".subckt small A B CLK Y Q VDD VSS"} {
        error "header is \"[lindex $top 0]\""
    }
    set rows [lsearch -all -inline -regexp $top {^x}]
    foreach expected {
        "x_1_ A VSS VSS VDD VDD n_0_ case__inv"
        "xgate_nand n_0_ state_0_ VSS VSS VDD VDD Y case__nand2"
        "xstate_0___DFF_P_ CLK B VSS VSS VDD VDD state_0_ case__dff"
        "x_2_ VSS VSS VDD VDD n_hi_ n_2__LO case__tie"
        "x_3_ B n_hi_ VSS VSS VDD VDD Q case__and2"
    } {
        if {$expected ni $rows} {
            error "no row \"$expected\" in {$rows}"
        }
    }
    if {[llength $rows] != 5} {
        error "[llength $rows] instance rows, expected 5"
    }
}

test gates_cells_pulled {
    set text [gates_case gates_small.v]
    set cells [lsort [lmap line [lsearch -all -inline -regexp [split $text \n] {^\.subckt }] {lindex $line 1}]]
    if {$cells ne {case__and2 case__dff case__inv case__nand2 case__tie small}} {
        error "subcircuits are $cells"
    }
}

test gates_junction_estimate {
    set text [gates_case gates_small.v]
    set inverter [subckt_lines $text case__inv]
    expect_close "ad of 0.42 um" [parameter [lindex $inverter 1] ad] 0.1218 1e-9
    expect_close "ps of 0.42 um" [parameter [lindex $inverter 1] ps] 1.42 1e-9
    expect_close "as of 1 um" [parameter [lindex $inverter 2] as] 0.29 1e-9
    expect_close "pd of 1 um" [parameter [lindex $inverter 2] pd] 2.58 1e-9

    # a continued line is joined, a given area is kept
    set nand [subckt_lines $text case__nand2]
    expect_close "ad of a joined line" [parameter [lindex $nand 4] ad] 0.1885 1e-9
    set and [subckt_lines $text case__and2]
    if {[regexp -all {ad=} [lindex $and 1]] != 1 || [parameter [lindex $and 1] ad] != 0.5} {
        error "given ad changed: [lindex $and 1]"
    }
    set tie [subckt_lines $text case__tie]
    if {[regexp {ad=} [join $tie]]} {
        error "resistor got junctions: $tie"
    }
}

test gates_wire_loads {
    set text [gates_case gates_small.v]
    set loads [lsort [lsearch -all -inline -regexp [subckt_lines $text small] {^cw}]]
    set expected [lsort {
        "cwQ Q VSS 20f" "cwY Y VSS 20f" "cwn_0_ n_0_ VSS 3f"
        "cwn_hi_ n_hi_ VSS 3f" "cwstate_0_ state_0_ VSS 3f"
    }]
    if {$loads ne $expected} {
        error "wire loads are {$loads}"
    }
    set loads [lsearch -all -inline -regexp [split [gates_case gates_small.v gates_cells.spice \
        -internal_load 5f -output_load 40f] \n] {^cw(Y|n_0_) }]
    if {$loads ne {{cwY Y VSS 40f} {cwn_0_ n_0_ VSS 5f}}} {
        error "chosen loads give {$loads}"
    }
}

test gates_kit_cells {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [gates_case gates_kit.v $kit]
    foreach {cell devices} {sky130_fd_sc_hd__inv_1 2 sky130_fd_sc_hd__nand2_1 4 sky130_fd_sc_hd__conb_1 2} {
        set count [llength [lsearch -all -regexp [subckt_lines $text $cell] {^X}]]
        if {$count != $devices} {
            error "$cell has $count devices, expected $devices"
        }
    }
    set transistors [lsearch -all -inline -regexp [split $text \n] {^X.*fet}]
    if {[llength $transistors] != 6} {
        error "[llength $transistors] transistors, expected 6"
    }
    foreach line $transistors {
        foreach key {ad as pd ps} {
            parameter $line $key
        }
    }
}

# ---------------------------------------------------------------- bad inputs
test gates_bad_inputs {
    expect_error missing {gates_case no_such_netlist.v} "cannot read*"
    expect_error empty {gates_case empty.txt} "*empty*"
    expect_error garbled {gates_case gates_garbled.v} "*expected*"
    expect_error "unknown cell" {gates_case gates_unknown_cell.v} "unknown cell case__xor2*"
    expect_error "unknown pin" {gates_case gates_unknown_pin.v} "*has no pin Z*"
    expect_error "open input" {gates_case gates_open_input.v} "input B of instance _1_*"
    expect_error constant {gates_case gates_constant.v} "*constant*"
    expect_error "port order" {gates_case gates_small.v gates_cells.spice -ports {A B CLK Y}} "*expected {A B CLK Y}*"
    expect_error "unknown option" {gates_case gates_small.v gates_cells.spice -load 3f} "unknown option -load"
    expect_error "no cells" {gates_case gates_small.v gates_no_cells.spice} "no subcircuits*"
    expect_error "bad width" {gates_case gates_small.v gates_bad_width.spice} "*not a SPICE number*"
}

test gates_command_fails {
    set output [file join $work gates_unknown.spice]
    file delete -force $output
    set status [catch {exec tclsh [file join $root tcl gates_spice.tcl] \
        [file join $cases gates_unknown_cell.v] [file join $cases gates_cells.spice] $output} message]
    if {$status == 0} {
        error "command passed: $message"
    }
    if {[file exists $output] || [file exists $output.tmp]} {
        error "a failed run left $output"
    }
}
