# ===========================================================================
# gates_spice.tcl: gate-level Verilog to a SPICE subcircuit
# ===========================================================================

package require Tcl 8.6

namespace eval gates {
    variable supplies    {VPWR VDD VPB VDD VGND VSS VNB VSS}
    variable output_pins {X Y Q Q_N HI LO COUT SUM}

    # Same drain extension as the kit's xschem transistor symbols
    variable diffusion 0.29
}

proc gates::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# ---------------------------------------------------------------- Verilog
# Tokens as {kind text line}, comments and attributes removed
proc gates::tokens {text} {
    set tokens {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {$char eq "\n"} {
            incr line
            incr i
        } elseif {[string is space $char]} {
            incr i
        } elseif {[string range $text $i $i+1] eq "//"} {
            set end [string first "\n" $text $i]
            set i [expr {$end < 0 ? $length : $end}]
        } elseif {[string range $text $i $i+1] in {"/*" "(*"}} {
            set close [expr {$char eq "/" ? "*/" : "*)"}]
            set end [string first $close $text $i+2]
            if {$end < 0} {
                error "line $line: comment or attribute not closed"
            }
            incr line [regexp -all "\n" [string range $text $i $end]]
            set i [expr {$end + 2}]
        } elseif {$char eq "\\"} {
            regexp -start $i {\\(\S+)} $text -> name
            lappend tokens [list name $name $line]
            incr i [expr {[string length $name] + 1}]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} [string range $text $i end] word]} {
            lappend tokens [list name $word $line]
            incr i [string length $word]
        } elseif {[regexp {^[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)?} [string range $text $i end] number]} {
            lappend tokens [list number $number $line]
            incr i [string length $number]
        } elseif {[string first $char "().,;=\[\]:\{\}#"] >= 0} {
            lappend tokens [list $char $char $line]
            incr i
        } else {
            error "line $line: unexpected character \"$char\""
        }
    }
    return $tokens
}

# Parser state over one token list
proc gates::next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        error "unexpected end of the netlist"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc gates::expect {kind} {
    lassign [next] found text line
    if {$found ne $kind} {
        error "line $line: expected \"$kind\", found \"$text\""
    }
    return $text
}

proc gates::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

# A net reference: a name, or one bit of a bus
proc gates::net_reference {} {
    lassign [next] kind text line
    if {$kind eq "number"} {
        error "line $line: constant $text on a net, expected a tie cell"
    }
    if {$kind ne "name"} {
        error "line $line: expected a net, found \"$text\""
    }
    if {[peek] eq "\["} {
        next
        set bit [expect number]
        expect "\]"
        append text "\[$bit\]"
    }
    return $text
}

# Returns a dict: module, ports (in header order), directions, instances
# (each {cell name {pin net ...}}) and aliases (each {net net})
proc gates::parse_verilog {text} {
    variable tokens [tokens $text]
    variable position 0

    while {[peek] ne "" && [lindex $tokens $position 1] ne "module"} {
        next
    }
    expect name
    set module [expect name]
    set ports {}
    expect (
    while {[peek] ne ")"} {
        lappend ports [expect name]
        if {[peek] eq ","} {
            next
        }
    }
    expect )
    expect ";"

    set directions [dict create]
    set instances {}
    set aliases {}
    while 1 {
        lassign [next] kind word line
        if {$kind ne "name"} {
            error "line $line: unexpected \"$word\""
        }
        switch -- $word {
            endmodule {
                break
            }
            input - output - inout - wire {
                if {[peek] eq "\["} {
                    if {$word ne "wire"} {
                        error "line $line: bus port, expected single bits"
                    }
                    while {[lindex [next] 0] ne "\]"} {}
                }
                while 1 {
                    set name [expect name]
                    if {$word ne "wire"} {
                        dict set directions $name $word
                    }
                    if {[peek] ne ","} {
                        break
                    }
                    next
                }
                expect ";"
            }
            assign {
                set left [net_reference]
                expect =
                set right [net_reference]
                expect ";"
                lappend aliases [list $left $right]
            }
            default {
                if {[peek] eq "#"} {
                    error "line $line: parameters on cell $word"
                }
                set name [expect name]
                expect (
                set pins [dict create]
                while {[peek] ne ")"} {
                    expect .
                    set pin [expect name]
                    expect (
                    if {[peek] ne ")"} {
                        dict set pins $pin [net_reference]
                    }
                    expect )
                    if {[peek] eq ","} {
                        next
                    }
                }
                expect )
                expect ";"
                lappend instances [list $word $name $pins]
            }
        }
    }

    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port of $module has no direction"
        }
    }
    if {[llength $instances] == 0} {
        error "module $module has no cells"
    }
    return [dict create module $module ports $ports directions $directions \
        instances $instances aliases $aliases]
}

