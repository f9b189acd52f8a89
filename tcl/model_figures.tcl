# ===========================================================================
# model_figures.tcl: SNDR, dynamic range, IM3 and ringing of the model
# ===========================================================================

package require Tcl 8.6

if {![namespace exists ::model]} {
    source [file join [file dirname [file normalize [info script]]] model_run.tcl]
}

namespace eval figures {
    variable fs          30e6
    variable band        200e3
    variable record      16384
    variable settle      2048
    variable half_lobe   4
    variable sndr_level  -6.0
    variable im3_level   -12.0
    variable im3_record  65536
    variable im3_spacing 22e3
    variable dr_levels   {-40.0 -35.0 -30.0 -25.0 -20.0}
    variable ring_kick   3
    variable ring_points 46
    variable ring_u      0.7
}

# ===========================================================================
# Spectra
# ===========================================================================

# |X(k)|^2 of the Blackman-Harris windowed record, bins 0 to N/2
proc figures::power_spectrum {samples} {
    measure::check_samples $samples
    set count [llength $samples]
    if {$count & ($count - 1)} {
        error "spectrum needs a power-of-two length, have $count"
    }
    set weighted {}
    foreach value $samples weight [measure::window blackman_harris $count] {
        lappend weighted [expr {$value * $weight}]
    }
    set powers {}
    foreach term [lrange [math::fourier::dft $weighted] 0 [expr {$count / 2}]] {
        lassign $term real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

# First and last bin of the band around centre (both in units of fs)
proc figures::band_bins {count centre width} {
    set low  [expr {int(ceil(($centre - $width / 2.0) * $count))}]
    set high [expr {int(floor(($centre + $width / 2.0) * $count))}]
    if {$low < 0 || $high > $count / 2 || $low > $high} {
        error "band $centre +- [expr {$width / 2.0}] fs does not fit $count points"
    }
    return [list $low $high]
}

# SNDR in dB of a tone at bin within the band. Signal is the tone's main
# lobe, noise and distortion are every other band bin except DC.
proc figures::sndr_db {samples bin centre width} {
    variable half_lobe
    set count [llength $samples]
    lassign [band_bins $count $centre $width] low high
    if {$bin - $half_lobe < $low || $bin + $half_lobe > $high} {
        error "tone bin $bin and its main lobe are not inside bins $low to $high"
    }
    set powers [power_spectrum $samples]
    set signal 0.0
    set noise 0.0
    for {set k $low} {$k <= $high} {incr k} {
        if {$k == 0} {
            continue
        }
        if {abs($k - $bin) <= $half_lobe} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$signal <= 0.0} {
        error "no signal at bin $bin"
    }
    if {$noise <= 0.0} {
        error "no noise in the band, SNDR is unbounded"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Worst third-order product of tones at bin1 and bin2, in dB below the
# weaker tone. Each level is the power of its own bin (coherent tones).
proc figures::im3_dbc {samples bin1 bin2 centre width} {
    variable half_lobe
    set count [llength $samples]
    lassign [band_bins $count $centre $width] low high
    set lower [expr {2 * $bin1 - $bin2}]
    set upper [expr {2 * $bin2 - $bin1}]
    if {abs($bin2 - $bin1) <= 2 * $half_lobe} {
        error "tones at bins $bin1 and $bin2 overlap in the window"
    }
    foreach bin [list $bin1 $bin2 $lower $upper] {
        if {$bin < $low || $bin > $high} {
            error "bin $bin of the two-tone test is outside the band (bins $low to $high)"
        }
    }
    set powers [power_spectrum $samples]
    set tone    [expr {min([lindex $powers $bin1], [lindex $powers $bin2])}]
    set product [expr {max([lindex $powers $lower], [lindex $powers $upper])}]
    if {$tone <= 0.0} {
        error "no tone at bins $bin1 and $bin2"
    }
    if {$product <= 0.0} {
        return -300.0
    }
    return [expr {10.0 * log10($product / $tone)}]
}

# Dynamic range: full scale over the input level at which a line of slope 1
# through the worst sweep point reaches SNDR 0 dB, the smallest SNDR - level.
# Below about -40 dBFS the loop locks into idle patterns whose energy in
# the tone bins keeps SNDR above 0 dB, so the 0 dB level is not measured
# directly.
proc figures::dynamic_range_db {levels sndrs} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $sndrs]} {
        error "dynamic range needs two or more levels, each with an SNDR"
    }
    set worst Inf
    foreach level $levels sndr $sndrs {
        if {![string is double -strict $level] || ![string is double -strict $sndr]
                || [measure::nan_or_inf $level] || [measure::nan_or_inf $sndr]} {
            error "sweep point $level dBFS, $sndr dB is not a number"
        }
        if {$level >= 0.0} {
            error "sweep level $level dBFS is not below full scale"
        }
        set worst [expr {min($worst, $sndr - $level)}]
    }
    return $worst
}

# Worst |f_model - f_transistor| / f_transistor in % over pairs {model transistor}
proc figures::ring_error_pct {pairs} {
    if {[llength $pairs] == 0} {
        error "no ringing frequencies to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "a ringing pair needs a model and a transistor frequency, got $pair"
        }
        lassign $pair model transistor
        set worst [expr {max($worst, [measure::error_pct $model $transistor])}]
    }
    return $worst
}

# ===========================================================================
# Stimulus
# ===========================================================================

