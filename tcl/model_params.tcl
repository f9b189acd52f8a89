# ===========================================================================
# model_params.tcl: block-figure file of the loop model
# ===========================================================================

package require Tcl 8.6

namespace eval model {
    variable networks {int1_ph1 int1_ph2_r0 int1_ph2_r1 int2_ph1_r0 int2_ph1_r1 adder_ph2}

    # Non-ideality groups of the model and the names each one takes
    variable groups [dict create \
        coefficients {a0 b0 a1 b1 a2 c0 c1_r0 c1_r1} \
        gain         {gain0_db gain_edge_db v_edge beta_*} \
        settling     {fc_*} \
        phase_end    {eps_*} \
        slew         {slew_*} \
        clipping     {swing} \
        offset       {comp_offset} \
        noise        {noise_rms}]

    # Values shared by several groups, and the transistor ringing the
    # model is compared with
    variable shared {k t_ph1 t_ph2}
    variable reference {ring_r0 ring_r1}
}

# Every name a parameter file must hold
proc model::param_names {} {
    variable groups
    variable shared
    variable reference
    variable networks
    set names {}
    foreach group [dict keys $groups] {
        foreach name [dict get $groups $group] {
            if {[string index $name end] eq "*"} {
                foreach network $networks {
                    lappend names [string range $name 0 end-1]$network
                }
            } else {
                lappend names $name
            }
        }
    }
    return [concat $names $shared $reference]
}

# Accepted values of a name as {low high}, low itself excluded unless a
# third element says so, {} where any number goes
proc model::param_range {name} {
    switch -glob -- $name {
        a0 - a1 - a2 - b0 - b1 - c0 - c1_* - k { return {0.0 10.0} }
        beta_*                                  { return {0.0 1.0} }
        gain0_db - gain_edge_db                 { return {0.0 200.0} }
        v_edge - swing                          { return {0.0 1.8} }
        fc_*                                    { return {1e6 1e11} }
        eps_*                                   { return {-0.5 0.5} }
        slew_*                                  { return {1e6 1e12} }
        t_ph1 - t_ph2                           { return {1e-10 1e-7} }
        noise_rms                               { return {0.0 1.0 included} }
        ring_*                                  { return {0.0 0.5} }
        comp_offset                             { return {-0.5 0.5} }
    }
    return {}
}

# Read name value lines into a dict. Fails on an unreadable file, a line
# that is not one name and one number, an unknown or repeated name, NaN or
# infinity, a value out of its range, and a missing name.
proc model::read_params {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set known [param_names]
    set params [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number is not \"name value\": $line"
        }
        lassign $fields name value
        if {$name ni $known} {
            error "$path line $number has an unknown name $name"
        }
        if {[dict exists $params $name]} {
            error "$path line $number repeats $name"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path line $number: $name is not a number: $value"
        }
        set range [param_range $name]
        if {$range ne ""} {
            lassign $range low high included
            if {!(($value > $low || ($included ne "" && $value == $low)) && $value <= $high)} {
                error "$path line $number: $name = $value is outside $low to $high"
            }
        }
        dict set params $name [expr {double($value)}]
    }

    set missing {}
    foreach name $known {
        if {![dict exists $params $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$path lacks [join $missing {, }]"
    }
    return $params
}

# Plusargs for the model from a parameter dict, with the groups in off left out
proc model::param_plusargs {params {off {}}} {
    variable groups
    variable shared
    foreach group $off {
        if {![dict exists $groups $group]} {
            error "unknown non-ideality $group, known: [join [dict keys $groups] {, }]"
        }
    }
    if {[dict size $params] == 0} {
        return {}
    }

    set plusargs {}
    foreach name $shared {
        lappend plusargs +$name=[format %.17g [dict get $params $name]]
    }
    dict for {group patterns} $groups {
        if {$group in $off} {
            continue
        }
        foreach pattern $patterns {
            foreach name [lsort [dict keys $params $pattern]] {
                lappend plusargs +$name=[format %.17g [dict get $params $name]]
            }
        }
    }
    return $plusargs
}