# ---------------------------------------------------------------- kit cells
# Returns a dict of cell name to {pins lines}
proc gates::parse_library {text} {
    set cells [dict create]
    set cell ""
    set lines {}
    foreach raw [split [regsub -all {\n\+} $text " "] "\n"] {
        set line [string trim $raw]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set cell $name
            set cell_pins [regexp -all -inline {\S+} $pins]
            set lines {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$cell ne ""} {
                dict set cells $cell [list $cell_pins $lines]
            }
            set cell ""
        } elseif {$cell ne "" && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    if {[dict size $cells] == 0} {
        error "no subcircuits in the cell library"
    }
    return $cells
}

# A SPICE number with an optional scale suffix
proc gates::spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "\"$text\" is not a SPICE number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set suffix [string tolower $suffix]
    return [expr {$suffix eq "" ? double($number) : $number * [dict get $scale $suffix]}]
}

# Adds ad, as, pd and ps to a transistor line that has none. The kit's
# lengths are in microns under its scale option, so the estimate is too.
proc gates::add_junctions {line} {
    variable diffusion
    set fields [regexp -all -inline {\S+} $line]
    if {[string toupper [string index $line 0]] ne "X"
            || ![string match -nocase "sky130_fd_pr__*fet*" [lindex $fields 5]]} {
        return $line
    }
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $field -> key value]} {
            error "transistor line without key=value: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    if {![dict exists $parameters w]} {
        error "transistor without w: $line"
    }
    if {[dict exists $parameters ad]} {
        return $line
    }
    set width [spice_value [dict get $parameters w]]
    set area      [expr {$width * $diffusion}]
    set perimeter [expr {2.0 * ($width + $diffusion)}]
    return [format "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $line $area $area $perimeter $perimeter]
}

# ---------------------------------------------------------------- nets
# SPICE-safe, case-insensitively unique names; nets must start with a letter
proc gates::spice_names {nets fixed {lead n}} {
    set names [dict create]
    set taken [dict create]
    foreach name $fixed {
        dict set taken [string tolower $name] 1
    }
    foreach net $nets {
        if {$net in $fixed} {
            dict set names $net $net
            continue
        }
        set base [regsub -all {[^A-Za-z0-9_]} $net _]
        if {$lead ne "" && ![regexp {^[A-Za-z]} $base]} {
            set base $lead$base
        }
        set name $base
        set count 1
        while {[dict exists $taken [string tolower $name]]} {
            set name ${base}_[incr count]
        }
        dict set taken [string tolower $name] 1
        dict set names $net $name
    }
    return $names
}

