# ===========================================================================
# measure.tcl: spectra, loop fits, power and waveform readers
# ===========================================================================

package require Tcl 8.6
package require math::fourier

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ===========================================================================
# Readers
# ===========================================================================

# Numeric table with count columns on every line, returned as {header columns}
proc measure::read_columns {path count {header_allowed 0}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text "\n"] "\n"]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set columns [lrepeat $count {}]
    set names {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number has [llength $fields] fields, expected $count"
        }
        if {$number == 1 && $header_allowed && [no_numbers $fields]} {
            set names $fields
            continue
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [nan_or_inf $field]} {
                error "$path line $number field [expr {$index + 1}] is not a number: $field"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "$path holds no data"
    }
    return [list $names $columns]
}

proc measure::no_numbers {fields} {
    foreach field $fields {
        if {[string is double -strict $field]} {
            return 0
        }
    }
    return 1
}

proc measure::nan_or_inf {field} {
    return [regexp -nocase {nan|inf} $field]
}

# One value per line (model input, bits)
proc measure::read_sequence {path} {
    lassign [read_columns $path 1] names columns
    return [lindex $columns 0]
}

# ngspice wrdata: time value time value ... with an optional wr_vecnames
# header. Returns {names time values1 values2 ...}.
proc measure::read_wrdata {path vectors} {
    if {$vectors < 1} {
        error "vector count must be positive"
    }
    lassign [read_columns $path [expr {2 * $vectors}] 1] header columns

    set time [lindex $columns 0]
    set names {}
    set result {}
    for {set k 0} {$k < $vectors} {incr k} {
        if {[lindex $columns [expr {2 * $k}]] ne $time} {
            error "$path time column of vector [expr {$k + 1}] differs from the first"
        }
        lappend result [lindex $columns [expr {2 * $k + 1}]]
        if {$header ne ""} {
            lappend names [lindex $header [expr {2 * $k + 1}]]
        }
    }

    set previous -Inf
    set number 0
    foreach t $time {
        incr number
        if {$t < $previous} {
            error "$path time goes backwards at data row $number"
        }
        set previous $t
    }
    return [list $names $time {*}$result]
}

# Linear interpolation of a waveform at the given times
proc measure::sample {time values at_times} {
    set count [llength $time]
    if {$count < 2 || $count != [llength $values]} {
        error "waveform needs at least two points and equal lengths"
    }
    set first [lindex $time 0]
    set last  [lindex $time end]

    set result {}
    foreach at $at_times {
        if {$at < $first || $at > $last} {
            error "time $at is outside the waveform ($first to $last)"
        }
    }
    foreach at $at_times {
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $time $middle] <= $at} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t0 [lindex $time $low]
        set t1 [lindex $time $high]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Times where a waveform crosses level on the given edge (rising or falling)
proc measure::crossings {time values level edge} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "waveform needs at least two points and equal lengths"
    }
    switch -- $edge {
        rising  { set sign 1.0 }
        falling { set sign -1.0 }
        default { error "edge must be rising or falling, got $edge" }
    }
    set result {}
    set t0 [lindex $time 0]
    set v0 [expr {$sign * ([lindex $values 0] - $level)}]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] {
        set v1 [expr {$sign * ($value - $level)}]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            lappend result [expr {$t0 + ($t - $t0) * (-$v0) / ($v1 - $v0)}]
        }
        set t0 $t
        set v0 $v1
    }
    return $result
}

# Largest magnitude of a waveform from time start on
proc measure::peak_abs {time values start} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "waveform needs at least two points and equal lengths"
    }
    if {$start > [lindex $time end]} {
        error "start $start is after the waveform ends ([lindex $time end])"
    }
    set peak 0.0
    foreach t $time value $values {
        if {$t >= $start} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    return $peak
}

# ===========================================================================
# Spectra
# ===========================================================================

proc measure::last {samples count} {
    if {$count == 0} {
        return $samples
    }
    if {$count < 0 || $count > [llength $samples]} {
        error "need the last $count samples, have [llength $samples]"
    }
    return [lrange $samples end-[expr {$count - 1}] end]
}

# Periodic window of length count (rectangular or blackman_harris)
proc measure::window {kind count} {
    variable pi
    set weights {}
    switch -- $kind {
        rectangular {
            set weights [lrepeat $count 1.0]
        }
        blackman_harris {
            for {set n 0} {$n < $count} {incr n} {
                set phase [expr {2.0 * $pi * $n / $count}]
                lappend weights [expr {0.35875 - 0.48829 * cos($phase)
                    + 0.14128 * cos(2.0 * $phase) - 0.01168 * cos(3.0 * $phase)}]
            }
        }
        default {
            error "unknown window $kind"
        }
    }
    return $weights
}

