#!/usr/bin/env tclsh
# ===========================================================================
# mod_post.tcl: tone against the ideal model, and the fitted notch
# ===========================================================================

source [file join [pwd] tcl model_run.tcl]

set directory $env(SIGNOFF_DIR)
set range     $env(SIGNOFF_RANGE)
set vdd       $env(SIGNOFF_VDD)
set period    [expr {1.0 / 30e6}]
set cycles    320
set record    256
set bin       [expr {$range == 0 ? 43 : 64}]

lassign [measure::read_wrdata [file join $directory mod.txt] 10] \
    names time ph2 inp inn x1p x1n dout wp wn latch reset_n

# ---------------------------------------------------------------- integrator release
# The logic holds the integrators for the synchroniser and hold cycles after
# RST_N, and again after its RANGE register changes, so the record starts
# at the one rising edge of RES_RST_N.
set rises [measure::crossings $time $reset_n [expr {$vdd / 2.0}] rising]
set falls [measure::crossings $time $reset_n [expr {$vdd / 2.0}] falling]
if {[llength $rises] != 1 || [llength $falls] != 0} {
    error "RES_RST_N rises [llength $rises] and falls [llength $falls] times, expected one rise"
}
set release [lindex $rises 0]

# ---------------------------------------------------------------- samples
# t(n) is the n-th end of PH2 after the integrators are released
set ends {}
foreach edge [measure::crossings $time $ph2 [expr {$vdd / 2.0}] falling] {
    if {$edge > $release && [llength $ends] < $cycles} {
        lappend ends $edge
    }
}
if {[llength $ends] < $cycles} {
    error "only [llength $ends] cycles after reset, need $cycles"
}
# The quantizer latch holds decision n through PH1, and the DOUT register
# takes it at the falling CLK edge. DOUT is therefore read a whole period
# after the end of PH2, halfway through its own cycle, and checked against
# the latch half a period earlier.
set latched {}
set decisions {}
foreach edge $ends {
    lappend latched [expr {$edge + $period / 2.0}]
    lappend decisions [expr {$edge + $period}]
}

set u {}
foreach p [measure::sample $time $inp $ends] n [measure::sample $time $inn $ends] {
    lappend u [expr {$p - $n}]
}
set x1 {}
foreach p [measure::sample $time $x1p $ends] n [measure::sample $time $x1n $ends] {
    lappend x1 [expr {$p - $n}]
}
set y {}
foreach level [measure::sample $time $dout $decisions] {
    lappend y [expr {$level > $vdd / 2.0 ? 1 : -1}]
}
set misses 0
foreach level [measure::sample $time $latch $latched] bit $y {
    if {($level > $vdd / 2.0 ? 1 : -1) != $bit} {
        incr misses
    }
}
if {$misses > 0} {
    error "DOUT differs from the quantizer decision in $misses of $cycles cycles"
}

# ---------------------------------------------------------------- tone
set ideal [model::simulate [file join $directory model] -range $range -u $u]
set circuit_db [measure::tone_db $y $bin $record]
set ideal_db   [measure::tone_db [dict get $ideal y] $bin $record]
set tone_error [measure::tone_error_db $y [dict get $ideal y] $bin $record]

# ---------------------------------------------------------------- notch
# the first cycles after reset are left out of the fit
lassign [measure::notch_fit [lrange $x1 2 end] [lrange $u 2 end] [lrange $y 2 end]] \
    frequency radius
set notch_error [measure::error_pct $frequency [measure::centre $range]]

# ---------------------------------------------------------------- state swing
# peak differential state per side, from the release of the reset
set x1_side {}
set w_side {}
foreach a $x1p b $x1n c $wp d $wn {
    lappend x1_side [expr {($a - $b) / 2.0}]
    lappend w_side [expr {($c - $d) / 2.0}]
}
set x1_peak [measure::peak_abs $time $x1_side $release]
set w_peak  [measure::peak_abs $time $w_side $release]

puts [format "tone %.3f dBFS circuit, %.3f dBFS ideal model, bin %d" $circuit_db $ideal_db $bin]
puts [format "notch %.6f fs, pole radius %.5f" $frequency $radius]
puts [format "tone_err_db = %.4f" $tone_error]
puts [format "notch_err_pct = %.4f" $notch_error]
puts [format "x1_side_v = %.4f" $x1_peak]
puts [format "w_side_v = %.4f" $w_peak]
