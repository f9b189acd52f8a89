# ===========================================================================
# svg.tcl: line charts as SVG, converted with ImageMagick
# ===========================================================================

package require Tcl 8.6

namespace eval svg {
    variable colours {#1f5fa8 #c03020 #2a8a3a #7a4fa0}
    variable font    "DejaVu Sans"
    variable margin  {left 62 right 14 top 24 bottom 42}
}

# ===========================================================================
# Axes
# ===========================================================================

# Lowest and highest value of every trace on one axis (x or y)
proc svg::data_range {traces axis} {
    set low Inf
    set high -Inf
    foreach trace $traces {
        foreach value [dict get $trace $axis] {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "no data on the $axis axis"
    }
    if {$high == $low} {
        set low [expr {$low - 1.0}]
        set high [expr {$high + 1.0}]
    }
    if {$axis eq "y"} {
        set pad [expr {0.05 * ($high - $low)}]
        return [list [expr {$low - $pad}] [expr {$high + $pad}]]
    }
    return [list $low $high]
}

# A 1, 2 or 5 step giving about six ticks over the span
proc svg::tick_step {low high} {
    set raw [expr {($high - $low) / 6.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

proc svg::ticks {low high log} {
    set ticks {}
    if {$log} {
        for {set power [expr {int(ceil(log10($low) - 1e-9))}]} {10.0 ** $power <= $high * (1 + 1e-9)} {incr power} {
            lappend ticks [expr {10.0 ** $power}]
        }
        return $ticks
    }
    set step [tick_step $low $high]
    for {set k [expr {int(ceil($low / $step - 1e-9))}]} {$k * $step <= $high + 1e-9 * $step} {incr k} {
        lappend ticks [expr {$k * $step}]
    }
    return $ticks
}

proc svg::tick_label {value log} {
    if {$log} {
        foreach {scale suffix} {1e9 G 1e6 M 1e3 k 1 {}} {
            if {$value >= $scale * 0.999} {
                return "[format %g [expr {round($value / $scale)}]]$suffix"
            }
        }
        return [format %g $value]
    }
    if {abs($value) < 1e-12} {
        return 0
    }
    return [format %g $value]
}

# Map a value to pixels, clamped to the axis range
proc svg::scale {value low high log from to} {
    if {$log} {
        if {$value <= 0.0} {
            error "value $value on a log axis"
        }
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    set value [expr {min(max($value, $low), $high)}]
    return [expr {$from + ($to - $from) * ($value - $low) / ($high - $low)}]
}

# ===========================================================================
# Drawing
# ===========================================================================

proc svg::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc svg::text {x y size anchor text {colour #000000}} {
    variable font
    return [format {<text x="%.1f" y="%.1f" font-family="%s" font-size="%d" fill="%s" text-anchor="%s">%s</text>} \
                $x $y $font $size $colour $anchor [escape $text]]
}

# ImageMagick's own renderer draws no stroke on an unfilled shape unless
# stroke-opacity is given, so every line carries it.
proc svg::line {x1 y1 x2 y2 colour {width 1} {dashed 0}} {
    set dash [expr {$dashed ? { stroke-dasharray="5,4"} : ""}]
    return [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" stroke-opacity="1" stroke-width="%g"%s/>} \
                $x1 $y1 $x2 $y2 $colour $width $dash]
}

proc svg::polyline {points colour} {
    set pairs [lmap {x y} $points {format %.1f,%.1f $x $y}]
    return [format {<polyline points="%s" fill="none" stroke="%s" stroke-opacity="1" stroke-width="1.6"/>} \
                [join $pairs " "] $colour]
}

proc svg::dot {x y colour} {
    return [format {<circle cx="%.1f" cy="%.1f" r="2.6" fill="%s"/>} $x $y $colour]
}

# One panel in the box left, top, right, bottom. Keys of the panel dict:
#   title, x_label, y_label, x_log, x_range, y_range
#   traces   {label x y ?style line|points? ?colour?} ...
#   marks    {axis x|y value label} ..., dashed reference lines
#   notes    {x y label ?right|left|below?} ..., a dot with its label
proc svg::panel {panel left top right bottom} {
    variable colours
    variable margin
    set panel [dict merge {title "" x_label "" y_label "" x_log 0 x_range {} y_range {}
                           traces {} marks {} notes {}} $panel]
    dict with panel {}
    if {[llength $traces] == 0} {
        error "panel \"$title\" has no traces"
    }
    foreach trace $traces {
        set count [llength [dict get $trace x]]
        if {$count == 0 || $count != [llength [dict get $trace y]]} {
            error "trace \"[dict get $trace label]\" has [llength [dict get $trace x]] x and\
                   [llength [dict get $trace y]] y values"
        }
        foreach value [concat [dict get $trace x] [dict get $trace y]] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "trace \"[dict get $trace label]\" holds $value"
            }
        }
        if {$x_log && [tcl::mathfunc::min {*}[dict get $trace x]] <= 0.0} {
            error "trace \"[dict get $trace label]\" has x at or below zero on a log axis"
        }
    }
    if {$x_range eq ""} {
        set x_range [data_range $traces x]
    }
    if {$y_range eq ""} {
        set y_range [data_range $traces y]
    }
    lassign $x_range x_low x_high
    lassign $y_range y_low y_high

    set x0 [expr {$left + [dict get $margin left]}]
    set x1 [expr {$right - [dict get $margin right]}]
    set y0 [expr {$bottom - [dict get $margin bottom]}]
    set y1 [expr {$top + [dict get $margin top]}]
    set items {}

    # frame, grid and ticks
    lappend items [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="white" stroke="#000000" stroke-opacity="1" stroke-width="1"/>} \
                       $x0 $y1 [expr {$x1 - $x0}] [expr {$y0 - $y1}]]
    foreach tick [ticks $x_low $x_high $x_log] {
        set x [scale $tick $x_low $x_high $x_log $x0 $x1]
        lappend items [line $x $y0 $x $y1 #dddddd] [line $x $y0 $x [expr {$y0 + 4}] #000000]
        lappend items [text $x [expr {$y0 + 16}] 11 middle [tick_label $tick $x_log]]
    }
    foreach tick [ticks $y_low $y_high 0] {
        set y [scale $tick $y_low $y_high 0 $y0 $y1]
        lappend items [line $x0 $y $x1 $y #dddddd] [line [expr {$x0 - 4}] $y $x0 $y #000000]
        lappend items [text [expr {$x0 - 7}] [expr {$y + 4}] 11 end [tick_label $tick 0]]
    }
    lappend items [text [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 34}] 12 middle $x_label]
    lappend items [text [expr {$left + 8}] [expr {$y1 - 8}] 12 start $y_label]
    lappend items [text [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 8}] 12 middle $title]

    # reference lines
    foreach mark $marks {
        lassign $mark axis value label
        if {$axis eq "x"} {
            set x [scale $value $x_low $x_high $x_log $x0 $x1]
            lappend items [line $x $y0 $x $y1 #666666 1 1] \
                [text [expr {$x + 4}] [expr {$y0 - 6}] 11 start $label #444444]
        } else {
            set y [scale $value $y_low $y_high 0 $y0 $y1]
            lappend items [line $x0 $y $x1 $y #666666 1 1] \
                [text [expr {$x0 + 4}] [expr {$y - 5}] 11 start $label #444444]
        }
    }

    # traces
    set index 0
    foreach trace $traces {
        set trace [dict merge [list style line colour [lindex $colours $index]] $trace]
        set points {}
        foreach x [dict get $trace x] y [dict get $trace y] {
            lappend points [scale $x $x_low $x_high $x_log $x0 $x1] [scale $y $y_low $y_high 0 $y0 $y1]
        }
        if {[dict get $trace style] eq "points"} {
            foreach {x y} $points {
                lappend items [dot $x $y [dict get $trace colour]]
            }
        } else {
            lappend items [polyline $points [dict get $trace colour]]
        }
        lset traces $index $trace
        incr index
    }

    # notes
    foreach note $notes {
        lassign $note x y label side
        set px [scale $x $x_low $x_high $x_log $x0 $x1]
        set py [scale $y $y_low $y_high 0 $y0 $y1]
        lappend items [format {<circle cx="%.1f" cy="%.1f" r="3.5" fill="white" stroke="#000000" stroke-opacity="1" stroke-width="1.2"/>} $px $py]
        switch -- $side {
            "" - right { lappend items [text [expr {$px + 7}] [expr {$py - 7}] 11 start $label] }
            left       { lappend items [text [expr {$px - 7}] [expr {$py - 7}] 11 end $label] }
            below      { lappend items [text [expr {$px + 7}] [expr {$py + 15}] 11 start $label] }
            default    { error "note side must be right, left or below, got $side" }
        }
    }

    # legend, top right
    set labelled {}
    foreach trace $traces {
        if {[dict get $trace label] ne ""} {
            lappend labelled $trace
        }
    }
    if {[llength $labelled] > 0} {
        set width [expr {34 + 6.6 * [tcl::mathfunc::max {*}[lmap trace $labelled {string length [dict get $trace label]}]]}]
        set lx [expr {$x1 - $width - 6}]
        set ly [expr {$y1 + 6}]
        lappend items [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%d" fill="white" stroke="#999999" stroke-opacity="1" stroke-width="1"/>} \
                           $lx $ly $width [expr {8 + 16 * [llength $labelled]}]]
        set row 0
        foreach trace $labelled {
            set y [expr {$ly + 14 + 16 * $row}]
            set colour [dict get $trace colour]
            if {[dict get $trace style] eq "points"} {
                lappend items [dot [expr {$lx + 15}] [expr {$y - 4}] $colour]
            } else {
                lappend items [line [expr {$lx + 6}] [expr {$y - 4}] [expr {$lx + 24}] [expr {$y - 4}] $colour 1.6]
            }
            lappend items [text [expr {$lx + 30}] $y 11 start [dict get $trace label]]
            incr row
        }
    }
    return $items
}

# ===========================================================================
# Chart
# ===========================================================================

# SVG text of a chart: title, caption line and panels on a grid
proc svg::chart {title caption panels {columns 1} {width 800} {height 500}} {
    if {[llength $panels] == 0} {
        error "chart \"$title\" has no panels"
    }
    set rows [expr {([llength $panels] + $columns - 1) / $columns}]
    set head 50
    set panel_width [expr {double($width) / $columns}]
    set panel_height [expr {double($height - $head) / $rows}]

    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
                   [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
                        $width $height $width $height] \
                   [format {<rect x="0" y="0" width="%d" height="%d" fill="white"/>} $width $height] \
                   [text [expr {$width / 2.0}] 20 15 middle $title] \
                   [text [expr {$width / 2.0}] 38 11 middle $caption #444444]]
    set index 0
    foreach panel $panels {
        set left [expr {($index % $columns) * $panel_width}]
        set top [expr {$head + ($index / $columns) * $panel_height}]
        lappend lines {*}[panel $panel $left $top [expr {$left + $panel_width}] [expr {$top + $panel_height}]]
        incr index
    }
    lappend lines </svg>
    return "[join $lines \n]\n"
}

proc svg::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SVG to a PNG of at most 16 colours
proc svg::png {svg_path png_path} {
    if {[auto_execok magick] eq ""} {
        error "magick is not on PATH"
    }
    file delete $png_path
    if {[catch {exec magick $svg_path -colors 16 -strip PNG8:$png_path 2>@1} output]} {
        error "magick failed on $svg_path: $output"
    }
    if {![file exists $png_path] || [file size $png_path] == 0} {
        error "magick wrote no $png_path"
    }
}