proc figures::is_prime {value} {
    if {$value < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $value} {incr divisor} {
        if {$value % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# Prime bins from offset to offset + span (Hz) above the centre of range
proc figures::prime_bins {range count offset span} {
    variable fs
    set centre [expr {[measure::centre $range] * $count}]
    set first [expr {int(ceil($centre + $offset / $fs * $count))}]
    set last  [expr {int(floor($centre + ($offset + $span) / $fs * $count))}]
    set bins {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[is_prime $bin]} {
            lappend bins $bin
        }
    }
    return $bins
}

# The SNDR tone: the first prime bin 30 to 60 kHz above the centre
proc figures::tone_bin {range {count 0}} {
    variable record
    if {$count == 0} {
        set count $record
    }
    set bins [prime_bins $range $count 30e3 30e3]
    if {[llength $bins] == 0} {
        error "no prime bin 30 to 60 kHz above the centre with $count points"
    }
    return [lindex $bins 0]
}

# The number prime bins nearest the centre that are at least offset (Hz)
# from it, above or below, nearest first
proc figures::placement_bins {range count number offset} {
    variable fs
    set centre [expr {[measure::centre $range] * $count}]
    set gap [expr {$offset / $fs * $count}]
    set bins {}
    for {set step 0} {[llength $bins] < $number} {incr step} {
        if {$gap + $step > $count / 8} {
            error "fewer than $number prime bins near the centre"
        }
        foreach bin [list [expr {int(ceil($centre + $gap)) + $step}] \
                         [expr {int(floor($centre - $gap)) - $step}]] {
            if {[is_prime $bin] && [llength $bins] < $number} {
                lappend bins $bin
            }
        }
    }
    return $bins
}

proc figures::amplitude {level_db} {
    return [expr {10.0 ** ($level_db / 20.0)}]
}

# ===========================================================================
# Model runs
# ===========================================================================

# Bits of a run after the settling cycles
proc figures::run_bits {workdir range params tones count} {
    variable settle
    set run [model::simulate $workdir -range $range -blocks $params \
                 -tone [concat $tones $count] -cycles [expr {$settle + $count}]]
    return [lrange [dict get $run y] $settle end]
}

proc figures::sndr_run {workdir range params level_db {bin {}} {count 0}} {
    variable record
    variable band
    variable fs
    if {$count == 0} {
        set count $record
    }
    if {$bin eq ""} {
        set bin [tone_bin $range $count]
    }
    set bits [run_bits $workdir $range $params [list $bin [amplitude $level_db]] $count]
    return [sndr_db $bits $bin [measure::centre $range] [expr {$band / $fs}]]
}

# SNDR at each input level, levels checked before any run
proc figures::sndr_sweep {workdir range params levels} {
    if {[llength $levels] == 0} {
        error "no input levels to sweep"
    }
    foreach level $levels {
        if {![string is double -strict $level] || [measure::nan_or_inf $level] || $level > 0.0} {
            error "sweep level $level is not a number of dBFS at or below full scale"
        }
    }
    set sndrs {}
    foreach level $levels {
        lappend sndrs [sndr_run $workdir $range $params $level]
    }
    return $sndrs
}

# SNDR of a sweep at one of its levels
proc figures::sweep_at {levels sndrs level} {
    if {[llength $levels] != [llength $sndrs]} {
        error "sweep has [llength $levels] levels and [llength $sndrs] SNDR values"
    }
    foreach swept $levels sndr $sndrs {
        if {[string is double -strict $swept] && abs($swept - $level) < 1e-9} {
            return $sndr
        }
    }
    error "level $level dBFS is not in the sweep ([join $levels {, }])"
}

proc figures::dr_run {workdir range params} {
    variable dr_levels
    set sndrs [sndr_sweep $workdir $range $params $dr_levels]
    return [list [dynamic_range_db $dr_levels $sndrs] $sndrs]
}

# Two tones about im3_spacing apart on odd bins either side of the centre,
# so both products fall in the band. The longer record keeps the noise in
# a product bin near -62 dBc, below the -54 dBc row.
proc figures::im3_run {workdir range params} {
    variable im3_record
    variable im3_level
    variable im3_spacing
    variable band
    variable fs
    set spacing [expr {2 * int(round($im3_spacing / $fs * $im3_record / 2.0))}]
    set centre [expr {int(round([measure::centre $range] * $im3_record))}]
    set bin1 [expr {$centre - $spacing / 2}]
    if {$bin1 % 2 == 0} {
        incr bin1
    }
    set bin2 [expr {$bin1 + $spacing}]
    set amplitude [amplitude $im3_level]
    set bits [run_bits $workdir $range $params [list $bin1 $amplitude $bin2 $amplitude] $im3_record]
    return [im3_dbc $bits $bin1 $bin2 [measure::centre $range] [expr {$band / $fs}]]
}

# The ring bench in the model: Y held high and u at full scale, so the
# shared capacitors move no charge, then one cycle of u at 0.7 FS. Noise is
# left out, because the transistor run has none.
proc figures::ring_run {workdir range params} {
    variable ring_kick
    variable ring_points
    variable ring_u
    set cycles [expr {$ring_kick + 2 + $ring_points}]
    set u [lrepeat $cycles 1.0]
    lset u $ring_kick $ring_u
    set run [model::simulate $workdir -range $range -blocks $params -off noise -u $u -hold_y 1]
    lassign [measure::ring_fit [lrange [dict get $run x1] [expr {$ring_kick + 2}] end]] frequency radius
    return [list $frequency $radius]
}
