# ===========================================================================
# resonator.tcl: Magic layout of the resonator and its OTA
# ===========================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.ext *.gds]
snap internal
drc off

# ---------------------------------------------------------------- geometry, um
set rail_pitch  0.6
set device_gap  1.7
set cell_gap    1.0
set link_pitch  1.0
set unit_pitch  8.1
set band        18.0
set stub_pitch  0.9
set trunk_pitch 1.0
set line_pitch  0.8

# Metal4 bus slots of a band, clear of the via4 landings at +-4.4
set lower_slots {-0.4 -1.2 -2.0 -2.8 -5.6 -6.4 -7.2 -8.0}
set upper_slots {0.4 1.2 2.0 2.8 5.6 6.4 7.2 8.0}

# ---------------------------------------------------------------- drawing
proc grid {x} { expr {round($x * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.2 via4 0.6} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [grid $x] [grid $y]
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

# table rows {count model w l nf nets...} to one entry per drawn device
proc expand {rows} {
    set out {}
    foreach r $rows { lappend out {*}[lrepeat [lindex $r 0] [lrange $r 1 end]] }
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

# ================================================================ leaf cells
# ports, then devices: count, model, finger width, length, fingers, d g s b
set leaf {
    swn   {A B G VSS}         {{1 nfet_01v8_lvt 4    0.15 1 A G B VSS}}
    swp   {A B GB VDD}        {{1 pfet_01v8_lvt 5    0.35 2 B GB A VDD}}
    swt   {A B G GB VDD VSS}  {{1 pfet_01v8_lvt 5    0.35 2 B GB A VDD}
                               {1 nfet_01v8_lvt 5    0.15 1 A G B VSS}}
    inv   {A Y VDD VSS}       {{2 pfet_01v8     3.5  0.15 1 Y A VDD VDD}
                               {2 nfet_01v8     1.25 0.15 1 Y A VSS VSS}}
    nand2 {A B Y VDD VSS}     {{2 pfet_01v8     3.25 0.15 1 Y A VDD VDD}
                               {2 pfet_01v8     3.25 0.15 1 Y B VDD VDD}
                               {2 nfet_01v8     2    0.15 1 Y A X VSS}
                               {2 nfet_01v8     2    0.15 1 X B VSS VSS}}
    nand3 {A B C Y VDD VSS}   {{2 pfet_01v8     3.5  0.15 1 Y A VDD VDD}
                               {2 pfet_01v8     3.5  0.15 1 Y B VDD VDD}
                               {2 pfet_01v8     3.5  0.15 1 Y C VDD VDD}
                               {2 nfet_01v8     3    0.15 1 Y A X1 VSS}
                               {2 nfet_01v8     3    0.15 1 X1 B X2 VSS}
                               {2 nfet_01v8     3    0.15 1 X2 C VSS VSS}}
    nor2  {A B Y VDD VSS}     {{2 pfet_01v8     6    0.15 1 X A VDD VDD}
                               {2 pfet_01v8     6    0.15 1 Y B X VDD}
                               {1 nfet_01v8     2.5  0.15 1 Y A VSS VSS}
                               {1 nfet_01v8     2.5  0.15 1 Y B VSS VSS}}
}
foreach {cell ports rows} $leaf {
    set leaf_ports($cell) $ports
    row $cell [expand $rows] $ports
}

# ================================================================ OTA
# Interim cell, drawn as stacked rows; its ports follow the agreed interface
# (inputs and outputs on the east side, the rest on the west side).
proc stack {cell rows ports east_ports} {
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
    set k 0
    foreach net [lsort -unique [lmap r $rails {lindex $r 0}]] {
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
    set index 1
    foreach net $ports {
        lassign [lsearch -inline -index 0 $rails $net] - ry x1 x2
        if {$net in $east_ports} {
            rect metal2 $x2 [expr {$ry - 0.15}] $east [expr {$ry + 0.15}]
            box values [grid [expr {$east - 0.3}]] [grid [expr {$ry - 0.15}]] [grid $east] [grid [expr {$ry + 0.15}]]
        } else {
            rect metal2 $west [expr {$ry - 0.15}] $x1 [expr {$ry + 0.15}]
            box values [grid $west] [grid [expr {$ry - 0.15}]] [grid [expr {$west + 0.3}]] [grid [expr {$ry + 0.15}]]
        }
        label $net [expr {$net in $east_ports ? "e" : "w"}] metal2
        port make $index
        incr index
    }
}

proc draw_ota {} {
    global ota_ports
    # input pair split into single fingers, ABBA, with a dummy at each end
    set pair [list {pfet_01v8_lvt 10 0.5 1 TAIL TAIL TAIL TAIL}]
    for {set i 0} {$i < 10} {incr i} {
        set a {pfet_01v8_lvt 10 0.5 1 FOLDN INP TAIL TAIL}
        set b {pfet_01v8_lvt 10 0.5 1 FOLDP INN TAIL TAIL}
        lappend pair {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
    }
    lappend pair {pfet_01v8_lvt 10 0.5 1 TAIL TAIL TAIL TAIL}
    set rows [list [concat $pair [expand {
        {1 pfet_01v8_lvt 10  0.5  22 TAIL VBP VDD VDD}}]] [expand {
        {1 pfet_01v8_lvt 10  1    12 PSP VBP VDD VDD}
        {1 pfet_01v8_lvt 10  1    12 OUTP VBPC PSP VDD}
        {1 pfet_01v8_lvt 10  1    12 OUTN VBPC PSN VDD}
        {1 pfet_01v8_lvt 10  1    12 PSN VBP VDD VDD}}] [expand {
        {1 pfet_01v8     1   0.15 1  PH1B PH1 VDD VDD}
        {1 pfet_01v8     1   0.15 1  PH2B PH2 VDD VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  LRP PH1B VCM VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  LRN PH1B VCM VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  LRP PH2B OUTP VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  LRN PH2B OUTN VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  RRP PH1B VBN VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  RRN PH1B VBN VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  RRP PH2B CMC VDD}
        {1 pfet_01v8_lvt 0.5 0.35 1  RRN PH2B CMC VDD}
        {1 nfet_01v8     0.5 0.15 1  PH1B PH1 VSS VSS}
        {1 nfet_01v8     0.5 0.15 1  PH2B PH2 VSS VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  LRP PH1 VCM VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  LRN PH1 VCM VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  LRP PH2 OUTP VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  LRN PH2 OUTN VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  RRP PH1 VBN VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  RRN PH1 VBN VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  RRP PH2 CMC VSS}
        {1 nfet_01v8_lvt 0.5 0.15 1  RRN PH2 CMC VSS}}] [expand {
        {1 nfet_01v8     5   1    18 FOLDP VBN VSS VSS}
        {1 nfet_01v8     10  1    6  OUTP VBNC FOLDP VSS}
        {1 nfet_01v8     5   1    14 FOLDP CMC VSS VSS}
        {1 nfet_01v8     5   1    14 FOLDN CMC VSS VSS}
        {1 nfet_01v8     10  1    6  OUTN VBNC FOLDN VSS}
        {1 nfet_01v8     5   1    18 FOLDN VBN VSS VSS}}] [expand {
        {2 cap_mim_m3_1  5   5    1  CMC OUTP}
        {2 cap_mim_m3_1  5   5    1  CMC OUTN}
        {2 cap_mim_m3_1  5   5    1  RRP LRP}
        {2 cap_mim_m3_1  5   5    1  RRN LRN}}]]
    set k 0
    set cells [lmap r $rows { row ota_row[incr k] $r {} }]
    stack ota $cells $ota_ports {INP INN OUTP OUTN}
}

set ota_ports {INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PH1 PH2 VDD VSS}
draw_ota
load ota
select top cell
set ota_box [lmap v [box values] {expr {$v / 200.0}}]
foreach net $ota_ports {
    select clear
    box values 0 0 0 0
    findlabel $net
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    set ota_pad($net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ================================================================ capacitor arrays
# Each row carries at most two branches, one per side; a row and its mirror
# row hold the same branches point-symmetric, so every branch of an
# integrator shares one centroid. D is a dummy unit, tied to VSS.
set plates {
    I {g1a X1P}     i {g1b X1N}     A {ra0p la0p}   a {ra0n la0n}
    F {rc1fp lc1fp} f {rc1fn lc1fn} S {rc1sp lc1sp} s {rc1sn lc1sn}
    J {g2a wp}      j {g2b wn}      C {rc0p lc0p}   c {rc0n lc0n}
    B {ra1p la1p}   b {ra1n la1n}
}

# rows from band 0 upwards
set int1_rows {
    DDDDDDDDDDDD
    DDDAaDDaADDD
    DfsfsfsfsfsD
    DFSFSFSFSFSD
    DIiIiIiIiIiD
    DiIiIiIiIiID
    DSFSFSFSFSFD
    DsfsfsfsfsfD
    DDDAaDDaADDD
    DDDDDDDDDDDD
}
set int2_rows {
    {}
    DDDDDDDDDDDD
    DDDDDBbDDDDD
    DCcCcCcCcCcD
    DJjJjJjJjJjD
    DjJjJjJjJjJD
    DcCcCcCcCcCD
    DDDDDbBDDDDD
    DDDDDDDDDDDD
    {}
}

# ================================================================ switch bands
# Switches per band, west to east, as cell and nets in port order. Every
# band's nets run on metal4 slots to their trunks beside the arrays.
set bands {
    0 {
        {4 swt lc1fp VCM PH2D PH2DB VDD VSS}  {4 swt lc1fn VCM PH2D PH2DB VDD VSS}
        {1 swn rc1fp VCMI PH1 VSS}            {1 swn rc1fn VCMI PH1 VSS}
        {1 swn ra1p VCMI PH2 VSS}             {1 swn ra1n VCMI PH2 VSS}
    }
    1 {
        {1 swt la0p INP PH2D PH2DB VDD VSS}   {1 swp la0p VREFP dyn VDD}
        {1 swn la0p VREFN dyb VSS}
        {1 swt la0n INN PH2D PH2DB VDD VSS}   {1 swp la0n VREFP dybn VDD}
        {1 swn la0n VREFN dy VSS}
    }
    2 {
        {2 swt lc1fp VCM PH2D PH2DB VDD VSS}  {2 swt lc1fn VCM PH2D PH2DB VDD VSS}
        {2 swt lc1sp VCM gl glb VDD VSS}      {2 swt lc1sn VCM gl glb VDD VSS}
        {1 swn rc1fp VCMI PH1 VSS}            {1 swn rc1fn VCMI PH1 VSS}
    }
    3 {
        {4 swn rc1fp g1b PH2 VSS}             {4 swn rc1fn g1a PH2 VSS}
        {1 swn g1a VCMI rst VSS}              {1 swn g1b VCMI rst VSS}
        {2 swn rc0p g2a PH1 VSS}              {2 swn rc0n g2b PH1 VSS}
        {1 swn g2a VCMI rst VSS}              {1 swn g2b VCMI rst VSS}
    }
    4 {
        {2 swt lc0p X1P PH2D PH2DB VDD VSS}   {1 swt X1P VCM rst rstn VDD VSS}
        {2 swt lc1fp wp PH1D PH1DB VDD VSS}   {2 swt lc1sp wp gw gwn VDD VSS}
        {1 swt wp VCM rst rstn VDD VSS}
    }
    5 {
        {2 swt lc0n X1N PH2D PH2DB VDD VSS}   {1 swt X1N VCM rst rstn VDD VSS}
        {2 swt lc1fn wn PH1D PH1DB VDD VSS}   {2 swt lc1sn wn gw gwn VDD VSS}
        {1 swt wn VCM rst rstn VDD VSS}
    }
    6 {
        {4 swn rc1sp g1b ggv VSS}             {4 swn rc1sn g1a ggv VSS}
        {1 swn ra0p g1a PH1 VSS}              {1 swn ra0n g1b PH1 VSS}
        {1 swn ra1p g2a PH1 VSS}              {1 swn ra1n g2b PH1 VSS}
    }
    7 {
        {4 swt lc1sp VCM gl glb VDD VSS}      {4 swt lc1sn VCM gl glb VDD VSS}
        {2 swn rc1sp VCMI grv VSS}            {2 swn rc1sn VCMI grv VSS}
    }
    8 {
        {1 swt la1p INP PH2D PH2DB VDD VSS}   {1 swp la1p VREFP dyn VDD}
        {1 swn la1p VREFN dyb VSS}
        {1 swt la1n INN PH2D PH2DB VDD VSS}   {1 swp la1n VREFP dybn VDD}
        {1 swn la1n VREFN dy VSS}
    }
    9 {
        {2 swt lc0p VCM PH1D PH1DB VDD VSS}   {2 swt lc0n VCM PH1D PH1DB VDD VSS}
        {2 swn rc0p VCMI PH2 VSS}             {2 swn rc0n VCMI PH2 VSS}
        {1 swn ra0p VCMI PH2 VSS}             {1 swn ra0n VCMI PH2 VSS}
    }
    gate0 {
        {1 nand3 PH1D VALID Y dyn VDD VSS}    {1 inv dyn dy VDD VSS}
        {1 nand3 PH1D VALID YB dybn VDD VSS}  {1 inv dybn dyb VDD VSS}
        {1 inv RST_N rst VDD VSS}             {1 inv rst rstn VDD VSS}
    }
    gate1 {
        {1 inv RANGE rb VDD VSS}              {1 nand2 PH1D RANGE gwn VDD VSS}
        {1 inv gwn gw VDD VSS}                {1 nor2 PH2D rb glb VDD VSS}
        {1 inv glb gl VDD VSS}                {1 nor2 PH1 rb grvb VDD VSS}
        {1 inv grvb grv VDD VSS}              {1 nand2 PH2 RANGE ggvn VDD VSS}
        {1 inv ggvn ggv VDD VSS}
    }
}

# ================================================================ floorplan
# Global lines run under the bands, the gates below them. West to east:
# OTA1, INT1 array, trunks, switches, trunks, INT2 array, OTA2 (mirrored).
set globals {VSS VDD VCM VCMI VREFP VREFN INP INN VBN VBNC VBP VBPC PH1 PH1B PH1D PH1DB
             PH2 PH2B PH2D PH2DB Y YB VALID RANGE RST_N}
set ports   {INP INN X1P X1N Y YB VALID RANGE RST_N VREFP VREFN VCM VCMI VBN VBNC VBP VBPC
             PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS}

# trunk channels, in order from west to east
set channel(o1) {VSS VDD PH2 PH1 VBPC VBP VBNC VBN VCM}
set channel(w1) {g1a g1b X1P X1N}
set channel(c1) {X1P X1N g1a g1b ra0p ra0n la0p la0n rc1fp rc1fn rc1sp rc1sn lc1fp lc1fn lc1sp lc1sn
                 dyn dy dyb dybn rst rstn gw gwn gl glb grv ggv
                 VALID Y YB RST_N RANGE INP INN VREFP VREFN VCM VCMI PH1 PH2 PH1D PH1DB PH2D PH2DB VDD VSS}
set channel(c2) {VSS g2a g2b wp wn ra1p ra1n la1p la1n rc0p rc0n lc0p lc0n}
set channel(w2) {wn wp g2b g2a}
set channel(o2) {VCM VBN VBNC VBP VBPC PH1 PH2 VDD VSS}

set gate_y(gate0) 9.0
set gate_y(gate1) [expr {9.0 + $band}]
set line_y0 [expr {2 * $band + 1.0}]
foreach net $globals i [lsearch -all $globals *] { set line_y($net) [expr {$line_y0 + $i * $line_pitch}] }
set band_y0 [expr {$line_y0 + [llength $globals] * $line_pitch + 1.0}]
for {set b 0} {$b < 10} {incr b} { set band_y($b) [expr {$band_y0 + ($b + 0.5) * $band}] }
set centre_y [expr {$band_y0 + 5 * $band}]

lassign $ota_box ota_x1 ota_y1 ota_x2 ota_y2
set ota_w [expr {$ota_x2 - $ota_x1}]
set ota_h [expr {$ota_y2 - $ota_y1}]
set array_w [expr {11 * $unit_pitch + 6.86}]

proc channel_at {name x0} {
    global channel trunk_pitch trunk_x
    foreach net $channel($name) i [lsearch -all $channel($name) *] {
        set trunk_x($name,$net) [expr {$x0 + 0.5 + $i * $trunk_pitch}]
    }
    expr {$x0 + [llength $channel($name)] * $trunk_pitch}
}

# band widths, from the cell slots
proc slot_width {cell} {
    global extent leaf_ports stub_pitch
    lassign $extent($cell) x1 - x2
    expr {max($x2 - $x1, [llength $leaf_ports($cell)] * $stub_pitch + 0.1) + 0.8}
}
set switch_w 0.0
foreach b {0 1 2 3 4 5 6 7 8 9} {
    set w 0.0
    foreach item [dict get $bands $b] { set w [expr {$w + [lindex $item 0] * [slot_width [lindex $item 1]]}] }
    set switch_w [expr {max($switch_w, $w)}]
}

set x [channel_at o1 0.0]
set ota1_x [expr {$x + 1.0}]
set x [channel_at w1 [expr {$ota1_x + $ota_w + 1.5}]]
set int1_x [expr {$x + 1.5}]
set x [channel_at c1 [expr {$int1_x + $array_w + 1.5}]]
set switch_x [expr {$x + 1.5}]
set x [channel_at c2 [expr {$switch_x + $switch_w + 1.0}]]
set int2_x [expr {$x + 1.5}]
set x [channel_at w2 [expr {$int2_x + $array_w + 1.5}]]
set ota2_x [expr {$x + 1.5}]
set x [channel_at o2 [expr {$ota2_x + $ota_w + 1.0}]]
set width [expr {$x + 0.5}]
set ota_y [expr {max($band_y0, $centre_y - $ota_h / 2.0)}]

# ================================================================ resonator
load resonator

# points where a trunk meets its lines, by channel and net
proc hook {name net y layer} {
    global trunk_x hooks
    if {![info exists trunk_x($name,$net)]} { error "no trunk for $net in $name" }
    set tx $trunk_x($name,$net)
    switch $layer {
        metal2 { via via2 $tx $y }
        metal4 { via via3 $tx $y }
        metal5 { via via4 $tx $y; via via3 $tx $y }
    }
    lappend hooks($name,$net) $y
    return $tx
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- arrays
# Top plates rise on metal4 stubs to metal5 tracks at +-4.4, clear of the
# units, so the two top-plate nets of a row stay 7 um apart. Bottom plates
# drop by via2 to metal2 tracks at -+0.8 under the plates, dummies to the
# VSS track at 0.
load resonator
set unit [device cap_mim_m3_1 5 5 1]
load resonator

proc draw_array {rows x0 west east} {
    global plates unit_pitch band_y unit
    foreach line $rows b [lsearch -all $rows *] {
        if {$line eq ""} continue
        set y $band_y($b)
        set letters [unique [lsearch -all -inline -not [split $line {}] D]]
        foreach letter $letters top [lrange {4.4 -4.4} 0 [llength $letters]-1] bottom {-0.8 0.8} {
            if {$letter eq ""} continue
            lassign [dict get $plates $letter] tnet bnet
            dict set tracks $tnet [list metal5 [expr {$y + $top}]]
            dict set tracks $bnet [list metal2 [expr {$y + $bottom}]]
            dict set offsets $letter [list $top $bottom]
        }
        foreach letter [split $line {}] c [lsearch -all [split $line {}] *] {
            set cx [expr {$x0 + 3.43 + $c * $unit_pitch}]
            place $unit $cx $y
            if {$letter eq "D"} {
                rect metal4 [expr {$cx + 1.0}] [expr {$y - 0.4}] [expr {$cx + 3.2}] [expr {$y + 0.4}]
                via via2 [expr {$cx + 2.35}] $y
            } else {
                lassign [dict get $offsets $letter] top bottom
                set side [expr {$top > 0 ? 1 : -1}]
                rect metal4 [expr {$cx - 1.33}] [expr {$y + $side * 1.5}] [expr {$cx - 0.13}] [expr {$y + $top + $side * 0.6}]
                via via4 [expr {$cx - 0.73}] [expr {$y + $top}]
                via via2 [expr {$cx + 2.35}] [expr {$y + $bottom}]
            }
        }

        # tracks run to the trunks on either side
        set x1 $x0
        set x2 [expr {$x0 + [string length $line] * $unit_pitch}]
        dict set tracks VSS [list metal2 $y]
        dict for {net track} $tracks {
            lassign $track layer ty
            set half [expr {$layer eq "metal5" ? 0.8 : 0.15}]
            set ends [list $x1 $x2]
            foreach side [list $west $east] {
                if {$net in $::channel($side)} { lappend ends [hook $side $net $ty $layer] }
            }
            # metal2 runs 0.3 um past its end vias for their enclosure
            set over [expr {$layer eq "metal2" ? 0.3 : 0.0}]
            hline $layer [expr {[tcl::mathfunc::min {*}$ends] - $over}] \
                         [expr {[tcl::mathfunc::max {*}$ends] + $over}] $ty $half
        }
        unset tracks
    }
}
draw_array $int1_rows $int1_x w1 c1
draw_array $int2_rows $int2_x c2 w2

# ---------------------------------------------------------------- switches and gates
proc draw_band {items x0 y} {
    global extent pins leaf_ports stub_pitch lower_slots upper_slots channel trunk_x
    set stubs {}
    set x $x0
    foreach item $items {
        lassign $item count cell
        set nets [lrange $item 2 end]
        lassign $extent($cell) cx1 - cx2
        for {set i 0} {$i < $count} {incr i} {
            set ox [expr {$x - $cx1}]
            place $cell $ox $y
            foreach pin $leaf_ports($cell) net $nets k [lsearch -all $leaf_ports($cell) *] {
                set sx [expr {$x + 0.45 + $k * $stub_pitch}]
                set ry [expr {$y + [lindex [dict get $pins($cell) $pin] 0]}]
                if {$sx + 0.2 > $ox + $cx2} {
                    rect metal2 [expr {$ox + $cx2 - 0.3}] [expr {$ry - 0.15}] [expr {$sx + 0.2}] [expr {$ry + 0.15}]
                }
                lappend stubs [list $net $sx $ry [expr {$pin in {G GB} || ($cell ni {swn swp swt} && $pin ni {Y VDD VSS})}]]
            }
            set x [expr {$x + [slot_width $cell]}]
        }
    }

    # gate nets take the upper slots, the rest the lower ones, then any left
    set free(upper) $upper_slots
    set free(lower) $lower_slots
    foreach net [unique [lmap s $stubs {lindex $s 0}]] {
        set gate [lsearch -exact -index 0 -inline [lsearch -all -inline -index 3 $stubs 1] $net]
        set side [expr {$gate ne "" ? "upper" : "lower"}]
        if {$free($side) eq ""} { set side [expr {$side eq "upper" ? "lower" : "upper"}] }
        if {$free($side) eq ""} { error "band at $y has more nets than slots" }
        dict set slots $net [lindex $free($side) 0]
        set free($side) [lrange $free($side) 1 end]
    }

    foreach s $stubs {
        lassign $s net sx ry
        set by [expr {$y + [dict get $slots $net]}]
        rect metal3 [expr {$sx - 0.25}] [expr {min($ry, $by) - 0.25}] [expr {$sx + 0.25}] [expr {max($ry, $by) + 0.25}]
        via via2 $sx $ry
        via via3 $sx $by
        dict lappend reach $net $sx
    }
    dict for {net xs} $reach {
        set by [expr {$y + [dict get $slots $net]}]
        set ends $xs
        set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best ""
        foreach side {c1 c2} {
            if {$net ni $channel($side)} continue
            if {$best eq "" || abs($trunk_x($side,$net) - $mid) < abs($trunk_x($best,$net) - $mid)} { set best $side }
        }
        if {$best ne ""} { lappend ends [hook $best $net $by metal4] }
        hline metal4 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $by 0.2
    }
}
foreach b {0 1 2 3 4 5 6 7 8 9} { draw_band [dict get $bands $b] $switch_x $band_y($b) }
foreach g {gate0 gate1} { draw_band [dict get $bands $g] 1.0 $gate_y($g) }

# ---------------------------------------------------------------- OTAs
# pads found from the cell labels; outputs and inputs face the array
set ota_nets(1) {INP g1b INN g1a OUTP X1P OUTN X1N}
set ota_nets(2) {INP g2b INN g2a OUTP wp OUTN wn}
set ota_side(1) {w1 o1}
set ota_side(2) {w2 o2}
place ota [expr {$ota1_x - $ota_x1}] [expr {$ota_y - $ota_y1}]
place ota [expr {$ota2_x + $ota_x2}] [expr {$ota_y - $ota_y1}] h
foreach k {1 2} {
    lassign $ota_side($k) inner outer
    foreach port $ota_ports {
        lassign $ota_pad($port) px py
        set py [expr {$ota_y - $ota_y1 + $py}]
        set px [expr {$k == 1 ? $ota1_x - $ota_x1 + $px : $ota2_x + $ota_x2 - $px}]
        set net [expr {[dict exists $ota_nets($k) $port] ? [dict get $ota_nets($k) $port] : $port}]
        set side [expr {[dict exists $ota_nets($k) $port] ? $inner : $outer}]
        hline metal2 $px [hook $side $net $py metal2] $py 0.2
    }
}

# ---------------------------------------------------------------- trunks and lines
foreach key [array names hooks] {
    lassign [split $key ,] name net
    set ys $hooks($key)
    set tx $trunk_x($key)
    if {$net in $globals} {
        lappend ys $line_y($net)
        via via2 $tx $line_y($net)
    }
    rect metal3 [expr {$tx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                [expr {$tx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach net $globals { hline metal2 0.0 $width $line_y($net) 0.2 }

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    if {$net in $globals} {
        box values 0 [grid [expr {$line_y($net) - 0.2}]] [grid 0.4] [grid [expr {$line_y($net) + 0.2}]]
        label $net w metal2
    } else {
        set tx $trunk_x(w1,$net)
        set ty [lindex $hooks(w1,$net) 0]
        box values [grid [expr {$tx - 0.25}]] [grid [expr {$ty - 0.25}]] [grid [expr {$tx + 0.25}]] [grid [expr {$ty + 0.25}]]
        label $net c metal3
    }
    port make $index
    incr index
}

# ================================================================ output
foreach cell {ota resonator} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
