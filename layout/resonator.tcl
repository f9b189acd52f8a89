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
set bus_pitch    2.0
set link_pitch   1.0
set track_pitch  1.0
set device_gap   1.7
set cell_gap     1.0
set unit_pitch   8.1
set plate_half   2.7
set channel_edge 2.4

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
        # ring sides and gate pads, from the drawn metal1; fingers are l + 0.29 apart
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
    global geometry rail_pitch device_gap pins extent span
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
        lappend rails [list $net $y $drops]
        incr k
    }
    set bottom [expr {$low - 1.0 - $k * $rail_pitch}]
    set k 0
    set lift [expr {[lsearch -index 0 $entries cap_mim_m3_1] >= 0 ? 2.4 : 1.0}]
    foreach net [unique [lmap t $rises {lindex $t 1}]] {
        set y [expr {$high + $lift + $k * $rail_pitch}]
        dict set above $net $y
        lappend rails [list $net $y $rises]
        incr k
    }
    set top [expr {$high + $lift + $k * $rail_pitch}]
    # rails of a stacked row span their own drops only
    foreach r $rails {
        lassign $r net y terminals
        set xs [lmap t $terminals { expr {[lindex $t 1] eq $net ? [lindex $t 0] : [continue]} }]
        set span($cell,$y) [expr {$ports eq "" ? [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
                                                      [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]] : [list $west $east]}]
        rect metal2 [lindex $span($cell,$y) 0] [expr {$y - 0.15}] [lindex $span($cell,$y) 1] [expr {$y + 0.15}]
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
        if {$ports eq "" || $net in $ports} {
            if {$ports ne "" && ![dict exists $pins($cell) $net]} {
                box values [grid [expr {$east - 0.3}]] [grid [expr {$y - 0.15}]] [grid $east] [grid [expr {$y + 0.15}]]
                label $net e metal2
                port make [expr {[lsearch $ports $net] + 1}]
            }
            dict lappend pins($cell) $net $y
        }
    }
    set extent($cell) [list $west [expr {$bottom + 0.2}] $east [expr {$top - 0.2}]]
    return $cell
}

