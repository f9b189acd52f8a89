#!/usr/bin/env tclsh
# ===========================================================================
# ring_post.tcl: ringing frequency and swing from the ring bench
# ===========================================================================

source [file join [pwd] tcl measure.tcl]

set directory $env(SIGNOFF_DIR)
set range     $env(SIGNOFF_RANGE)
set vdd       $env(SIGNOFF_VDD)
set period    [expr {1.0 / 30e6}]
set kick      12
set vcm       0.9

lassign [measure::read_wrdata [file join $directory ring.txt] 5] \
    names time ph2 x1p x1n wp wn

# x1(n) at the end of every PH2 after the kick cycle has been integrated
set ends {}
foreach edge [measure::crossings $time $ph2 [expr {$vdd / 2.0}] falling] {
    if {$edge > ($kick + 2.0) * $period} {
        lappend ends $edge
    }
}
if {[llength $ends] < 22} {
    error "only [llength $ends] cycles after the kick, need 22"
}
set x1 {}
foreach p [measure::sample $time $x1p $ends] n [measure::sample $time $x1n $ends] {
    lappend x1 [expr {$p - $n}]
}

lassign [measure::ring_fit $x1] frequency radius
set error_pct [measure::error_pct $frequency [measure::centre $range]]

# peak output swing of OTA1 and OTA2 per side, after reset
set swing 0.0
foreach side [list $x1p $x1n $wp $wn] {
    set offset {}
    foreach value $side {
        lappend offset [expr {$value - $vcm}]
    }
    set swing [expr {max($swing, [measure::peak_abs $time $offset [expr {($kick + 0.75) * $period}]])}]
}

puts [format "ring frequency %.6f fs, radius %.5f, %d cycles" $frequency $radius [llength $x1]]
puts [format "err_pct = %.4f" $error_pct]
puts [format "swing_v = %.4f" $swing]
