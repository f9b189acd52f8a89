# ===========================================================================
# resonator.tcl: Magic layout of the resonator and its OTA
# ===========================================================================

set root    [expr {[info exists env(ROOT)] ? $env(ROOT) : [file dirname [file dirname [file normalize [info script]]]]}]
set netdir  $root/build/netlist
set outdir  $root/build/layout
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.ext *.gds]
snap internal
drc off

# ---------------------------------------------------------------- geometry, um
set rail_pitch   0.6
set bus_pitch    1.0
set track_pitch  1.0
set device_gap   1.7
set cell_gap     1.0
set unit_pitch   8.1
set plate_half   2.7
set channel_edge 2.4

# C1 bank rows of switches per side, as in the netlist
set c1_vcm_switches  [llength [regexp -all -inline {\nxsc1fpm\d+} [read [open $root/spice/resonator.spice]]]]

# ---------------------------------------------------------------- drawing
proc grid {x} { expr {round($x * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.2} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc measure {layer x1 y1 x2 y2} {
    select clear
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

proc unique {items} {
    set out {}
    foreach item $items { if {$item ni $out} { lappend out $item } }
    return $out
}

# ---------------------------------------------------------------- netlists
# instance lines of one subcircuit: name, nets, model, parameters
proc subckt {file name} {
    set text [read [open $file]]
    regsub -all {\n\+} $text { } text
    regsub -all {'[^']*'} $text {0} text
    set inside 0
    set elements {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            break
        } elseif {$inside && [string match {[xX]*} [lindex $words 0]]} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            lappend elements [list [string range [lindex $words 0] 1 end] [lrange $nets 0 end-1] $model $params]
        }
    }
    return [list $ports $elements]
}

# one row entry per drawn device: model w l nf and nets d g s b (a MIM: top bottom)
proc devices {elements} {
    set out {}
    foreach e $elements {
        lassign $e name nets model params
        regsub {^sky130_fd_pr__} $model {} model
        if {$model eq "cap_mim_m3_1"} {
            dict set out $name [list [list $model 5 5 1 {*}$nets]]
            continue
        }
        set nf [dict get $params nf]
        set w  [expr {[dict get $params w] / double($nf)}]
        set l  [dict get $params l]
        # short gates get single fingers, because the kit staggers their contacts
        if {$l < 0.26 && $nf > 1} {
            dict set out $name [lrepeat $nf [list $model $w $l 1 {*}$nets]]
        } else {
            dict set out $name [list [list $model $w $l $nf {*}$nets]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- device cells
proc device {model w l nf} {
    global geometry
    set name [string map {. p} "${model}_${w}_${l}_$nf"]
    if {[info exists geometry($name)]} { return $name }
    load $name
    if {$model eq "cap_mim_m3_1"} {
        set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l]]
    } else {
        set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf \
            topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]
    }
    sky130::sky130_fd_pr__${model}_draw [sky130::sky130_fd_pr__${model}_check $p]
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    if {$model eq "cap_mim_m3_1"} {
        set geometry($name) [list $x1 $y1 $x2 $y2 0 0 0]
    } else {
        lassign [measure metal1 $x1 -0.01 $x2 0.01] left - right -
        set pitch [expr {$l + 0.29}]
        set pad [expr {(0.5 - $nf / 2.0) * $pitch}]
        lassign [measure metal1 [expr {$pad - 0.01}] 0 [expr {$pad + 0.01}] $y2] - bottom - top
        set geometry($name) [list $x1 $y1 $x2 $y2 [expr {$left + 0.115}] [expr {$right - 0.115}] \
            [expr {($bottom + $top) / 2.0}]]
    }
    return $name
}

# ---------------------------------------------------------------- row cells
# Devices in a row, each in its own guard ring. Drains, sources and rings drop
# in metal1 to metal2 rails below the row, gates and top plates rise to rails
# above it, so every net is one rail across the cell.
proc row {cell entries ports} {
    global geometry rail_pitch device_gap pins extent
    set names [lmap e $entries { device {*}[lrange $e 0 3] }]
    load $cell
    set x 0.0
    set low 0.0
    set high 0.0
    set drops {}
    set rises {}
    foreach e $entries name $names {
        lassign $e model w l nf d g s b
        lassign $geometry($name) x1 y1 x2 y2 ring_left ring_right pad
        set cx [expr {$x - $x1}]
        place $name $cx 0
        if {$model eq "cap_mim_m3_1"} {
            lappend rises [list [expr {$cx - 1.0}] $d cap $y2]
            lappend drops [list [expr {$cx + 1.0}] $g cap $y1]
        } else {
            set pitch [expr {$l + 0.29}]
            for {set i 0} {$i <= $nf} {incr i} {
                lappend drops [list [expr {$cx + ($i - $nf / 2.0) * $pitch}] [expr {$i % 2 ? $d : $s}] mos 0]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend rises [list [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}] $g mos $pad]
            }
            lappend drops [list [expr {$cx + $ring_left}] $b mos 0] [list [expr {$cx + $ring_right}] $b mos 0]
        }
        set low  [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set x    [expr {$cx + $x2 + $device_gap}]
    }
    set west -0.4
    set east [expr {$x - $device_gap + 0.4}]

    # rails
    set rails {}
    set k 0
    foreach net [unique [lmap t $drops {lindex $t 1}]] {
        set y [expr {$low - 1.0 - $k * $rail_pitch}]
        dict set below $net $y
        lappend rails [list $net $y]
        incr k
    }
    set bottom [expr {$low - 1.0 - $k * $rail_pitch}]
    set k 0
    set lift [expr {[lsearch -index 0 $entries cap_mim_m3_1] >= 0 ? 2.4 : 1.0}]
    foreach net [unique [lmap t $rises {lindex $t 1}]] {
        set y [expr {$high + $lift + $k * $rail_pitch}]
        dict set above $net $y
        lappend rails [list $net $y]
        incr k
    }
    set top [expr {$high + $lift + $k * $rail_pitch}]
    foreach r $rails {
        lassign $r net y
        rect metal2 $west [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    }

    # drops and rises
    foreach t $drops {
        lassign $t tx net kind from
        set y [dict get $below $net]
        if {$kind eq "mos"} {
            rect metal1 [expr {$tx - 0.13}] $from [expr {$tx + 0.13}] [expr {$y - 0.2}]
            via via1 $tx $y
        } else {
            rect metal3 [expr {$tx - 0.25}] [expr {$from + 0.1}] [expr {$tx + 0.25}] [expr {$y - 0.25}]
            via via2 $tx $y
        }
    }
    foreach t $rises {
        lassign $t tx net kind from
        set y [dict get $above $net]
        if {$kind eq "mos"} {
            rect metal1 [expr {$tx - 0.13}] $from [expr {$tx + 0.13}] [expr {$y + 0.2}]
            via via1 $tx $y
        } else {
            rect metal4 [expr {$tx - 0.25}] [expr {$from - 0.7}] [expr {$tx + 0.25}] [expr {$from + 1.75}]
            via via3 $tx [expr {$from + 1.45}]
            rect metal3 [expr {$tx - 0.25}] [expr {$from + 1.2}] [expr {$tx + 0.25}] [expr {$y + 0.25}]
            via via2 $tx $y
        }
    }

    set pins($cell) {}
    foreach r $rails {
        lassign $r net y
        if {$ports eq "" || $net in $ports} { dict lappend pins($cell) $net $y }
    }
    set extent($cell) [list $west [expr {$bottom + 0.2}] $east [expr {$top - 0.2}]]
    return $cell
}

# ---------------------------------------------------------------- stacked cells
# Rows on top of each other, nets of several rails joined by metal3 links on
# the west side; ports are labelled at the east end.
proc stack {cell rows ports} {
    global pins extent cell_gap bus_pitch
    load $cell
    set y 0.0
    set rails {}
    set east 0.0
    foreach r $rows {
        lassign $extent($r) x1 y1 x2 y2
        set oy [expr {$y - $y1}]
        place $r 0 $oy
        dict for {net ys} $pins($r) {
            foreach ry $ys { lappend rails [list $net [expr {$oy + $ry}] $x1 $x2] }
        }
        set east [expr {max($east, $x2)}]
        set y [expr {$oy + $y2 + $cell_gap}]
    }
    set west 0.0
    set links [lsort -unique [lmap r $rails {lindex $r 0}]]
    set k 0
    foreach net $links {
        set ys [lmap r [lsearch -all -inline -index 0 $rails $net] {lindex $r 1}]
        if {[llength $ys] < 2} continue
        set lx [expr {-2.0 - $k * $bus_pitch}]
        set west [expr {min($west, $lx - 0.5)}]
        rect metal3 [expr {$lx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                    [expr {$lx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        foreach r [lsearch -all -inline -index 0 $rails $net] {
            lassign $r - ry x1
            rect metal2 [expr {$lx - 0.3}] [expr {$ry - 0.15}] $x1 [expr {$ry + 0.15}]
            via via2 $lx $ry
        }
        incr k
    }
    set pins($cell) {}
    foreach r $rails {
        lassign $r net ry x1 x2
        if {$net ni $ports} continue
        rect metal2 $x2 [expr {$ry - 0.15}] $east [expr {$ry + 0.15}]
        if {![dict exists $pins($cell) $net]} {
            rect metal2 [expr {$east - 0.3}] [expr {$ry - 0.15}] $east [expr {$ry + 0.15}]
            label $net e metal2
        }
        dict lappend pins($cell) $net $ry
    }
    set index 1
    foreach net $ports {
        if {[dict exists $pins($cell) $net]} {
            select clear
            findlabel $net
            port make $index
        }
        incr index
    }
    set extent($cell) [list $west 0 $east [expr {$y - $cell_gap}]]
}

# ================================================================ leaf cells
foreach cell {swn swp swt inv nand2 nand3 nor2} {
    lassign [subckt $netdir/$cell.spice $cell] ports elements
    row $cell [concat {*}[dict values [devices $elements]]] $ports
}

# ================================================================ OTA
# Input pair split into single fingers, ABBA along the row, with a dummy at
# each end; every other device keeps its fingers together.
set ota_pair {M1 M2}
set ota_rows {
    {pair M3}
    {M4 M6 M7 M5}
    {M15 M17 M19 M21 M23 M25 M27 M29 M31 M33 M14 M16 M18 M20 M22 M24 M26 M28 M30 M32}
    {M10 M8 M12 M13 M9 M11}
    {C1 C3 C5 C7 C8 C6 C4 C2}
}

lassign [subckt $netdir/ota.spice ota] ota_ports ota_elements
set ota_devices [devices $ota_elements]
set ota_placed {}
set k 0
foreach names $ota_rows {
    set entries {}
    foreach name $names {
        if {$name eq "pair"} {
            lassign $ota_pair a b
            set fingers_a {}
            set fingers_b {}
            foreach e [dict get $ota_devices $a] {
                lassign $e model w l nf
                for {set i 0} {$i < $nf} {incr i} { lappend fingers_a [list $model $w $l 1 {*}[lrange $e 4 end]] }
            }
            foreach e [dict get $ota_devices $b] {
                lassign $e model w l nf
                for {set i 0} {$i < $nf} {incr i} { lappend fingers_b [list $model $w $l 1 {*}[lrange $e 4 end]] }
            }
            set tail [lindex $fingers_a 0 7]
            set dummy [lreplace [lindex $fingers_a 0] 4 7 $tail $tail $tail $tail]
            lappend entries $dummy
            foreach fa $fingers_a fb $fingers_b i [lsearch -all $fingers_a *] {
                if {$i % 2} { lappend entries $fb $fa } else { lappend entries $fa $fb }
            }
            lappend entries $dummy
            lappend ota_placed $a $b
        } else {
            lappend entries {*}[dict get $ota_devices $name]
            lappend ota_placed $name
        }
    }
    lappend ota_cells [row ota_row[incr k] $entries {}]
}
foreach name [dict keys $ota_devices] {
    if {$name ni $ota_placed} { error "ota device $name is not placed" }
}
stack ota $ota_cells $ota_ports