# ---------------------------------------------------------------- stacked cells
# Rows on top of each other, nets of several rails joined by metal3 links on
# the west side; ports are labelled at the east end.
proc stack {cell rows ports} {
    global pins extent cell_gap link_pitch span
    load $cell
    set y 0.0
    set rails {}
    set east 0.0
    foreach r $rows {
        lassign $extent($r) x1 y1 x2 y2
        set oy [expr {$y - $y1}]
        place $r 0 $oy
        dict for {net ys} $pins($r) {
            foreach ry $ys { lappend rails [list $net [expr {$oy + $ry}] {*}$span($r,$ry)] }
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
        set lx [expr {-2.0 - $k * $link_pitch}]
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
        if {$net ni $ports || [dict exists $pins($cell) $net]} continue
        rect metal2 $x2 [expr {$ry - 0.15}] $east [expr {$ry + 0.15}]
        rect metal2 [expr {$east - 0.3}] [expr {$ry - 0.15}] $east [expr {$ry + 0.15}]
        label $net e metal2
        dict set pins($cell) $net $ry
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

# ================================================================ capacitor arrays
# Map letters name the plate nets (top, bottom). Each map is point-symmetric,
# so every branch, both sides and both C1 halves share one centroid; a ring
# of dummies is added around it.
set plates {
    I {g1a X1P}     i {g1b X1N}     A {ra0p la0p}   a {ra0n la0n}
    F {rc1fp lc1fp} f {rc1fn lc1fn} S {rc1sp lc1sp} s {rc1sn lc1sn}
    J {g2a wp}      j {g2b wn}      C {rc0p lc0p}   c {rc0n lc0n}
    B {ra1p la1p}   b {ra1n la1n}   D {VSS VSS}
}
set int1_map {
    fiSFIsfiSFIsfiSFI
    fsIAiSaFsFaSiIAsf
    fsAIiSaFsFaSiAIsf
    IFSifsIFSifsIFSif
}
set int2_map {
    jCJcjCJcjCJ
    cjJCbcCjJBc
    cBJjCcbCJjc
    JCjcJCjcJCj
}

# Rows alternate their stubs, so a channel holds either top-plate tracks
# (going west) or bottom-plate tracks (going east), each between VSS shields.
proc array_rows {map} {
    set width [expr {[string length [lindex $map 0]] + 2}]
    set rows [list [string repeat D $width]]
    foreach line [lreverse $map] { lappend rows "D${line}D" }
    lappend rows [string repeat D $width]
}

proc channel_nets {rows k} {
    global plates
    set side [expr {$k % 2}]
    set nets {}
    foreach r [list [expr {$k - 1}] $k] {
        if {$r < 0 || $r >= [llength $rows]} continue
        foreach letter [split [lindex $rows $r] {}] { lappend nets [lindex [dict get $plates $letter] [expr {1 - $side}]] }
    }
    set shielded VSS
    foreach net [lsort -unique $nets] { if {$net ne "VSS"} { lappend shielded $net VSS } }
    return $shielded
}

proc array_height {map} {
    global plate_half channel_edge track_pitch
    set rows [array_rows $map]
    set h 0.0
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set h [expr {$h + 2 * $channel_edge + ([llength [channel_nets $rows $k]] - 1) * $track_pitch}]
    }
    expr {$h + [llength $rows] * 2 * $plate_half}
}

proc array_width {map} {
    global unit_pitch
    expr {([string length [lindex $map 0]] + 1) * $unit_pitch + 6.86}
}

# draws units and stubs from (x0, y0) at the lower left; returns the tracks
proc draw_array {map x0 y0 caps} {
    global plates unit_pitch plate_half channel_edge track_pitch
    upvar $caps pool
    set rows [array_rows $map]
    set y $y0
    set centres {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set nets [channel_nets $rows $k]
        set i 0
        foreach net $nets {
            dict set track $k $net [expr {$y + $channel_edge + $i * $track_pitch}]
            incr i
        }
        set y [expr {$y + 2 * $channel_edge + ($i - 1) * $track_pitch}]
        lappend centres [expr {$y + $plate_half}]
        set y [expr {$y + 2 * $plate_half}]
    }
    set reach {}
    foreach line $rows cy [lrange $centres 0 end-1] r [lsearch -all $rows *] {
        set up [expr {$r % 2 ? -1 : 1}]
        foreach letter [split $line {}] c [lsearch -all [split $line {}] *] {
            lassign [dict get $plates $letter] top bottom
            if {$letter ne "D"} {
                set key [list $top $bottom]
                if {![dict exists $pool $key] || [dict get $pool $key] == 0} { error "no capacitor left for $key" }
                dict incr pool $key -1
            }
            set cx [expr {$x0 + 3.43 + $c * $unit_pitch}]
            place cap_mim_m3_1_5_5_1 $cx $cy

            # top plate: metal4 off the plate, down to metal3 clear of the MIM
            set tx [expr {$cx + ($r % 2 ? 0.0 : -2.0)}]
            set ty [dict get $track [expr {$r + ($up > 0)}] $top]
            rect metal4 [expr {$tx - 0.25}] [expr {$cy + $up * 2.0}] [expr {$tx + 0.25}] [expr {$cy + $up * 4.45}]
            via via3 $tx [expr {$cy + $up * 4.15}]
            rect metal3 [expr {$tx - 0.25}] [expr {$cy + $up * 3.9}] [expr {$tx + 0.25}] [expr {$ty + $up * 0.25}]
            via via3 $tx $ty
            dict set reach west $top $ty [expr {max($tx, [expr {[dict exists $reach west $top $ty] ? [dict get $reach west $top $ty] : $tx}])}]

            # bottom plate: metal3 straight on
            set bx [expr {$cx + ($r % 2 ? -1.5 : 1.5)}]
            set by [dict get $track [expr {$r + ($up < 0)}] $bottom]
            rect metal3 [expr {$bx - 0.25}] [expr {$cy - $up * 2.6}] [expr {$bx + 0.25}] [expr {$by - $up * 0.25}]
            via via3 $bx $by
            dict set reach east $bottom $by [expr {min($bx, [expr {[dict exists $reach east $bottom $by] ? [dict get $reach east $bottom $by] : $bx}])}]
        }
    }
    return $reach
}

# ================================================================ floorplan
lassign [subckt $root/spice/resonator.spice resonator] ports elements
foreach cell {swn swp swt inv nand2 nand3 nor2} {
    set leaf_ports($cell) [lindex [subckt $netdir/$cell.spice $cell] 0]
}
set leaf_ports(ota) $ota_ports

# unit capacitors left to place, by plate nets
set pool {}
set top_nets {1 {} 2 {}}
set bottom_nets {1 {} 2 {}}
foreach e $elements {
    lassign $e name nets model
    if {$model ne "sky130_fd_pr__cap_mim_m3_1"} continue
    dict incr pool $nets
}
foreach {letter pair} $plates {
    if {$letter eq "D"} continue
    set block [expr {[string first $letter [join $int1_map]] >= 0 ? 1 : 2}]
    dict lappend top_nets $block [lindex $pair 0]
    dict lappend bottom_nets $block [lindex $pair 1]
}

# Columns: L holds the switches on the top-plate side and the OTA, R the
# switches on the bottom-plate side and then the gates, G only buses. Every
# switch of the netlist is placed, so the C1 bank switch counts follow it.
foreach region {L1 R1 G1 L2 R2 G2} { set column($region) {} }
foreach e $elements {
    lassign $e name nets model
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} continue
    set pinmap {}
    foreach pin $leaf_ports($model) net $nets { lappend pinmap $pin $net }
    if {$model eq "ota"} {
        set region L[string index $name end]
    } elseif {$model in {inv nand2 nand3 nor2}} {
        set region R1
    } else {
        set a [lindex $nets 0]
        set block [expr {$a in [dict get $top_nets 1] || $a in [dict get $bottom_nets 1] ? 1 : 2}]
        set region [expr {$a in [dict get $top_nets $block] ? "L" : "R"}]$block
    }
    lappend column($region) [list $model $pinmap]
}
foreach block {1 2} {
    set column(L$block) [concat [lsearch -all -inline -index 0 $column(L$block) ota] \
                                [lsearch -all -inline -not -index 0 $column(L$block) ota]]
}

# bus nets of every region, the plate trunks nearest the array
proc pin_region {region cell pin} {
    if {[string index $region 0] ne "R" || ($cell in {swn swp swt} && $pin in {A B})} { return $region }
    return G[string index $region 1]
}
foreach region {L1 R1 G1 L2 R2 G2} { set busnets($region) {} }
foreach region {L1 R1 G1 L2 R2 G2} {
    foreach item $column($region) {
        dict for {pin net} [lindex $item 1] { lappend busnets([pin_region $region [lindex $item 0] $pin]) $net }
    }
}
foreach block {1 2} {
    set L [lsort -unique [concat $busnets(L$block) VSS]]
    set busnets(L$block) [concat [lmap n $L { expr {$n in [dict get $top_nets $block] ? [continue] : $n} }] \
                                 [dict get $top_nets $block]]
    set R [lsort -unique [concat $busnets(R$block) VSS]]
    set busnets(R$block) [concat [dict get $bottom_nets $block] \
                                 [lmap n $R { expr {$n in [dict get $bottom_nets $block] ? [continue] : $n} }]]
    set busnets(G$block) [lsort -unique $busnets(G$block)]
}

# nets that cross regions run in two channels between the blocks
set global_nets $ports
foreach region {L1 R1 G1 L2 R2 G2} {
    foreach net $busnets($region) {
        if {$net in $global_nets} continue
        foreach other {L1 R1 G1 L2 R2 G2} {
            if {$other ne $region && $net in $busnets($other)} { lappend global_nets $net; break }
        }
    }
}

# ---------------------------------------------------------------- sizes
proc column_size {items} {
    global extent cell_gap
    set width 0.0
    set height [expr {-$cell_gap}]
    foreach item $items {
        lassign $extent([lindex $item 0]) x1 y1 x2 y2
        set width  [expr {max($width, $x2 - $x1)}]
        set height [expr {$height + $y2 - $y1 + $cell_gap}]
    }
    list $width $height
}

set spine_east [expr {[llength $global_nets] * $bus_pitch}]
set channel_height [expr {([llength $global_nets] + 1) * $bus_pitch}]
foreach net $global_nets i [lsearch -all $global_nets *] {
    set spine($net)   [expr {0.5 + $i * $bus_pitch}]
    set channel(B,$net) [expr {$bus_pitch + $i * $bus_pitch}]
    set channel(A,$net) [expr {$channel_height + 2.0 + $bus_pitch + $i * $bus_pitch}]
}

set x_start [expr {$spine_east + 3.0}]
foreach block {1 2} map [list $int1_map $int2_map] {
    set x [expr {$x_start + [lindex [column_size $column(L$block)] 0]}]
    set edge(L$block) $x
    foreach net $busnets(L$block) { set busx(L$block,$net) [set x [expr {$x + $bus_pitch}]] }
    set array_x($block) [expr {$x + 3.0}]
    set x [expr {$array_x($block) + [array_width $map] + 1.0}]
    foreach net $busnets(R$block) { set busx(R$block,$net) [set x [expr {$x + $bus_pitch}]] }
    set edge(R$block) [expr {$x + 2.0}]
    set x [expr {$edge(R$block) + [lindex [column_size $column(R$block)] 0]}]
    foreach net $busnets(G$block) { set busx(G$block,$net) [set x [expr {$x + $bus_pitch}]] }
    set edge(G$block) [expr {$x + 2.0}]
}

# block 2 is mirrored, so both OTAs and arrays sit next to the channels
set bottom(1) [expr {2 * $channel_height + 5.0}]
set top(2)    -3.0

# ================================================================ resonator
load resonator

proc connect {region net y xs} {
    global busx use
    set bx $busx($region,$net)
    lassign $xs west east
    if {$bx > $east} {
        rect metal2 $east [expr {$y - 0.15}] [expr {$bx + 0.3}] [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$bx - 0.3}] [expr {$y - 0.15}] $west [expr {$y + 0.15}]
    }
    via via2 $bx $y
    lappend use($region,$net) $y
}

