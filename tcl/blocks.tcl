# ===========================================================================
# blocks.tcl: block runs and parameter file of the loop model
# ===========================================================================

package require Tcl 8.6

if {![namespace exists ::measure]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}
if {[info commands ::model::read_params] eq ""} {
    source [file join [file dirname [file normalize [info script]]] model_params.tcl]
}

namespace eval blocks {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable pi        [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    # state scale, volts of differential state per FS
    variable k 0.421

    # one unit is 5 x 5 um; the networks use the same figure as ota.sp
    variable unit_network  53e-15
    variable wire_network  50e-15

    variable networks {int1_ph1 int1_ph2_r0 int1_ph2_r1 int2_ph1_r0 int2_ph1_r1 adder_ph2}

    # network: sampling and virtual-ground capacitance in units, extra
    # wire on it, load in units, extra load, phase of the CMFB switches
    variable network_table {
        int1_ph1     {4  1 0  0     1}
        int1_ph2_r0  {10 1 17 0     2}
        int1_ph2_r1  {20 1 17 0     2}
        int2_ph1_r0  {12 1 10 0     1}
        int2_ph1_r1  {12 1 20 0     1}
        adder_ph2    {10 1 0  20e-15 2}
    }


    # output level per side for gain_edge_db
    variable v_edge 0.36

    # Differential output step for the phase-end error, small enough to
    # stay clear of slewing, and the mid-point of the plates' 1 to 1.3 ns edge
    variable small_step  0.1
    variable small_start 1.15e-9

    # The clipping level is where the DC gain has fallen to 40 dB, which
    # leaves 4 to 13 % of each charge untransferred in these networks. The
    # outputs reach 0.85 V per side when overdriven, but with no gain there.
    variable clip_levels   {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8}
    variable clip_gain_db  40.0

    # cells of $SIGNOFF_NETLIST, whose repository copies a deck must not include
    variable netlist_cells {resonator ota bias strongarm srlatch clkgen}
}

# ===========================================================================
# Parameter file
# ===========================================================================

proc blocks::number {text} {
    if {![string is double -strict $text] || [measure::nan_or_inf $text]} {
        return 0
    }
    return 1
}

proc blocks::write_params {path header values} {
    set parameter_names [model::param_names]
    foreach name [dict keys $values] {
        if {$name ni $parameter_names} {
            error "unknown parameter $name"
        }
    }
    set text ""
    foreach line [split $header "\n"] {
        append text "# $line\n"
    }
    foreach name $parameter_names {
        if {![dict exists $values $name]} {
            error "parameter $name has no value"
        }
        set value [dict get $values $name]
        if {![number $value]} {
            error "parameter $name is not a number: $value"
        }
        append text [format "%-18s %.8g\n" $name $value]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ===========================================================================
# Running ngspice
# ===========================================================================

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the block runs need the signoff environment"
    }
    return $::env($name)
}

proc blocks::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc blocks::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Wrapper deck: title, corner header, cells, levels above, body, control
proc blocks::write_deck {path title includes control {lines {}}} {
    set text "$title\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    append text ".include [environment SIGNOFF_NETLIST]\n"
    foreach include $includes {
        append text ".include $include\n"
    }
    foreach line $lines {
        append text "$line\n"
    }
    if {$control ne ""} {
        append text "\n.control\nset num_threads=1\n$control\n.endc\n"
    }
    append text ".end\n"
    write_text $path $text
}

# Runs one deck in its folder; fails on an ngspice error
proc blocks::ngspice {deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set directory [file dirname $deck]
    set log [file rootname $deck].log
    # the kit's models need HSPICE compatibility, read from a start-up file
    write_text [file join $directory .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue"
        "set numdgt=10" "set ngbehavior=hsa"} "\n"]\n
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) $directory

    set here [pwd]
    cd $directory
    # bash's times gives the CPU time of ngspice as its child
    set status [catch {
        exec bash -c {ngspice -b "$1" -o "$2" < /dev/null; status=$?; times > "$3"; exit $status} \
            ngspice [file tail $deck] [file tail $log] [file tail $deck].cpu 2>@1
    } message]
    cd $here
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set seconds [cpu_seconds [read_text $deck.cpu]]
    set text [read_text $log]
    foreach pattern {{^\s*(Error|Fatal)\M} {error:} {no such vector} {Timestep too small}
                     {simulation\(s\) aborted} {interrupted due to error} {no such command}
                     {Undefined parameter} {Unable to open input file} {doAnalyses:}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "ngspice reported a failure in $log: [string trim $line]"
        }
    }
    return [list $log $seconds]
}

# User plus system time of the children, from the second line of bash's
# times (for example "0m12.500s 0m0.250s")
proc blocks::cpu_seconds {text} {
    set lines [split [string trim $text] "\n"]
    set pattern {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 1] -> um us sm ss]} {
        error "cannot read the CPU time from: $text"
    }
    return [expr {60.0 * $um + $us + 60.0 * $sm + $ss}]
}

