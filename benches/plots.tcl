#!/usr/bin/env tclsh
# ===========================================================================
# plots.tcl: datasheet plots from the typical-corner runs
# ===========================================================================
#
# tclsh benches/plots.tcl RUNS DOC
# RUNS holds the signoff sim folders of make plots (mod, ota, ring, model),
# and the PNG files are written to DOC.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_figures.tcl]
source [file join $root tcl svg.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plots.tcl RUNS DOC"
    exit 2
}
lassign $argv runs doc
set work [file join $runs work]
file mkdir $work

set fs 30e6
set ranges {0 1}
set range_names {0 "RANGE = 0, fs/6" 1 "RANGE = 1, fs/4"}

# ===========================================================================
# Run folders
# ===========================================================================

proc run_folder {runs bench corner} {
    set folder [file join $runs $bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder, see [file join $runs $bench.log]"
    }
    return $folder
}

# Supply of a run, from the .param line signoff writes into the deck
proc run_vdd {folder} {
    set text [read_text [file join $folder run.sp]]
    if {![regexp -line {^\.param vdd=([0-9.]+)\s*$} $text -> vdd]} {
        error "no .param vdd line in [file join $folder run.sp]"
    }
    return $vdd
}

# Run a bench's own post-processing on a folder and return some of its
# variables, so that the plots take the samples exactly as the bench does
proc post_variables {script folder range names} {
    global root
    set ::env(SIGNOFF_DIR)   $folder
    set ::env(SIGNOFF_RANGE) $range
    set ::env(SIGNOFF_VDD)   [run_vdd $folder]
    set child [interp create]
    try {
        $child eval [list cd $root]
        $child eval [list source [file join $root benches $script]]
        set result {}
        foreach name $names {
            dict set result $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $result
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A "name = value" figure printed into a run log
proc log_figure {path name} {
    set text [read_text $path]
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in $path"
    }
    return $value
}

proc write_plot {doc name svg} {
    set svg_path [file join $::work $name.svg]
    set png_path [file join $doc $name.png]
    svg::write $svg_path $svg
    svg::png $svg_path $png_path
    puts [format "wrote %s (%.1f kB)" $png_path [expr {[file size $png_path] / 1024.0}]]
}

set params_path [file join [run_folder $runs model tt] model_params.txt]
set params [model::read_params $params_path]

# ===========================================================================
# Output spectrum
# ===========================================================================

puts "---------------- output spectrum, mod bench at tt"
set record 256
set panels {}
foreach range $ranges {
    set folder [run_folder $runs mod tt_range_$range]
    puts "mod_post.tcl on $folder:"
    set post [post_variables mod_post.tcl $folder $range {u y bin}]
    dict with post {}

    set model_run [model::simulate [file join $work spectrum$range] -range $range -blocks $params -u $u]
    set model_y [dict get $model_run y]

    set frequency {}
    for {set k 0} {$k <= $record / 2} {incr k} {
        lappend frequency [expr {$k * $fs / $record / 1e6}]
    }
    set circuit_db [measure::spectrum_db [measure::last $y $record]]
    set model_db   [measure::spectrum_db [measure::last $model_y $record]]
    set circuit_tone [lindex $circuit_db $bin]
    set model_tone   [lindex $model_db $bin]
    puts [format "range %d: tone at bin %d (%.3f MHz) %.2f dBFS extracted, %.2f dBFS model" \
              $range $bin [lindex $frequency $bin] $circuit_tone $model_tone]

    set centre [expr {[measure::centre $range] * $fs / 1e6}]
    lappend panels [dict create \
        title [dict get $range_names $range] \
        x_label "Frequency (MHz)" y_label "dBFS" \
        x_range {0 15} y_range {-80 0} \
        traces [list [dict create label "extracted" x $frequency y $circuit_db] \
                     [dict create label "model, tt blocks" x $frequency y $model_db]] \
        marks [list [list x $centre [expr {$range ? "fs/4" : "fs/6"}]]] \
        notes [list [list [lindex $frequency $bin] $circuit_tone [format "%.1f dBFS" $circuit_tone] left]]]
}
write_plot $doc spectrum [svg::chart \
    "Output spectrum with a -6 dBFS tone, mod bench at tt" \
    "extracted resonator and OTA, other cells schematic, model on the same input, last 256 of 320 cycles, rectangular window" \
    $panels 2]

# ===========================================================================
# SNDR against input level
# ===========================================================================

puts "---------------- SNDR in 200 kHz against input level, model at tt"
set levels {}
for {set level -60} {$level <= 0} {incr level 3} {
    lappend levels [expr {double($level)}]
}
set model_log [file join [run_folder $runs model tt] command.log]
set traces {}
set notes {}
foreach range $ranges tag {fs6 fs4} side {below left} {
    set sndrs [figures::sndr_sweep [file join $work sweep$range] $range $params $levels]
    set at_row [figures::sweep_at $levels $sndrs $figures::sndr_level]
    set bench [log_figure $model_log sndr_${tag}_db]
    puts [format "range %d: %s dB at %s dBFS" $range \
              [join [lmap value $sndrs {format %.1f $value}] /] [join [lmap value $levels {format %g $value}] /]]
    puts [format "range %d: %.2f dB at -6 dBFS, model bench printed %.2f dB" $range $at_row $bench]
    lappend traces [dict create label [dict get $range_names $range] x $levels y $sndrs]
    lappend notes [list $figures::sndr_level $at_row [format "%.1f dB" $at_row] $side]
}
write_plot $doc sndr_level [svg::chart \
    "SNDR in 200 kHz against input level, model at tt" \
    "block figures of the model bench at tt, 16,384 points after 2,048 cycles, Blackman-Harris window" \
    [list [dict create \
        x_label "Input level (dBFS)" y_label "SNDR (dB)" \
        x_range {-60 0} y_range {-30 70} traces $traces notes $notes \
        marks {{y 46.0 "46 dB at -6 dBFS"} {x -6.0 ""}}]]]

# ===========================================================================
# OTA loop gain
# ===========================================================================

puts "---------------- OTA differential loop gain, ota bench at tt"
set network_names {
    "INT1, PH1" "INT1, PH2 at fs/6" "INT1, PH2 at fs/4" "INT2, PH1 at fs/6" "INT2, PH1 at fs/4"
    "INT2 hold" "adder tracking" "adder hold, gap" "adder hold, PH1 before reset"
    "INT1 in the gap" "INT2 in the gap"}
set folder [run_folder $runs ota tt]
set printed [lmap {match value} [regexp -all -line -inline {^pm_deg = (\S+)$} \
                 [read_text [file join $folder run.log]]] {set value}]
if {[llength $printed] != [llength $network_names]} {
    error "[llength $printed] pm_deg lines in [file join $folder run.log], expected [llength $network_names]"
}
set margins {}
set loops {}
for {set network 0} {$network < [llength $network_names]} {incr network} {
    lassign [measure::read_wrdata [file join $folder ota_loop_$network.txt] 2] names frequency magnitude margin
    lassign [measure::crossover $frequency $magnitude $margin] crossover phase_margin
    lappend margins [list $network $phase_margin]
    dict set loops $network [list $frequency $magnitude $margin $crossover $phase_margin]
    puts [format "network %2d %-30s crossover %6.1f MHz, margin %.2f deg (deck %.2f)" $network \
              [lindex $network_names $network] [expr {$crossover / 1e6}] $phase_margin [lindex $printed $network]]
}
lassign [measure::lowest $margins] worst
lassign [dict get $loops $worst] frequency magnitude margin crossover phase_margin
puts [format "worst margin: network %d, %.2f deg at %.1f MHz" $worst $phase_margin [expr {$crossover / 1e6}]]

set gain_db [lmap value $magnitude {expr {20.0 * log10($value)}}]
set mark [list x $crossover [format "%.0f MHz" [expr {$crossover / 1e6}]]]
write_plot $doc ota_loop [svg::chart \
    "OTA differential loop gain, network $worst ([lindex $network_names $worst])" \
    "ota bench at tt, extracted OTA, double injection, the network with the lowest phase margin at tt" \
    [list [dict create \
              x_label "" y_label "Gain (dB)" x_log 1 x_range {1e3 2e10} y_range {-60 100} \
              traces [list [dict create label "" x $frequency y $gain_db]] \
              marks [list {y 0.0 ""} $mark]] \
          [dict create \
              x_label "Frequency (Hz)" y_label "180 + phase (deg)" x_log 1 x_range {1e3 2e10} y_range {-180 180} \
              traces [list [dict create label "" x $frequency y $margin colour #c03020]] \
              marks [list $mark] \
              notes [list [list $crossover $phase_margin [format "margin %.1f deg" $phase_margin]]]]] \
    1]

# ===========================================================================
# Resonator ringing
# ===========================================================================

puts "---------------- resonator ringing, ring bench at tt"
set panels {}
foreach range $ranges {
    set folder [run_folder $runs ring tt_range_$range]
    puts "ring_post.tcl on $folder:"
    set post [post_variables ring_post.tcl $folder $range {x1 frequency radius error_pct}]
    dict with post {}

    set wave [measure::ring_wave $x1]
    set cycles {}
    for {set n 0} {$n < [llength $x1]} {incr n} {
        lappend cycles $n
    }
    set fine {}
    set curve {}
    for {set step 0} {$step <= 8 * ([llength $x1] - 1)} {incr step} {
        lappend fine [expr {$step / 8.0}]
        lappend curve [expr {1e3 * [measure::ring_wave_at $wave [expr {$step / 8.0}]]}]
    }
    set samples [lmap value $x1 {expr {1e3 * $value}}]
    set peak [tcl::mathfunc::max {*}[lmap value $curve {expr {abs($value)}}]]
    puts [format "range %d: %.6f fs, error %.3f %% from %s, radius %.5f, %d samples" $range \
              $frequency $error_pct [expr {$range ? "fs/4" : "fs/6"}] $radius [llength $x1]]
    lappend panels [dict create \
        title [format "%s: %.5f fs, error %.2f %%" [dict get $range_names $range] $frequency $error_pct] \
        x_label "Cycle n" y_label "x1 (mV)" y_range [list [expr {-1.1 * $peak}] [expr {1.6 * $peak}]] \
        traces [list [dict create label "damped sinusoid fit" x $fine y $curve colour #7a7a7a] \
                     [dict create label "x1(n), end of PH2" x $cycles y $samples style points colour #1f5fa8]]]
}
write_plot $doc ringing [svg::chart \
    "Resonator ringing after a one-cycle kick, ring bench at tt" \
    "extracted resonator and OTA, other cells schematic, sinusoid on the poles of the bench's own fit" \
    $panels 2]

file delete -force $work