# cells stacked away from the channel against a column edge
proc draw_column {region side} {
    global column edge bottom top extent pins cell_gap
    set up [expr {[string index $region 1] == 1}]
    set y [expr {$up ? $bottom(1) : $top(2)}]
    foreach item $column($region) {
        lassign $item cell pinmap
        lassign $extent($cell) x1 y1 x2 y2
        set ox [expr {$side eq "east" ? $edge($region) - $x2 : $edge($region) - $x1}]
        set oy [expr {$up ? $y - $y1 : $y - $y2}]
        place $cell $ox $oy
        dict for {pin net} $pinmap {
            if {![dict exists $pins($cell) $pin]} continue
            foreach ry [dict get $pins($cell) $pin] {
                connect [pin_region $region $cell $pin] $net [expr {$oy + $ry}] [list [expr {$ox + $x1}] [expr {$ox + $x2}]]
            }
        }
        set y [expr {$up ? $oy + $y2 + $cell_gap : $oy + $y1 - $cell_gap}]
    }
}

foreach block {1 2} map [list $int1_map $int2_map] {
    draw_column L$block east
    draw_column R$block west

    # array tracks to their trunks
    set y0 [expr {$block == 1 ? $bottom(1) : $top(2) - [array_height $map]}]
    set reach [draw_array $map $array_x($block) $y0 pool]
    dict for {net ends} [dict get $reach west] {
        dict for {y xe} $ends {
            set bx $busx(L$block,$net)
            rect metal4 [expr {$bx - 0.25}] [expr {$y - 0.25}] [expr {$xe + 0.25}] [expr {$y + 0.25}]
            via via3 $bx $y
            lappend use(L$block,$net) $y
        }
    }
    dict for {net ends} [dict get $reach east] {
        dict for {y xw} $ends {
            set bx $busx(R$block,$net)
            rect metal4 [expr {$xw - 0.25}] [expr {$y - 0.25}] [expr {$bx + 0.25}] [expr {$y + 0.25}]
            via via3 $bx $y
            lappend use(R$block,$net) $y
        }
    }
}
dict for {key count} $pool {
    if {$count != 0} { error "capacitors $key: $count not placed" }
}