# ---------------------------------------------------------------- netlist
# Options: -ports {order}, -internal_load 3f, -output_load 20f
proc gates::convert {verilog_text library_text args} {
    variable supplies
    variable output_pins
    set options [dict create -ports {} -internal_load 3f -output_load 20f]
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    dict for {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set design [parse_verilog $verilog_text]
    set module [dict get $design module]
    set ports  [dict get $design ports]

    set order [dict get $options -ports]
    if {$order eq ""} {
        set order $ports
    }
    if {[lsort $order] ne [lsort $ports] || [llength [lsort -unique $order]] != [llength $order]} {
        error "module $module has ports {$ports}, expected {$order}"
    }
    foreach supply {VDD VSS} {
        if {$supply in $ports} {
            error "module $module already has a port $supply"
        }
    }

    # joined nets take the port name where there is one
    set alias [dict create]
    foreach pair [dict get $design aliases] {
        lassign $pair left right
        foreach net {left right} {
            while {[dict exists $alias [set $net]]} {
                set $net [dict get $alias [set $net]]
            }
        }
        if {$left eq $right} {
            continue
        }
        if {$left in $ports && $right in $ports} {
            error "ports $left and $right are joined"
        }
        if {$left in $ports} {
            dict set alias $right $left
        } else {
            dict set alias $left $right
        }
    }

    set library [parse_library $library_text]
    set used {}
    set rows {}
    set nets {}
    set opens {}
    set connected [dict create]
    foreach instance [dict get $design instances] {
        lassign $instance cell name pins
        if {![dict exists $library $cell]} {
            error "unknown cell $cell (instance $name)"
        }
        set cell_pins [lindex [dict get $library $cell] 0]
        dict for {pin net} $pins {
            if {$pin ni $cell_pins} {
                error "cell $cell has no pin $pin (instance $name)"
            }
        }
        set row {}
        foreach pin $cell_pins {
            if {[dict exists $supplies $pin]} {
                lappend row [list supply [dict get $supplies $pin]]
            } elseif {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
                while {[dict exists $alias $net]} {
                    set net [dict get $alias $net]
                }
                lappend row [list net $net]
                lappend nets $net
                dict set connected $net 1
            } elseif {$pin in $output_pins} {
                lappend row [list open ${name}_$pin]
                lappend opens ${name}_$pin
            } else {
                error "input $pin of instance $name ($cell) is not connected"
            }
        }
        lappend rows [list $name $cell $row]
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    foreach port $ports {
        if {![dict exists $connected $port]} {
            error "port $port connects to no cell"
        }
    }

    set nets [lsort -unique $nets]
    set names [spice_names [concat $ports $nets $opens] [concat $ports VDD VSS]]
    set instance_names [spice_names [lmap row $rows {lindex $row 0}] {} ""]

    # ------------------------------------------------ write
    set out {}
    lappend out ".subckt $module [join $order] VDD VSS"
    foreach row $rows {
        lassign $row name cell nodes
        set line "x[dict get $instance_names $name]"
        foreach node $nodes {
            lassign $node kind net
            append line " " [expr {$kind eq "supply" ? $net : [dict get $names $net]}]
        }
        lappend out "$line $cell"
    }
    lappend out ""
    lappend out "* ================================================================ wire-load estimates"
    foreach net $nets {
        if {$net in $ports && [dict get $design directions $net] ne "output"} {
            continue
        }
        set load [dict get $options [expr {$net in $ports ? "-output_load" : "-internal_load"}]]
        set spice [dict get $names $net]
        lappend out "cw$spice $spice VSS $load"
    }
    lappend out ".ends $module"
    lappend out ""

    lappend out "* ================================================================ kit cells"
    lappend out "* Junction areas and perimeters are estimated from W with a 0.29 um"
    lappend out "* drain extension, because the kit's cell netlists carry none."
    foreach cell $used {
        lassign [dict get $library $cell] cell_pins lines
        lappend out ""
        lappend out ".subckt $cell [join $cell_pins]"
        foreach line $lines {
            lappend out [add_junctions $line]
        }
        lappend out ".ends $cell"
    }
    return [join $out "\n"]\n
}

# ---------------------------------------------------------------- command
# tclsh gates_spice.tcl NETLIST.v KIT.spice OUT.spice [-ports {...}] [-internal_load C] [-output_load C]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
        puts stderr "usage: tclsh gates_spice.tcl NETLIST.v KIT.spice OUT.spice ?-ports {...}? ?-internal_load C? ?-output_load C?"
        exit 2
    }
    lassign $argv verilog library output
    if {[catch {
        set text [gates::convert [gates::read_text $verilog] [gates::read_text $library] {*}[lrange $argv 3 end]]
        set handle [open $output.tmp w]
        puts -nonewline $handle "* [file tail $output]: gate netlist from [file tail $verilog], written by gates_spice.tcl\n\n$text"
        close $handle
        file rename -force $output.tmp $output
    } message]} {
        file delete -force $output.tmp
        puts stderr "gates_spice: $message"
        exit 1
    }
}