# Result lines "@ name value" of a log, as a dict
proc blocks::parse_results {text {source log}} {
    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {![regexp {^@\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$source line $number is not '@ name value': $line"
        }
        lassign $fields marker name value
        if {[dict exists $values $name]} {
            error "$source line $number: $name given twice"
        }
        if {![number $value]} {
            error "$source line $number: $name is not a number: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc blocks::require {values names {source run}} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source gave no $name"
        }
    }
}

# ===========================================================================
# Waveform measures
# ===========================================================================

# Slew rate of a step, between 20 % and 80 % of the way from the value
# before the step (at start) to the value at the end
# Value at start, last value and the step between them, of a step waveform
proc blocks::step_ends {time values start} {
    set count [llength $time]
    if {$count < 3 || $count != [llength $values]} {
        error "a step needs a waveform of at least three points and equal lengths"
    }
    measure::check_samples $values
    set initial [lindex [measure::sample $time $values [list $start]] 0]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-3} {
        error "no step to measure (from $initial to $final)"
    }
    return [list $initial $final $step]
}

proc blocks::slew_rate {time values start} {
    lassign [step_ends $time $values $start] initial final step
    set edge [expr {$step > 0 ? "rising" : "falling"}]
    set low  [expr {$initial + 0.2 * $step}]
    set high [expr {$initial + 0.8 * $step}]

    set from [lindex [measure::crossings $time $values $low $edge] 0]
    set to   [lindex [measure::crossings $time $values $high $edge] 0]
    if {$from eq "" || $to eq "" || $to <= $from} {
        error "step does not pass 20 % and 80 % in order"
    }
    return [expr {abs(0.6 * $step) / ($to - $from)}]
}

# Error left at the end of a phase after a small step that starts at start,
# as a fraction of the whole step: negative short of the final value,
# positive past it. The last point stands for the final value, so the record
# must run on for at least twice the phase.
proc blocks::phase_end_error {time values start duration} {
    lassign [step_ends $time $values $start] initial final step
    if {$duration <= 0.0} {
        error "phase time must be positive, got $duration"
    }
    if {[lindex $time end] < $start + 2.0 * $duration} {
        error "step record ends at [lindex $time end] s, before twice the phase after its start"
    }
    set end [lindex [measure::sample $time $values [list [expr {$start + $duration}]]] 0]
    return [expr {($end - $final) / $step}]
}

# High times of a clock between rising and the next falling crossing of
# level, after time start
proc blocks::high_times {time values level start} {
    set rises [measure::crossings $time $values $level rising]
    set falls [measure::crossings $time $values $level falling]
    set result {}
    foreach rise $rises {
        if {$rise < $start} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                lappend result [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $result] == 0} {
        error "no complete high phase after $start"
    }
    return $result
}

# Input at which decisions flip, from pairs of input and decision (0 or
# 1). Each flip counts at the midpoint of the two inputs around it, and
# at least one flip each way is needed, so a slow ramp up and down gives
# the offset free of the ramp's own lag.
proc blocks::flip_level {inputs decisions} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] < 2} {
        error "flip search needs equal lists of at least two decisions"
    }
    set up {}
    set down {}
    set previous ""
    set before ""
    foreach input $inputs decision $decisions {
        if {$decision ni {0 1} || ![number $input]} {
            error "decision $decision at input $input is not a number and a bit"
        }
        if {$previous ne "" && $decision != $previous} {
            set level [expr {($input + $before) / 2.0}]
            if {$decision} {
                lappend up $level
            } else {
                lappend down $level
            }
        }
        set previous $decision
        set before $input
    }
    if {[llength $up] == 0 || [llength $down] == 0} {
        error "decisions do not flip both ways ([llength $up] up, [llength $down] down)"
    }
    set sum 0.0
    foreach level [concat $up $down] {
        set sum [expr {$sum + $level}]
    }
    return [expr {$sum / ([llength $up] + [llength $down])}]
}

# Output level where the gain first falls to limit, interpolated in dB
# between the levels given (the first at 0), or an error if it never does
proc blocks::clip_level {levels gains limit} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "clipping search needs equal lists of at least two levels"
    }
    set previous ""
    foreach level $levels gain $gains {
        if {![number $level] || ![number $gain]} {
            error "level $level or gain $gain is not a number"
        }
        if {$gain <= $limit} {
            if {$previous eq ""} {
                error "gain is $gain dB at the first level $level, below $limit dB"
            }
            lassign $previous level0 gain0
            return [expr {$level0 + ($level - $level0) * ($gain0 - $limit) / ($gain0 - $gain)}]
        }
        set previous [list $level $gain]
    }
    error "gain stays above $limit dB up to [lindex $levels end] V"
}