# ---------------------------------------------------------------- buses and channels
foreach key [array names use] {
    lassign [split $key ,] region net
    set ys $use($key)
    set bx $busx($key)
    if {$net in $global_nets} {
        set side [expr {[string index $region 1] == 1 ? "A" : "B"}]
        set yc $channel($side,$net)
        lappend ys $yc
        via via3 $bx $yc
        set reach_x [expr {[info exists channel_east($side,$net)] ? max($channel_east($side,$net), $bx) : $bx}]
        set channel_east($side,$net) $reach_x
    }
    rect metal3 [expr {$bx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                [expr {$bx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach net $global_nets {
    set sx $spine($net)
    foreach side {A B} {
        set east [expr {[info exists channel_east($side,$net)] ? $channel_east($side,$net) : $sx + 1.0}]
        rect metal4 [expr {$sx - 0.25}] [expr {$channel($side,$net) - 0.25}] [expr {$east + 0.25}] [expr {$channel($side,$net) + 0.25}]
        via via3 $sx $channel($side,$net)
    }
    rect metal3 [expr {$sx - 0.25}] [expr {$channel(B,$net) - 0.3}] [expr {$sx + 0.25}] [expr {$channel(A,$net) + 0.3}]
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set sx $spine($net)
    rect metal4 [expr {$sx - 0.25}] [expr {$channel(A,$net) - 0.25}] [expr {$sx + 0.25}] [expr {$channel(A,$net) + 0.25}]
    label $net c metal4
    port make $index
    incr index
}

# ================================================================ output
foreach cell {ota resonator} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
