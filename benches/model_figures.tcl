#!/usr/bin/env tclsh
# ===========================================================================
# model_figures.tcl: model figures from one parameter file
# ===========================================================================
#
# tclsh benches/model_figures.tcl ?-ideal? ?PARAMS?
# PARAMS defaults to $SIGNOFF_DIR/model_params.txt. With -ideal the loop
# runs without block figures, and PARAMS gives only the transistor ringing.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_figures.tcl]

set ideal 0
if {[lindex $argv 0] eq "-ideal"} {
    set ideal 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 1} {
    puts stderr "usage: model_figures.tcl ?-ideal? ?PARAMS?"
    exit 2
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) model_params.txt]
} else {
    puts stderr "no parameter file given and SIGNOFF_DIR is not set"
    exit 2
}
# one work folder per run, so that runs side by side never share files
set tag [file rootname [file tail $path]][expr {$ideal ? "_ideal" : ""}]_[pid]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) model_work $tag]
} else {
    set work [file join $root build model_figures $tag]
}

set start [clock milliseconds]
set params [model::read_params $path]
set blocks [expr {$ideal ? {} : $params}]
puts "parameter file $path[expr {$ideal ? ", ideal loop" : ""}]"

# ---------------------------------------------------------------- ringing
set pairs {}
foreach range {0 1} {
    lassign [figures::ring_run [file join $work ring$range] $range $blocks] frequency radius
    set transistor [dict get $params ring_r$range]
    lappend pairs [list $frequency $transistor]
    puts [format "ring range %d: model %.6f fs (radius %.5f), transistor %.6f fs" \
              $range $frequency $radius $transistor]
}
set ring_error [figures::ring_error_pct $pairs]

# ---------------------------------------------------------------- SNDR, DR, IM3
foreach range {0 1} tag {fs6 fs4} {
    set bin [figures::tone_bin $range]
    set sndr($tag) [figures::sndr_run [file join $work sndr$range] $range $blocks $figures::sndr_level]
    lassign [figures::dr_run [file join $work dr$range] $range $blocks] dr($tag) sweep
    set im3($tag) [figures::im3_run [file join $work im3$range] $range $blocks]
    puts [format "range %d: tone bin %d of %d, sweep SNDR %s dB at %s dBFS" $range $bin \
              $figures::record [join [lmap value $sweep {format %.1f $value}] /] \
              [join $figures::dr_levels /]]
}

file delete -force $work
puts [format "model runs took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
puts [format "ring_err_pct = %.4f" $ring_error]
puts [format "sndr_fs6_db = %.2f" $sndr(fs6)]
puts [format "sndr_fs4_db = %.2f" $sndr(fs4)]
puts [format "dr_fs6_db = %.2f" $dr(fs6)]
puts [format "dr_fs4_db = %.2f" $dr(fs4)]
puts [format "im3_fs6_dbc = %.2f" $im3(fs6)]
puts [format "im3_fs4_dbc = %.2f" $im3(fs4)]