# Clipping level of both directions from a run's results, the lower one
proc blocks::swing {levels values limit} {
    set result {}
    foreach side {plus minus} {
        set gains [list [dict get $values gain_0]]
        for {set j 0} {$j < [llength $levels]} {incr j} {
            lappend gains [dict get $values ${side}_$j]
        }
        lappend result [clip_level [concat 0.0 $levels] $gains $limit]
    }
    return [tcl::mathfunc::min {*}$result]
}

# Lower of two gains, as the gain at the output edge
proc blocks::worst_gain {first second} {
    return [expr {min($first, $second)}]
}

# ===========================================================================
# Capacitors of a netlist
# ===========================================================================

proc blocks::capacitor_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnu]?)$} $text -> mantissa suffix]
            && [number $mantissa]} {
        set scale 1.0
        if {$suffix ne ""} {
            set scale [dict get $scales [string tolower $suffix]]
        }
        return [expr {$mantissa * $scale}]
    }
    error "capacitor value is not a number: $text"
}

# Capacitors of one subcircuit as {units parasitics}: units maps a net pair
# "top bottom" to its count of 5 x 5 um MIM units, parasitics maps a sorted
# pair to its summed capacitance in farads
proc blocks::read_capacitors {path subcircuit} {
    set text [read_text $path]
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set units [dict create]
    set parasitics [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} {
            continue
        }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $subcircuit]}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match x* $first] && [lsearch $fields sky130_fd_pr__cap_mim_m3_1] == 3} {
            set size [lsort [lrange $fields 4 end]]
            if {$size ne {l=5 w=5}} {
                error "$path line $number: MIM capacitor is not one 5 x 5 um unit: $line"
            }
            dict incr units [lrange $fields 1 2]
        } elseif {[string match c* $first]} {
            if {[llength $fields] < 4} {
                error "$path line $number: capacitor has no value: $line"
            }
            set pair [lsort [lrange $fields 1 2]]
            set value [capacitor_value [lindex $fields 3]]
            dict set parasitics $pair [expr {
                [dict exists $parasitics $pair] ? [dict get $parasitics $pair] + $value : $value}]
        }
    }
    if {!$found} {
        error "$path has no subcircuit $subcircuit"
    }
    return [list $units $parasitics]
}

# Differential capacitance of a branch: the MIM units and wiring from its
# top-plate nets to the bottom-plate nets that move with it, less the
# wiring to those that move against it. A pair's wiring to nets that hold
# still through both phases moves no charge and is left out.
proc blocks::branch_capacitance {capacitors tops along against unit} {
    lassign $capacitors units parasitics
    set value 0.0
    set found 0
    foreach top [string tolower $tops] {
        foreach bottom [string tolower $along] {
            if {[dict exists $units [list $top $bottom]]} {
                set value [expr {$value + [dict get $units [list $top $bottom]] * $unit}]
                incr found
            }
            set pair [lsort [list $top $bottom]]
            if {[dict exists $parasitics $pair]} {
                set value [expr {$value + [dict get $parasitics $pair]}]
            }
        }
        foreach bottom [string tolower $against] {
            set pair [lsort [list $top $bottom]]
            if {[dict exists $parasitics $pair]} {
                set value [expr {$value - [dict get $parasitics $pair]}]
            }
        }
    }
    if {!$found} {
        error "no MIM units from $tops to $along"
    }
    return $value
}

# Mean of both sides, each given as {tops along against}
proc blocks::branch_pair {capacitors positive negative unit} {
    set p [branch_capacitance $capacitors {*}$positive $unit]
    set n [branch_capacitance $capacitors {*}$negative $unit]
    return [expr {($p + $n) / 2.0}]
}

# Capacitances of the resonator and adder branches, in farads. The C1
# bank is read whole for range 1, so the wiring between its two halves
# counts there only.
proc blocks::branches {resonator adder unit} {
    set result [dict create]
    foreach {name positive negative} {
        ci1  {g1a x1p x1n}     {g1b x1n x1p}
        ca0  {ra0p la0p la0n}  {ra0n la0n la0p}
        c1f  {rc1fp lc1fp lc1fn} {rc1fn lc1fn lc1fp}
        c1   {{rc1fp rc1sp} {lc1fp lc1sp} {lc1fn lc1sn}}
             {{rc1fn rc1sn} {lc1fn lc1sn} {lc1fp lc1sp}}
        ci2  {g2a wp wn}       {g2b wn wp}
        cc0  {rc0p lc0p lc0n}  {rc0n lc0n lc0p}
        ca1  {ra1p la1p la1n}  {ra1n la1n la1p}
    } {
        dict set result $name [branch_pair $resonator $positive $negative $unit]
    }
    foreach {name positive negative} {
        cf3  {g3a vop von}     {g3b von vop}
        cu3  {rup lup lun}     {run lun lup}
        cx3  {rxp lxp lxn}     {rxn lxn lxp}
    } {
        dict set result $name [branch_pair $adder $positive $negative $unit]
    }
    return $result
}

