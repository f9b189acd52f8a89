# ===========================================================================
# test_svg.tcl: chart points and refused data
# ===========================================================================

source [file join $root tcl svg.tcl]

proc polyline_points {text} {
    set counts {}
    foreach {match points} [regexp -all -inline {<polyline points="([^"]*)"} $text] {
        lappend counts [llength $points]
    }
    return $counts
}

test svg_known_points {
    set line [dict create label "line" x {1 2 3 4 5} y {0.5 -1.0 2.0 0.0 1.5}]
    set dots [dict create label "dots" x {1 3 5} y {0.0 1.0 0.0} style points]
    set panel [dict create title "t" x_label "x" y_label "y" traces [list $line $dots] \
                   marks {{y 0.0 "zero"}} notes {{3 1.0 "peak"}}]
    set text [svg::chart "known" "five and three points" [list $panel]]
    if {[polyline_points $text] ne "5"} {
        error "polylines hold [polyline_points $text] points, expected 5"
    }
    # three data dots and one in the legend
    set dots [regexp -all {<circle [^>]*r="2.6"} $text]
    expect_close "dots" $dots 4 0

    # first and last x land on the plot frame edges
    regexp {<polyline points="([0-9.]+),[^ ]* .* ([0-9.]+),[^"]*"} $text -> first last
    expect_close "left edge" $first [expr {[dict get $svg::margin left]}] 0.05
    expect_close "right edge" $last [expr {800 - [dict get $svg::margin right]}] 0.05

    # two panels side by side, one polyline each
    set text [svg::chart "two" "" [list $panel $panel] 2]
    expect_close "panels" [llength [polyline_points $text]] 2 0
}

test svg_log_axis {
    set trace [dict create label "" x {1e3 1e4 1e5 1e6} y {60 40 20 0}]
    set text [svg::chart "log" "" [list [dict create x_log 1 traces [list $trace]]]]
    foreach label {1k 10k 100k 1M} {
        if {![string match "*>$label</text>*" $text]} {
            error "no tick label $label"
        }
    }
    regexp {<polyline points="([0-9.]+),[^ ]* ([0-9.]+),} $text -> first second
    set step [expr {$second - $first}]
    expect_close "decades evenly spaced" [expr {(800 - 62 - 14) / 3.0}] $step 0.15
    expect_error "zero on a log axis" {svg::chart "log" "" [list [dict create x_log 1 traces \
        [list [dict create label "" x {0 1e3} y {1 2}]]]]} "*log axis*"
}

test svg_bad_data {
    expect_error "empty trace" {svg::chart "e" "" [list [dict create traces \
        [list [dict create label "none" x {} y {}]]]]} "*has 0 x*"
    expect_error "no traces" {svg::chart "e" "" [list [dict create title "bare"]]} "*no traces*"
    expect_error "no panels" {svg::chart "e" "" {}} "*no panels*"
    expect_error "lengths" {svg::chart "e" "" [list [dict create traces \
        [list [dict create label "short" x {1 2 3} y {1 2}]]]]} "*3 x and*"
    expect_error "garbled" {svg::chart "e" "" [list [dict create traces \
        [list [dict create label "text" x {1 2} y {1 abc}]]]]} "*holds abc*"
    expect_error "note side" {svg::chart "e" "" [list [dict create notes {{1 1 "n" up}} traces \
        [list [dict create label "" x {1 2} y {1 2}]]]]} "*note side*"
}
