#!/usr/bin/env tclsh
# ===========================================================================
# run.tcl: measurement and model test driver
# ===========================================================================

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
set cases     [file join $tests_dir cases]
set work      [file join $root build model_work tests]

source [file join $root tcl measure.tcl]
source [file join $root tcl model_run.tcl]
source [file join $root tcl model_figures.tcl]

# Tests known to fail, by name, with the reason
set listed_misses {}

set passed 0
set failed 0
set unlisted 0

# ---------------------------------------------------------------- helpers
proc test {name body} {
    global passed failed unlisted listed_misses
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        if {[dict exists $listed_misses $name]} {
            puts "MISS  $name: $message ([dict get $listed_misses $name])"
        } else {
            incr unlisted
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        puts "pass  $name"
    }
}

proc expect_close {what actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc expect_error {what script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what did not fail, returned $message"
    }
    if {![string match -nocase $pattern $message]} {
        error "$what failed with \"$message\", expected \"$pattern\""
    }
}

proc tone {amplitude bin count {phase 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
    }
    return $samples
}

# ---------------------------------------------------------------- run
file mkdir $work
foreach file [lsort [glob -directory $tests_dir test_*.tcl]] {
    if {[catch {source $file} message]} {
        incr failed
        incr unlisted
        puts "FAIL  [file tail $file]: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