# Branches as whole units alone, for the nominal coefficients
proc blocks::unit_branches {unit} {
    set result [dict create]
    foreach {name count} {ci1 10 ca0 4 c1f 10 c1 20 ci2 10 cc0 10 ca1 2 cf3 10 cu3 3 cx3 7} {
        dict set result $name [expr {$count * $unit}]
    }
    return $result
}

# Loop coefficients from branch capacitances and the state scale k
proc blocks::coefficients {branches k} {
    dict with branches {
        set a0 [expr {$ca0 / $ci1 / $k}]
        set a1 [expr {$ca1 / $ci2 / $k}]
        return [dict create \
            a0 $a0 b0 $a0 a1 $a1 b1 $a1 \
            a2 [expr {$cu3 / $cx3 / $k}] \
            c0 [expr {$cc0 / $ci2}] \
            c1_r0 [expr {$c1f / $ci1}] \
            c1_r1 [expr {$c1 / $ci1}] \
            k $k]
    }
}

# ===========================================================================
# Noise
# ===========================================================================

# Complex helpers on {re im}
proc blocks::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in the loop transfer"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc blocks::complex_add {args} {
    set re 0.0
    set im 0.0
    foreach a $args {
        set re [expr {$re + [lindex $a 0]}]
        set im [expr {$im + [lindex $a 1]}]
    }
    return [list $re $im]
}

proc blocks::complex_scale {a s} {
    return [list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]]
}

# Transfers to y at frequency f (units of fs) of the linearised loop, with
# the quantizer as y = v + e:
#   v          = a2 u + x1 + nv
#   w (1 - 1/z) = c0 x1 + a1 u - b1 y + n2
#   x1 (z - 1)  = a0 u - b0 y - c1 w + n1
# With I = 1 / (1 - 1/z) and D = z - 1 + c1 c0 I, which is zero at the
# resonance, y (D + b0 - c1 I b1) = (a2 D + a0 - c1 I a1) u + n1 - c1 I n2
# + D (nv + e). Returns a dict of complex transfers from u, e, n1, n2, nv.
proc blocks::loop_transfers {coefficients c1 frequency} {
    variable pi
    dict with coefficients {}
    set angle [expr {2.0 * $pi * $frequency}]
    set z [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set zinv [list [expr {cos($angle)}] [expr {-sin($angle)}]]
    set one {1.0 0.0}

    set integrator [complex_divide $one [complex_add $one [complex_scale $zinv -1.0]]]
    set ci [complex_scale $integrator $c1]
    set d [complex_add $z {-1.0 0.0} [complex_scale $ci $c0]]

    set closing [complex_add $d [list $b0 0.0] [complex_scale $ci [expr {-$b1}]]]
    set signal  [complex_add [complex_scale $d $a2] [list $a0 0.0] [complex_scale $ci [expr {-$a1}]]]

    set result [dict create]
    dict set result u  [complex_divide $signal $closing]
    dict set result e  [complex_divide $d $closing]
    dict set result nv [complex_divide $d $closing]
    dict set result n1 [complex_divide $one $closing]
    dict set result n2 [complex_divide [complex_scale $ci -1.0] $closing]
    return $result
}

proc blocks::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Input-referred noise per sample in FS at one range. Sources are a list of
# {name point variance}, the variance in FS^2 of the state it enters (n1 for
# INT1, n2 for INT2, nv for the adder output). Returns {total contributions}.
proc blocks::refer_noise {coefficients c1 frequency sources} {
    set transfers [loop_transfers $coefficients $c1 $frequency]
    set signal [magnitude [dict get $transfers u]]
    set total 0.0
    set contributions {}
    foreach source $sources {
        lassign $source name point variance
        if {![dict exists $transfers $point]} {
            error "noise source $name enters at unknown point $point"
        }
        if {![number $variance] || $variance < 0.0} {
            error "noise source $name has no valid variance: $variance"
        }
        set gain [expr {[magnitude [dict get $transfers $point]] / $signal}]
        set referred [expr {$gain * $gain * $variance}]
        set total [expr {$total + $referred}]
        lappend contributions $name [expr {sqrt($referred)}]
    }
    return [list [expr {sqrt($total)}] $contributions]
}

# Noise sources of one range, in FS^2 of the state they enter.
#
# How the estimate is summed:
#  - kT/C: every switched branch samples on one phase and transfers on the
#    other, so each side carries 2 kT C of charge noise per cycle, and the
#    differential state takes 4 kT C / Ci^2 (volts^2) of it;
#  - OTA: the virtual-ground noise of each integrating network, integrated
#    by .noise over the whole band, stays on the branch capacitance Cs when
#    it opens, which leaves (Cs / Ci)^2 vg^2 on the state;
#  - each term is divided by k^2 to reach FS^2 of the state, and referred to
#    the modulator input by the loop's transfer at the notch centre against
#    the signal's (loop_transfers), then all are added as uncorrelated.
# The adder terms enter where the quantization noise does and are shaped
# away. The result is white per sample and is stated as an estimate.
proc blocks::noise_sources {branches range temperature vg k} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    dict with branches {}
    set c1 [expr {$range ? $c1 : $c1f}]
    set s1 [expr {$range ? "int1_ph2_r1" : "int1_ph2_r0"}]
    set s2 [expr {$range ? "int2_ph1_r1" : "int2_ph1_r0"}]
    set cs1 [network_capacitance int1_ph1]
    set cs2 [network_capacitance $s1]
    set cs3 [network_capacitance $s2]
    set cf [expr {10 * $blocks::unit_network}]

    set sources {}
    foreach {name point capacitance integrating} [list \
            ktc_a0b0 n1 $ca0 $ci1 \
            ktc_c1   n1 $c1  $ci1 \
            ktc_c0   n2 $cc0 $ci2 \
            ktc_a1b1 n2 $ca1 $ci2 \
            ktc_u3   nv $cu3 $cf3 \
            ktc_x1_3 nv $cx3 $cf3] {
        set volts2 [expr {4.0 * $kt * $capacitance / ($integrating * $integrating)}]
        lappend sources [list $name $point [expr {$volts2 / ($k * $k)}]]
    }
    foreach {name point network cs} [list \
            ota_int1_ph1 n1 int1_ph1 $cs1 \
            ota_int1_ph2 n1 $s1 $cs2 \
            ota_int2_ph1 n2 $s2 $cs3] {
        if {![dict exists $vg $network]} {
            error "no virtual-ground noise for $network"
        }
        set volts2 [expr {($cs / $cf) ** 2 * [dict get $vg $network] ** 2}]
        lappend sources [list $name $point [expr {$volts2 / ($k * $k)}]]
    }
    return $sources
}