proc measure::check_samples {samples} {
    if {[llength $samples] < 2} {
        error "need at least two samples, have [llength $samples]"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample is not a number: $value"
        }
    }
}

# Complex DFT term X(k) = sum w(n) x(n) exp(-j 2 pi k n / N) as {re im}
proc measure::dft_bin {samples bin {kind rectangular}} {
    variable pi
    check_samples $samples
    set count [llength $samples]
    if {$bin < 0 || $bin > $count / 2} {
        error "bin $bin is outside 0 to [expr {$count / 2}]"
    }

    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $samples weight [window $kind $count] {
        # Reduce k n modulo N first to keep the phase exact on long records
        set phase [expr {2.0 * $pi * (($bin * $n) % $count) / $count}]
        set real      [expr {$real + $weight * $value * cos($phase)}]
        set imaginary [expr {$imaginary - $weight * $value * sin($phase)}]
        incr n
    }
    return [list $real $imaginary]
}

# Scale from |X(k)| to the peak amplitude of a tone at bin k
proc measure::amplitude_scale {bin count weights} {
    set sum 0.0
    foreach weight $weights {
        set sum [expr {$sum + $weight}]
    }
    if {$bin == 0 || 2 * $bin == $count} {
        return [expr {1.0 / $sum}]
    }
    return [expr {2.0 / $sum}]
}

proc measure::decibels {amplitude} {
    if {$amplitude <= 1e-15} {
        return -300.0
    }
    return [expr {20.0 * log10($amplitude)}]
}

# Tone peak amplitude at bin, dB re 1.0 (dBFS), from the last count samples
proc measure::tone_db {samples bin {count 0} {kind rectangular}} {
    set samples [last $samples $count]
    lassign [dft_bin $samples $bin $kind] real imaginary
    set scale [amplitude_scale $bin [llength $samples] [window $kind [llength $samples]]]
    return [decibels [expr {$scale * hypot($real, $imaginary)}]]
}

# Bins 0 to N/2 in dBFS, N a power of two
proc measure::spectrum_db {samples {kind rectangular}} {
    check_samples $samples
    set count [llength $samples]
    if {$count & ($count - 1)} {
        error "spectrum needs a power-of-two length, have $count"
    }

    set weights [window $kind $count]
    set weighted {}
    foreach value $samples weight $weights {
        lappend weighted [expr {$value * $weight}]
    }

    set result {}
    set bin 0
    foreach term [lrange [math::fourier::dft $weighted] 0 [expr {$count / 2}]] {
        lassign $term real imaginary
        set scale [amplitude_scale $bin $count $weights]
        lappend result [decibels [expr {$scale * hypot($real, $imaginary)}]]
        incr bin
    }
    return $result
}

# |difference| in dB of the tone at bin, circuit bits against model bits
proc measure::tone_error_db {circuit_bits model_bits bin {count 0}} {
    set circuit [tone_db $circuit_bits $bin $count]
    set model   [tone_db $model_bits $bin $count]
    return [expr {abs($circuit - $model)}]
}

# ===========================================================================
# Loop fits
# ===========================================================================

