# ===========================================================================
# model_run.tcl: build and run the loop model in Icarus
# ===========================================================================

package require Tcl 8.6

if {![namespace exists ::measure]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}
source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources [list [file join $root model venbpsd_model_tb.sv] \
                          [file join $root model venbpsd_model.sv]]
    variable nominal {A0 0.95 B0 0.95 A1 0.47 B1 0.47 A2 1.0 C0 1.0 C1_RANGE0 1.0 C1_RANGE1 2.0}
}

proc model::require_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
}

# Compile the testbench with coefficient overrides (dict of name value)
proc model::build {workdir {overrides {}}} {
    variable sources
    variable nominal
    require_tool iverilog
    file mkdir $workdir

    set tag venbpsd_model
    set defines {}
    foreach name [lsort [dict keys $overrides]] {
        if {![dict exists $nominal $name]} {
            error "unknown model parameter $name, known: [join [dict keys $nominal] {, }]"
        }
        set value [dict get $overrides $name]
        lappend defines -Pvenbpsd_model_tb.$name=$value
        append tag _[string tolower $name]_[string map {. p - m} $value]
    }
    set image [file join $workdir $tag.vvp]

    if {[catch {exec iverilog -g2012 {*}$defines -s venbpsd_model_tb -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on the model: $output"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# Run a compiled image. vvp exits 1 on $fatal, and the output is scanned
# as well so that an error which leaves the exit status at 0 still fails.
# A warning fails too, because vvp reads a garbled number plusarg as zero
# with only a warning.
proc model::run {image plusargs} {
    require_tool vvp
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "vvp failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|WARNING)\M.*$} $output line]} {
        error "vvp reported: $line"
    }
    return $output
}

# Run the loop and read its results back as a dict (u y x1 w), u without noise.
# Options:
#   -range R          0 (fs/6) or 1 (fs/4)
#   -params DICT      coefficient overrides of the ideal loop (A0 ... C1_RANGE1)
#   -blocks DICT      block figures from model::read_params, none for the ideal loop
#   -off LIST         non-ideality groups to leave out of -blocks
#   -seed N           noise seed
#   -u LIST           input per cycle
#   -tone {bin amplitude npoints} or {bin amplitude bin2 amplitude2 npoints}
#   -cycles N         cycles to run, default the input length or npoints
#   -hold_y 1         Y forced high, loop open
proc model::simulate {workdir args} {
    set options [dict merge {-range 0 -params {} -blocks {} -off {} -seed {} -u {} -tone {}
                             -cycles 0 -hold_y 0} $args]
    foreach option [dict keys $options] {
        if {$option ni {-range -params -blocks -off -seed -u -tone -cycles -hold_y}} {
            error "unknown option $option"
        }
    }
    set image [build $workdir [dict get $options -params]]
    set u [dict get $options -u]
    set tone [dict get $options -tone]
    set cycles [dict get $options -cycles]

    set y_path      [file join $workdir y.txt]
    set states_path [file join $workdir states.txt]
    file delete $y_path $states_path
    set plusargs [list +range=[dict get $options -range] +y=$y_path +states=$states_path]
    lappend plusargs {*}[param_plusargs [dict get $options -blocks] [dict get $options -off]]
    if {[dict get $options -seed] ne ""} {
        lappend plusargs +seed=[dict get $options -seed]
    }
    if {[dict get $options -hold_y]} {
        lappend plusargs +hold_y
    }

    if {[llength $tone] == 3 || [llength $tone] == 5} {
        set npoints [lindex $tone end]
        set tones [lrange $tone 0 end-1]
        lappend plusargs +tone_bin=[lindex $tones 0] +tone_amp=[lindex $tones 1] +npoints=$npoints
        if {[llength $tones] == 4} {
            lappend plusargs +tone2_bin=[lindex $tones 2] +tone2_amp=[lindex $tones 3]
        }
        if {$cycles == 0} {
            set cycles $npoints
        }
        lappend plusargs +n=$cycles
        set u [tone_input $tones $npoints $cycles]
    } elseif {[llength $tone] > 0} {
        error "-tone takes {bin amplitude npoints} or {bin amplitude bin2 amplitude2 npoints}"
    } elseif {[llength $u] > 0} {
        if {$cycles == 0} {
            set cycles [llength $u]
        }
        set u_path [file join $workdir u.txt]
        set handle [open $u_path w]
        foreach value $u {
            puts $handle [format %.17g $value]
        }
        close $handle
        lappend plusargs +u=$u_path +n=$cycles
    } else {
        error "give -u or -tone"
    }

    run $image $plusargs
    set y [measure::read_sequence $y_path]
    lassign [measure::read_columns $states_path 2] names states
    lassign $states x1 w
    if {[llength $y] != $cycles || [llength $x1] != $cycles} {
        error "model wrote [llength $y] bits and [llength $x1] states for $cycles cycles"
    }
    return [dict create u [lrange $u 0 $cycles-1] y $y x1 $x1 w $w]
}

# The input the testbench computes for one or two tones, term by term
proc model::tone_input {tones npoints cycles} {
    set pi [expr {acos(-1.0)}]
    set u {}
    for {set n 0} {$n < $cycles} {incr n} {
        set value 0.0
        set first 1
        foreach {bin amplitude} $tones {
            set term [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $npoints)}]
            set value [expr {$first ? $term : $value + $term}]
            set first 0
        }
        lappend u $value
    }
    return $u
}

# ===========================================================================
# Ideal loop
# ===========================================================================

# The loop equations in double precision, in the model's order of
# operations, so that the ideal model must agree with them bit for bit:
#   v(n)    = A2 u(n) + x1(n),  y(n) = +1 if v(n) >= 0, else -1
#   w(n)    = w(n-1) + (C0 x1(n) + A1 u(n) - B1 y(n))
#   x1(n+1) = x1(n) + (A0 u(n) - B0 y(n)) + (-C1 w(n))
proc model::ideal_loop {u range {overrides {}}} {
    variable nominal
    set coefficients [dict merge $nominal $overrides]
    dict with coefficients {}
    switch -- $range {
        0 { set c1 $C1_RANGE0 }
        1 { set c1 $C1_RANGE1 }
        default { error "range must be 0 or 1, got $range" }
    }

    set x1 0.0
    set w 0.0
    set ys {}
    set x1s {}
    set ws {}
    set first 1
    foreach sample $u {
        if {!$first} {
            set x1 [expr {$x1 + (-$c1 * $w)}]
        }
        set first 0
        set v [expr {$A2 * $sample + $x1}]
        set y [expr {$v >= 0.0 ? 1 : -1}]
        lappend ys $y
        lappend x1s $x1
        set w  [expr {$w + ($C0 * $x1 + $A1 * $sample - $B1 * $y)}]
        set x1 [expr {$x1 + ($A0 * $sample - $B0 * $y)}]
        lappend ws $w
    }
    return [dict create u $u y $ys x1 $x1s w $ws]
}