# Noise of both ranges, the larger one, and lines of every contribution
proc blocks::noise_estimate {branches coefficients temperature vg k} {
    set noise 0.0
    set lines {}
    foreach range {0 1} {
        set c1 [dict get $coefficients c1_r$range]
        set sources [noise_sources $branches $range $temperature $vg $k]
        lassign [refer_noise $coefficients $c1 [measure::centre $range] $sources] total contributions
        set noise [expr {max($noise, $total)}]
        foreach {name rms} $contributions {
            lappend lines [format "  range %d  %-14s %10.3e FS" $range $name $rms]
        }
        lappend lines [format "  range %d  %-14s %10.3e FS" $range total $total]
    }
    return [list $noise $lines]
}

proc blocks::network_capacitance {network} {
    variable network_table
    variable unit_network
    variable wire_network
    lassign [dict get $network_table $network] units wires
    return [expr {$units * $unit_network + $wires * $wire_network}]
}

proc blocks::network_load {network} {
    variable network_table
    variable unit_network
    variable wire_network
    lassign [dict get $network_table $network] units wires load extra
    return [expr {$load * $unit_network + $wire_network + $extra}]
}

proc blocks::network_phase {network} {
    variable network_table
    return [lindex [dict get $network_table $network] 4]
}

# Deck lines that place the OTA in a network
proc blocks::network_alters {network} {
    set phase [network_phase $network]
    return [join [list \
        "alterparam cs = [network_capacitance $network]" \
        "alterparam cl = [network_load $network]" \
        "alterparam ph1v = [expr {$phase == 1}]" \
        "alterparam ph2v = [expr {$phase == 2}]"] \n]
}

# ===========================================================================
# Block runs
# ===========================================================================

proc blocks::run_folder {name} {
    set directory [file join [environment SIGNOFF_DIR] $name]
    file mkdir $directory
    return $directory
}

