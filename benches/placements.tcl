#!/usr/bin/env tclsh
# ===========================================================================
# placements.tcl: model SNDR over 16 tone placements per range
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: placements.tcl PARAMS"
    exit 2
}
set path   [lindex $argv 0]
set params [model::read_params $path]
set work   [file join $root build placements]
set count  65536
set level  $figures::sndr_level

puts "parameter file $path, $count points, $level dBFS, prime bins nearest the centre at 30 kHz or more"
puts ""
puts [format "%-6s  %-6s  %-10s  %-9s" range bin "offset kHz" "SNDR dB"]
foreach range {0 1} {
    set centre [expr {[measure::centre $range] * $count}]
    set worst Inf
    foreach bin [figures::placement_bins $range $count 16 30e3] {
        set sndr [figures::sndr_run $work $range $params $level $bin $count]
        set offset [expr {($bin - $centre) * $figures::fs / $count / 1e3}]
        puts [format "%-6d  %-6d  %+10.1f  %9.2f" $range $bin $offset $sndr]
        set worst [expr {min($worst, $sndr)}]
    }
    puts [format "range %d lowest SNDR %.2f dB" $range $worst]
}
