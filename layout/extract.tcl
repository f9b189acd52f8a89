# ===========================================================================
# extract.tcl: merged-finger netlist with wiring capacitance
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
set outdir $root/build/pex
file mkdir $outdir/$cell
cd $outdir/$cell
file delete {*}[glob -nocomplain *.ext]
crashbackups stop
drc off

# ---------------------------------------------------------------- flat copy
# Subcell labels are dropped first: flattened, the same pin name of two
# instances would join their nets, and only the top cell's names matter.
gds read $root/build/layout/$cell.gds
foreach sub [cellname list allcells] {
    if {$sub eq $cell || [string match (*) $sub]} continue
    load $sub
    select top cell
    box values {*}[select bbox]
    erase labels
}
load $cell
flatten flat_$cell
load flat_$cell
cellname delete $cell
cellname rename flat_$cell $cell
load $cell

# ---------------------------------------------------------------- extraction
extract do local
extract no resistance
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o fingers.spice

# ---------------------------------------------------------------- merging
# Parallel fingers of equal width and length become one MOSFET of the summed
# width with nf fingers, as the schematic draws it. ext2spice's own merge is
# not used: it writes M=N with one finger's junction areas, which misstates
# the areas of a node, and the kit scales mismatch with w*l*mult, not M.
proc number {text} {
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpf]?)$} [string tolower $text] - value suffix]} {
        error "no number: $text"
    }
    expr {$value * [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]}
}

set in [open fingers.spice]
set text [string map [list "\n+" " "] [read $in]]
close $in

set lines {}
set groups [dict create]
set capacitors {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]

    # Magic's order of capacitors varies from run to run
    if {[string match -nocase c* [lindex $words 0]]} {
        lassign $words - first second value
        lappend capacitors [list {*}[lsort [list $first $second]] $value]
        continue
    }

    set mosfet [expr {[string match -nocase x* [lindex $words 0]] && [regexp { ad=} $line]}]
    if {!$mosfet || [regexp -nocase { (nf|m)=} $line]} {
        lappend lines [list $line]
        continue
    }

    lassign $words name drain gate source bulk model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] parameter value
        dict set values [string tolower $parameter] [number $value]
    }
    if {[lsort [dict keys $values]] ne {ad as l pd ps w}} {
        error "unexpected MOSFET parameters: $line"
    }
    set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $values w] [dict get $values l]]
    if {![dict exists $groups $key]} {
        dict set groups $key [list name $name drain $drain source $source nf 0 ad 0 as 0 pd 0 ps 0]
        lappend lines [list {} $key]
    }

    # a finger turned round adds its drain to the source side
    set group [dict get $groups $key]
    if {$drain ne [dict get $group drain]} {
        set values [dict merge $values [list ad [dict get $values as] as [dict get $values ad] \
                                             pd [dict get $values ps] ps [dict get $values pd]]]
    }
    foreach area {ad as pd ps} {
        dict set group $area [expr {[dict get $group $area] + [dict get $values $area]}]
    }
    dict incr group nf
    dict set groups $key $group
}

# ---------------------------------------------------------------- output
set out [open $outdir/$cell.spice w]
foreach entry $lines {
    lassign $entry line key
    if {[string match -nocase .ends* $line]} {
        foreach capacitor [lsort $capacitors] index [lsearch -all $capacitors *] {
            puts $out "C$index [join $capacitor]"
        }
    }
    if {$key ne ""} {
        lassign $key model gate bulk - width length
        set group [dict get $groups $key]
        dict with group {
            set line [format "%s %s %s %s %s %s ad=%.8g pd=%.8g as=%.8g ps=%.8g w=%.8g l=%.8g nf=%d" \
                $name $drain $gate $source $bulk $model $ad $pd $as $ps [expr {$width * $nf}] $length $nf]
        }
    }
    puts $out $line
}
close $out
quit -noprompt