# ---------------------------------------------------------------- OTA
proc blocks::ota_control {} {
    variable networks
    variable v_edge
    variable clip_levels
    set text {
* DC gain balanced, at the output edge each way, then up and down the
* output range for the clipping level
setplot const
let vods = vector(VODCOUNT)
VODSET
let j = 0
while j lt VODCOUNT
  let vodj = vods[j]
  alterparam vod = $&vodj
  reset
  alter via acmag = 1
  alter vib acmag = -1
  op
  ac lin 1 1k 1k
  let gain_db = db(mag((v(outp) - v(outn))/(v(gp) - v(gn))))
  let cunit = mag(i(vcu))/(2*pi*1e3)
  echo "@ level_$&j $&gain_db"
  let j = j + 1
end
echo "@ unit_cap $&cunit"
alter via acmag = 0
alter vib acmag = 0
}
    # level_0 to level_2 are gain_0 to gain_2, then each clipping level
    # up and down: level_3+2j is plus_j, level_4+2j minus_j
    set levels [list 0.0 [expr {2.0 * $v_edge}] [expr {-2.0 * $v_edge}]]
    foreach level $clip_levels {
        lappend levels [expr {2.0 * $level}] [expr {-2.0 * $level}]
    }
    set assignments {}
    foreach level $levels index [lsearch -all $levels *] {
        lappend assignments "let vods\[$index\] = $level"
    }
    set text [string map [list VODCOUNT [llength $levels] VODSET [join $assignments \n]] $text]

    set cf [expr {10 * $blocks::unit_network}]
    foreach network $networks {
        set vstep [expr {4.0 * $v_edge * $cf / [network_capacitance $network]}]
        append text [string map [list NET $network ALTERS [network_alters $network] \
            VSTEP $vstep VSTART [expr {-2.0 * $v_edge}]] {
* ---------------------------------------------------------------- NET
ALTERS
alterparam vod = 0
alterparam vstep = 0
reset
alter via acmag = 1
alter vib acmag = -1
ac dec 40 1k 20g
let tv = -(v(yn) - v(yp))/(v(gn) - v(gp))
let aol = mag((v(outp) - v(outn))/(v(gp) - v(gn)))
set pv = $curplot
alter via acmag = 0
alter vib acmag = 0
alter iia acmag = 1
alter iib acmag = -1
ac dec 40 1k 20g
let ix = (i(vib) - i(via))/2
let ti = (1 - ix)/ix
let tdm = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let mdm = mag(tdm)
let ratio = mdm/{$pv}.aol
let fdm = -1
meas ac fdm when mdm=1 fall=1
meas ac beta find ratio at=1e6
echo "@ fc_NET $&fdm"
echo "@ beta_NET $&beta"
alter iia acmag = 0
alter iib acmag = 0
noise v(gp,gn) via dec 20 1k 20g
let vg = onoise_total
echo "@ vg_NET $&vg"
alterparam vod = VSTART
alterparam vstep = VSTEP
reset
tran 10p 14n
let vout = v(outp) - v(outn)
wrdata step_NET.txt vout
}]
    }
    return $text
}

proc blocks::ota_run {} {
    variable root
    variable networks
    variable v_edge
    set directory [run_folder ota]
    set deck [file join $directory ota.sp]
    write_deck $deck "* blocks: OTA gain, swing, crossover, noise and slew" \
        [list [file join $root benches blocks_ota.sp]] [ota_control]
    lassign [ngspice $deck] log seconds
    set values [parse_results [read_text $log] $log]

    variable clip_levels
    variable clip_gain_db
    set count [expr {3 + 2 * [llength $clip_levels]}]
    set names {unit_cap}
    for {set j 0} {$j < $count} {incr j} {
        lappend names level_$j
    }
    foreach network $networks {
        lappend names fc_$network beta_$network vg_$network
    }
    require $values $names $log
    for {set j 0} {$j < 3} {incr j} {
        dict set values gain_$j [dict get $values level_$j]
    }
    for {set j 0} {$j < [llength $clip_levels]} {incr j} {
        dict set values plus_$j [dict get $values level_[expr {3 + 2 * $j}]]
        dict set values minus_$j [dict get $values level_[expr {4 + 2 * $j}]]
    }

    set result [dict create \
        gain0_db     [dict get $values gain_0] \
        gain_edge_db [worst_gain [dict get $values gain_1] [dict get $values gain_2]] \
        v_edge       $v_edge \
        swing        [swing $clip_levels $values $clip_gain_db]]
    set vg [dict create]
    foreach network $networks {
        foreach name {fc beta} {
            set value [dict get $values ${name}_$network]
            if {$value <= 0.0} {
                error "$network: no $name found (see $log)"
            }
            dict set result ${name}_$network $value
        }
        dict set vg $network [dict get $values vg_$network]
        lassign [measure::read_wrdata [file join $directory step_$network.txt] 1] names time vout
        dict set result slew_$network [slew_rate $time $vout 1e-9]
    }
    return [list $result $vg [dict get $values unit_cap] $seconds]
}

# Small steps run in a deck of their own under KLU. Under Sparse 1.3 the
# output drifts by 60 uV over 50 ns through the 1e12 H and 1 Tohm bias
# loops, and the OTA run must keep Sparse for its .noise.
proc blocks::small_step_run {} {
    variable root
    variable networks
    variable small_step
    set directory [run_folder small]
    set control {}
    set cf [expr {10 * $blocks::unit_network}]
    foreach network $networks {
        set vstep [expr {$small_step * $cf / [network_capacitance $network]}]
        append control [string map [list NET $network ALTERS [network_alters $network] \
            VSTEP $vstep] {
ALTERS
alterparam vod = 0
alterparam vstep = VSTEP
reset
tran 0.1n 50n
let vout = v(outp) - v(outn)
wrdata small_NET.txt vout
}]
    }
    set deck [file join $directory small.sp]
    write_deck $deck "* blocks: small step in every OTA network" \
        [list [file join $root benches blocks_ota.sp]] $control {".options klu reltol=1e-5"}
    lassign [ngspice $deck] log seconds
    return $seconds
}

