# ===========================================================================
# final.tcl: timing and route checks of the final database
# ===========================================================================

foreach name {FINAL_ODB CORNER CORNER_LIB SDC_FILE RCX_RULES REPORT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "final.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(CORNER)
set report [file join $::env(REPORT_DIR) timing_$corner.rpt]

# ---------------------------------------------------------------- design
read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The SDC carries the same derates for the flow's repairs. They are set
# again here so that the figures never hang on an edit of the SDC.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# ---------------------------------------------------------------- timing
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {kind value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "final.tcl: no $kind slack at the $corner corner ($value)"
        exit 1
    }
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts [format "corner %s setup_slack_ns %.4f" $corner $setup]
puts [format "corner %s hold_slack_ns %.4f" $corner $hold]

# ---------------------------------------------------------------- antennas and unrouted nets
if {[info exists ::env(ROUTE_CHECKS)] && $::env(ROUTE_CHECKS)} {
    set block [ord::get_db_block]
    set antenna_nets [check_antennas -report_file [file join $::env(REPORT_DIR) antennas.rpt]]
    if {![string is integer -strict $antenna_nets]} {
        puts stderr "final.tcl: check_antennas gave no count ($antenna_nets)"
        exit 1
    }

    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
            continue
        }
        set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terms > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted net [$net getName]"
            incr unrouted
        }
    }

    # logic cells only, without taps and fillers
    set cells 0
    foreach instance [$block getInsts] {
        if {![string match {*__tap*} [[$instance getMaster] getName]]
                && ![string match {*__fill*} [[$instance getMaster] getName]]
                && ![string match {*__decap*} [[$instance getMaster] getName]]} {
            incr cells
        }
    }
    set die [$block getDieArea]
    set scale [$block getDbUnitsPerMicron]

    puts "antenna_nets $antenna_nets"
    puts "unrouted_nets $unrouted"
    puts "cells $cells"
    puts [format "die_um %.2f %.2f" [expr {[$die dx] / double($scale)}] [expr {[$die dy] / double($scale)}]]
}
