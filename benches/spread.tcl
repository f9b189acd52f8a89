#!/usr/bin/env tclsh
# ===========================================================================
# spread.tcl: mismatch spread of every sampled row
# ===========================================================================

source [file join [pwd] tcl measure.tcl]

set rows [measure::read_values_csv [lindex $argv 0]]
set found 0
puts [format "%-20s %7s %9s %9s %9s %9s" row samples mean sigma lowest highest]
dict for {row values} $rows {
    if {![string match *_mismatch $row]} continue
    lassign [measure::spread $values] count mean sigma low high
    puts [format "%-20s %7d %9.4f %9.4f %9.4f %9.4f" $row $count $mean $sigma $low $high]
    incr found
}
if {$found == 0} {
    error "no sampled row in [lindex $argv 0]"
}