# Phase-end error of every network from its small step, over the high time
# of the network's own phase
proc blocks::phase_end_errors {values} {
    variable networks
    variable small_start
    set directory [run_folder small]
    set result [dict create]
    foreach network $networks {
        set duration [dict get $values t_ph[network_phase $network]]
        lassign [measure::read_wrdata [file join $directory small_$network.txt] 1] names time vout
        dict set result eps_$network [phase_end_error $time $vout $small_start $duration]
    }
    return $result
}

# ---------------------------------------------------------------- levels above the listed cells
proc blocks::level_includes {} {
    variable root
    set result {}
    foreach cell {swn swp swt inv nand2 nand3 nor2} {
        lappend result [file join $root build netlist $cell.spice]
    }
    foreach level {adder quantizer} {
        lappend result [file join $root spice $level.spice]
    }
    foreach path $result {
        if {![file isfile $path]} {
            error "missing $path (run make netlists)"
        }
    }
    return $result
}

# ---------------------------------------------------------------- clock
proc blocks::clock_run {} {
    variable root
    set directory [run_folder clock]
    set deck [file join $directory clock.sp]
    write_deck $deck "* blocks: clock phases under their loads" \
        [concat [level_includes] [list [file join $root benches blocks_clock.sp]]] \
        "run\nwrdata clock.txt v(ph1) v(ph2)"
    lassign [ngspice $deck] log seconds
    lassign [measure::read_wrdata [file join $directory clock.txt] 2] names time ph1 ph2
    set level [expr {[environment SIGNOFF_VDD] / 2.0}]
    set start [expr {1.0 / 30e6}]
    set t_ph1 [tcl::mathfunc::min {*}[high_times $time $ph1 $level $start]]
    set t_ph2 [tcl::mathfunc::min {*}[high_times $time $ph2 $level $start]]
    return [list [dict create t_ph1 $t_ph1 t_ph2 $t_ph2] $seconds]
}

# ---------------------------------------------------------------- comparator
# The offset is the input VIP - VIN at which Y flips, so the quantizer gives
# y = sign(VIP - VIN - comp_offset).
proc blocks::comparator_run {} {
    variable root
    set directory [run_folder comparator]
    set deck [file join $directory comparator.sp]
    write_deck $deck "* blocks: quantizer offset from a slow triangle" \
        [concat [level_includes] [list [file join $root benches blocks_comparator.sp]]] \
        "run\nwrdata decisions.txt v(ph2) v(y) v(qp) v(qn)"
    lassign [ngspice $deck] log seconds
    lassign [measure::read_wrdata [file join $directory decisions.txt] 4] names time ph2 y qp qn
    set vdd [environment SIGNOFF_VDD]
    lassign [decisions $time $ph2 $y $qp $qn $vdd [expr {1.0 / 30e6}]] inputs bits
    if {[lindex $bits 0] != 0 || [tcl::mathfunc::max {*}$bits] != 1} {
        error "quantizer does not give Y low at the negative end and high at the positive end"
    }
    return [list [dict create comp_offset [flip_level $inputs $bits]] $seconds]
}

# Input at each PH2 fall (the decision) and Y half a period later
proc blocks::decisions {time ph2 y qp qn vdd period} {
    set ends {}
    foreach edge [measure::crossings $time $ph2 [expr {$vdd / 2.0}] falling] {
        if {$edge + 0.5 * $period < [lindex $time end]} {
            lappend ends $edge
        }
    }
    if {[llength $ends] < 4} {
        error "only [llength $ends] decisions in the run"
    }
    set later {}
    foreach edge $ends {
        lappend later [expr {$edge + 0.5 * $period}]
    }
    set inputs {}
    foreach p [measure::sample $time $qp $ends] n [measure::sample $time $qn $ends] {
        lappend inputs [expr {$p - $n}]
    }
    set bits {}
    foreach value [measure::sample $time $y $later] {
        if {$value > 0.8 * $vdd} {
            lappend bits 1
        } elseif {$value < 0.2 * $vdd} {
            lappend bits 0
        } else {
            error "Y is at $value V, neither high nor low, half a period after a decision"
        }
    }
    return [list $inputs $bits]
}

# ---------------------------------------------------------------- ring
# Runs the ring deck itself through the corner's header and cells. The
# deck's $ROOT is filled in, and its includes of cells that the netlist
# already holds are dropped, as signoff does for a plain deck.
proc blocks::ring_deck_body {text root} {
    variable netlist_cells
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set cell [file rootname [file tail $path]]
            if {$cell in $netlist_cells} {
                continue
            }
            set line [string map [list {$ROOT} $root] $line]
        } elseif {[string first {$ROOT} $line] >= 0} {
            error "ring deck uses \$ROOT outside an include: $line"
        }
        lappend result $line
    }
    return [join $result "\n"]
}