# Least squares of rows * p = rhs by Householder QR. Columns are scaled to
# unit norm first, because x1 is near 0.1 V while u and y are near 1.
proc measure::least_squares {rows rhs} {
    set m [llength $rows]
    set p [llength [lindex $rows 0]]
    if {$m != [llength $rhs]} {
        error "fit has $m rows and [llength $rhs] right-hand values"
    }
    if {$m < $p + 1} {
        error "fit needs more than $p rows, has $m"
    }

    set columns {}
    set scales {}
    for {set j 0} {$j < $p} {incr j} {
        set column {}
        set norm 0.0
        foreach row $rows {
            set value [lindex $row $j]
            lappend column $value
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "fit column [expr {$j + 1}] is all zero"
        }
        set scaled {}
        foreach value $column {
            lappend scaled [expr {$value / $norm}]
        }
        lappend columns $scaled
        lappend scales $norm
    }
    set b $rhs

    # Householder reflections
    set diagonal {}
    for {set k 0} {$k < $p} {incr k} {
        set column [lindex $columns $k]
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} {
            set norm [expr {$norm + [lindex $column $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        set head [lindex $column $k]
        set alpha [expr {$head > 0 ? -$norm : $norm}]
        set reflector [lrange $column $k end]
        lset reflector 0 [expr {$head - $alpha}]
        set length2 0.0
        foreach value $reflector {
            set length2 [expr {$length2 + $value * $value}]
        }
        if {abs($alpha) < 1e-10} {
            error "fit is singular at column [expr {$k + 1}]"
        }
        lappend diagonal $alpha

        for {set j $k} {$j < $p} {incr j} {
            lset columns $j [reflect [lindex $columns $j] $reflector $length2 $k]
        }
        set b [reflect $b $reflector $length2 $k]
    }

    # Back substitution
    set solution [lrepeat $p 0.0]
    for {set k [expr {$p - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $p} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $diagonal $k]}]
    }

    set result {}
    foreach value $solution scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

proc measure::reflect {vector reflector length2 offset} {
    set dot 0.0
    set i $offset
    foreach value $reflector {
        set dot [expr {$dot + $value * [lindex $vector $i]}]
        incr i
    }
    set factor [expr {2.0 * $dot / $length2}]
    set i $offset
    foreach value $reflector {
        lset vector $i [expr {[lindex $vector $i] - $factor * $value}]
        incr i
    }
    return $vector
}

# Roots of z^2 - a1 z - a2 as {frequency radius}, frequency in units of fs
proc measure::pole_pair {a1 a2} {
    variable pi
    set discriminant [expr {$a1 * $a1 + 4.0 * $a2}]
    if {$discriminant >= 0.0} {
        error "fitted poles are real (a1 = $a1, a2 = $a2), no resonance to measure"
    }
    set radius [expr {sqrt(-$a2)}]
    set angle [expr {atan2(sqrt(-$discriminant), $a1)}]
    return [list [expr {$angle / (2.0 * $pi)}] $radius]
}

proc measure::error_pct {frequency centre} {
    if {$centre <= 0.0} {
        error "centre frequency must be positive, got $centre"
    }
    return [expr {100.0 * abs($frequency - $centre) / $centre}]
}

# Ringing x(n+1) = a1 x(n) + a2 x(n-1) + d, returns {frequency radius}.
# The constant d takes up an amplifier offset, which moves no pole.
proc measure::ring_fit {samples} {
    check_samples $samples
    set rows {}
    set rhs {}
    set count [llength $samples]
    for {set n 1} {$n < $count - 1} {incr n} {
        lappend rows [list [lindex $samples $n] [lindex $samples $n-1] 1.0]
        lappend rhs [lindex $samples $n+1]
    }
    lassign [least_squares $rows $rhs] a1 a2
    return [pole_pair $a1 $a2]
}

# Damped sinusoid through ringing samples, on the poles of ring_fit:
# x(n) = d + r^n (a cos(2 pi f n) + b sin(2 pi f n)), returned as {f r a b d}
proc measure::ring_wave {samples} {
    variable pi
    lassign [ring_fit $samples] frequency radius
    set rows {}
    set n 0
    foreach value $samples {
        set envelope [expr {$radius ** $n}]
        set phase [expr {2.0 * $pi * $frequency * $n}]
        lappend rows [list [expr {$envelope * cos($phase)}] [expr {$envelope * sin($phase)}] 1.0]
        incr n
    }
    lassign [least_squares $rows $samples] a b offset
    return [list $frequency $radius $a $b $offset]
}

# Value of a ring_wave at sample index n, which need not be whole
proc measure::ring_wave_at {wave n} {
    variable pi
    if {[llength $wave] != 5} {
        error "a ringing wave needs frequency, radius, a, b and offset, got $wave"
    }
    lassign $wave frequency radius a b offset
    set phase [expr {2.0 * $pi * $frequency * $n}]
    return [expr {$offset + $radius ** $n * ($a * cos($phase) + $b * sin($phase))}]
}

proc measure::ring_error_pct {samples centre} {
    lassign [ring_fit $samples] frequency radius
    return [error_pct $frequency $centre]
}

# x1(n+1) = a1 x1(n) + a2 x1(n-1) + b0 u(n) + b1 u(n-1) + c0 y(n) + c1 y(n-1) + d
# fitted to one run, returns {frequency radius} of z^2 - a1 z - a2
proc measure::notch_fit {x1 u y} {
    set count [llength $x1]
    if {[llength $u] != $count || [llength $y] != $count} {
        error "x1, u and y lengths differ ($count, [llength $u], [llength $y])"
    }
    check_samples $x1
    check_samples $u
    check_samples $y

    set rows {}
    set rhs {}
    for {set n 1} {$n < $count - 1} {incr n} {
        lappend rows [list [lindex $x1 $n] [lindex $x1 $n-1] \
                          [lindex $u $n]  [lindex $u $n-1] \
                          [lindex $y $n]  [lindex $y $n-1] 1.0]
        lappend rhs [lindex $x1 $n+1]
    }
    lassign [least_squares $rows $rhs] a1 a2
    return [pole_pair $a1 $a2]
}

proc measure::notch_error_pct {x1 u y centre} {
    lassign [notch_fit $x1 $u $y] frequency radius
    return [error_pct $frequency $centre]
}

# Notch centre in units of fs for a range setting
proc measure::centre {range} {
    switch -- $range {
        0 { return [expr {1.0 / 6.0}] }
        1 { return 0.25 }
        default { error "range must be 0 or 1, got $range" }
    }
}

# ===========================================================================
# Loop gain
# ===========================================================================

# First fall of |T| through 1 and the phase there, both interpolated
# linearly in log frequency with |T| in dB. Returns {frequency phase}.
proc measure::crossover {frequency magnitude phase} {
    set count [llength $frequency]
    if {$count < 2 || [llength $magnitude] != $count || [llength $phase] != $count} {
        error "loop gain needs two or more points and equal lengths,\
               has $count, [llength $magnitude] and [llength $phase]"
    }
    foreach column [list $frequency $magnitude $phase] {
        check_samples $column
        foreach value $column {
            if {[nan_or_inf $value]} {
                error "loop gain holds $value"
            }
        }
    }
    set previous 0.0
    foreach f $frequency m $magnitude {
        if {$f <= $previous} {
            error "loop gain frequencies must rise from above zero, $f follows $previous"
        }
        if {$m <= 0.0} {
            error "loop gain magnitude $m at $f Hz is not positive"
        }
        set previous $f
    }

    for {set k 1} {$k < $count} {incr k} {
        set m0 [lindex $magnitude $k-1]
        set m1 [lindex $magnitude $k]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set g0 [expr {20.0 * log10($m0)}]
            set g1 [expr {20.0 * log10($m1)}]
            set part [expr {$g0 / ($g0 - $g1)}]
            set f0 [expr {log10([lindex $frequency $k-1])}]
            set f1 [expr {log10([lindex $frequency $k])}]
            set p0 [lindex $phase $k-1]
            set p1 [lindex $phase $k]
            return [list [expr {10.0 ** ($f0 + $part * ($f1 - $f0))}] [expr {$p0 + $part * ($p1 - $p0)}]]
        }
    }
    error "loop gain never falls through 1 between [lindex $frequency 0] and [lindex $frequency end] Hz"
}

# The entry {name value ...} with the lowest value, first of equals
proc measure::lowest {entries} {
    if {[llength $entries] == 0} {
        error "nothing to pick the lowest of"
    }
    set best {}
    foreach entry $entries {
        set value [lindex $entry 1]
        if {![string is double -strict $value] || [nan_or_inf $value]} {
            error "entry [lindex $entry 0] has no number: $value"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

# ===========================================================================
# Power
# ===========================================================================

# Average power in mW delivered by the sources over start to stop. Each
# source is {time volts amps} with amps the ngspice branch current i(V),
# which is negative when the source delivers power, so P = -v i.
proc measure::power_mw {sources start stop} {
    if {!($stop > $start)} {
        error "power window must have stop > start, got $start to $stop"
    }
    if {[llength $sources] == 0} {
        error "no supply sources given"
    }

    set total 0.0
    foreach source $sources {
        if {[llength $source] != 3} {
            error "a source needs time, volts and amps"
        }
        lassign $source time volts amps
        if {[llength $volts] != [llength $time] || [llength $amps] != [llength $time]} {
            error "source columns differ in length"
        }

        # window edges plus every sample inside
        set points [list $start]
        foreach t $time {
            if {$t > $start && $t < $stop} {
                lappend points $t
            }
        }
        lappend points $stop
        set v [sample $time $volts $points]
        set i [sample $time $amps $points]

        set energy 0.0
        for {set k 1} {$k < [llength $points]} {incr k} {
            set step [expr {[lindex $points $k] - [lindex $points $k-1]}]
            set p0 [expr {-[lindex $v $k-1] * [lindex $i $k-1]}]
            set p1 [expr {-[lindex $v $k] * [lindex $i $k]}]
            set energy [expr {$energy + 0.5 * ($p0 + $p1) * $step}]
        }
        set total [expr {$total + $energy / ($stop - $start)}]
    }
    return [expr {1e3 * $total}]
}

# ===========================================================================
# Sample statistics
# ===========================================================================

# Figures of a signoff values.csv, as a dict of row name to values
proc measure::read_values_csv {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has no values.csv header"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]
                || [measure::nan_or_inf [lindex $fields 2]]} {
            error "$path line $number is not a figure: $line"
        }
        dict lappend rows [lindex $fields 0] [lindex $fields 2]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no figures"
    }
    return $rows
}

# Count, mean, sample standard deviation, lowest and highest of a list
proc measure::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $count $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