proc blocks::ring_run {range} {
    variable root
    set directory [run_folder ring_r$range]
    set body [file join $directory ring_body.sp]
    write_text $body [ring_deck_body [read_text [file join $root benches ring.sp]] $root]
    set deck [file join $directory ring.sp]
    write_deck $deck "* blocks: resonator ringing at range $range" [list $body] "" \
        [list ".param range=$range"]
    lassign [ngspice $deck] log seconds

    set saved [list $::env(SIGNOFF_DIR) [expr {[info exists ::env(SIGNOFF_RANGE)] ? $::env(SIGNOFF_RANGE) : ""}]]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_RANGE) $range
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root benches ring_post.tcl] 2>@1} output]
    cd $here
    set ::env(SIGNOFF_DIR) [lindex $saved 0]
    if {[lindex $saved 1] eq ""} {
        unset ::env(SIGNOFF_RANGE)
    } else {
        set ::env(SIGNOFF_RANGE) [lindex $saved 1]
    }
    if {$status} {
        error "ring_post.tcl failed at range $range: $output"
    }
    return [list [dict create ring_r$range [ring_frequency $output]] $seconds $output]
}

proc blocks::ring_frequency {text} {
    if {![regexp -line {^ring frequency (\S+) fs,} $text -> value] || ![number $value]} {
        error "no ringing frequency in the ring post-processing output"
    }
    if {$value <= 0.0 || $value >= 0.5} {
        error "ringing frequency $value fs is outside 0 to 0.5"
    }
    return [expr {double($value)}]
}

# ===========================================================================
# One corner
# ===========================================================================

proc blocks::say {handle text} {
    puts $handle $text
    flush $handle
}

# Runs every block run of the corner in $SIGNOFF_DIR and writes
# model_params.txt there; returns the parameters
proc blocks::run_corner {{output stdout}} {
    variable root
    variable k
    set directory [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    set temperature [environment SIGNOFF_TEMP]
    set netlist [environment SIGNOFF_NETLIST]
    environment SIGNOFF_HEADER
    set handle [open [file join $directory blocks.log] w]
    set log [list $handle $output]

    set values [dict create]
    set times {}

    # OTA networks
    lassign [ota_run] ota vg unit seconds
    set values [dict merge $values $ota]
    lappend times ota $seconds

    # The capacitor ratios are read from the extracted netlist, not simulated,
    # so they hold no finite-gain error, which the model adds on its own
    # from the gain and feedback factors.
    set branches [branches [read_capacitors $netlist resonator] \
        [read_capacitors [file join $root spice adder.spice] adder] $unit]
    set values [dict merge $values [coefficients $branches $k]]

    # clock and comparator
    lassign [clock_run] clock seconds
    set values [dict merge $values $clock]
    lappend times clock $seconds
    lappend times small [small_step_run]
    set values [dict merge $values [phase_end_errors $values]]
    lassign [comparator_run] comparator seconds
    set values [dict merge $values $comparator]
    lappend times comparator $seconds

    # ringing, with the post-processing output kept out of stdout, since
    # signoff would read its err_pct line as a figure of this bench
    foreach range {0 1} {
        lassign [ring_run $range] ring seconds post
        set values [dict merge $values $ring]
        lappend times ring_r$range $seconds
        say $handle "ring deck at range $range:\n[string trim $post]"
    }

    # noise estimate
    lassign [noise_estimate $branches $values $temperature $vg $k] noise lines
    dict set values noise_rms $noise

    set header [format "corner %s, VDD %s V, %s C, commit %s" $corner $vdd $temperature [commit]]
    append header "\nblock runs of tcl/blocks.tcl; noise_rms is an estimate from .noise and kT/C"
    write_params [file join $directory model_params.txt] $header $values

    # report, with no "name = value" lines, which signoff would read as figures
    foreach channel $log {
        say $channel "block runs at $corner: [file join $directory model_params.txt]"
        set total 0.0
        foreach {name seconds} $times {
            say $channel [format "  run %-12s %7.1f s of CPU" $name $seconds]
            set total [expr {$total + $seconds}]
        }
        say $channel [format "  all runs         %7.1f s of CPU" $total]
        say $channel "branch capacitance (fF, mean of both sides)"
        dict for {name value} $branches {
            say $channel [format "  %-6s %9.2f" $name [expr {$value * 1e15}]]
        }
        say $channel "coefficients, extracted and from unit counts"
        set nominal [coefficients [unit_branches $unit] $k]
        foreach name {a0 b0 a1 b1 a2 c0 c1_r0 c1_r1} {
            say $channel [format "  %-6s %9.5f %9.5f" $name [dict get $values $name] [dict get $nominal $name]]
        }
        say $channel "noise per branch, referred to the input, per sample (estimate)"
        foreach line $lines {
            say $channel $line
        }
        say $channel "parameters"
        foreach name [model::param_names] {
            say $channel [format "  %-18s %.6g" $name [dict get $values $name]]
        }
    }
    close $handle
    return $values
}

proc blocks::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return unknown
    }
    return $hash
}
