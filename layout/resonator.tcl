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
# Two parts, each in its own cell and rings: ota_core and, under it,
# ota_cmfb. Source and drain columns drop in metal1 to metal2 rails under
# each row, gates rise to rails over it. Rails run out to metal3 trunks in
# a channel on each side, bias and clock nets west, signal nets east.

# ---------------------------------------------------------------- sizes, um
# finger width, length, fingers of one device
set ota_tail      {20   2    184}   ;# M1 to M4 together
set ota_source    {20   2     48}   ;# M7, M8
set ota_cascode   {20   2     48}   ;# M9, M10
set ota_input     {10   0.35  64}   ;# M5, M6
set ota_ncascode  {5    0.5   24}   ;# M11, M12
set ota_cmsink    {5    0.5   15}   ;# M14, M15
set ota_sink      {7.5  0.5   20}   ;# M13, M16
set ota_btail     {10   2      6}   ;# M17, M22
set ota_bpair     {3    0.5    2}   ;# M18, M19, M23, M24
set ota_bmirror   {4    1      1}   ;# M20, M21, M25, M26

# width, length
set ota_nswitch   {0.5  0.15}
set ota_pswitch   {0.5  0.35}
set ota_ninverter {0.5  0.15}
set ota_pinverter {1    0.15}

set ota_source_rows  2
set ota_tail_rows    3
set ota_cascode_rows 2
set ota_sink_rows    1

# ---------------------------------------------------------------- geometry, um
set ota_row_gap     1.4
set ota_segment_gap 1.0
set ota_ring_gap    0.8
set ota_block_gap   2.2
set ota_well_gap    4.0
set ota_cap_pitch   8.1

# trunk columns, from the rings outward; the common nets lead
set ota_shared    {VSS VDD CMC VBN OUTP OUTN}
set ota_core_west {VSS VDD CMC VBN VBNC VBPC VBP}
set ota_core_east {OUTP VSS OUTN VDD PSP FOLDP TAIL FOLDN PSN INN INP}
set ota_cmfb_west {VSS VDD CMC VBN PH2B PH1B RRN RRP LRN LRP PH2 PH1 VCM}
set ota_cmfb_east {OUTP VSS OUTN}

# Booster tails close on their own rail. The booster outputs and mirror
# nodes run on metal3 trunks inside the rings, at these offsets from the
# centre line that the boosted cascodes share with their boosters. The folding nodes'
# inner trunks take the booster inputs down to the cascode sources' rails,
# which they cross.
set ota_local {BTN BTP}
set ota_inner {FOLDN -4.6 BMN -2.4 BGN -1.2 BGP 1.2 BMP 2.4 FOLDP 4.6}

# ---------------------------------------------------------------- device cells
proc ota_width {net} { expr {$net in {VDD VSS} ? 0.8 : 0.3} }

proc ota_mos {model w l nf {strap 0}} {
    global ota_geometry
    set name [string map {. p} "ota_${model}_${w}_${l}_$nf[expr {$strap ? "_s" : ""}]"]
    if {[info exists ota_geometry($name)]} { return $name }
    load $name
    # Metal1 covers only the lower end of a wide finger, where the drops
    # land, to keep its coupling to the gates and the next column low (a
    # leading + anchors the PCell's vias there). A strapped device keeps full metal on its odd columns (the input
    # pair's sources), where the local interconnect would degenerate it.
    set cover [expr {$w > 4 ? round(100 * 2.0 / $w) : 100}]
    if {$cover < 100} { set cover +$cover }
    set odd [if {$strap} { list 100 } { set cover }]
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc $odd viadrn $cover]]
    sky130::sky130_fd_pr__${model}_draw [sky130::sky130_fd_pr__${model}_check $p]
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    lassign [measure [expr {[string index $model 0] eq "p" ? "pdiff" : "ndiff"}] $x1 $y1 $x2 $y2] - bottom
    set pitch [expr {$l + 0.29}]
    set gate  [expr {(0.5 - $nf / 2.0) * $pitch}]
    lassign [measure metal1 [expr {$gate - 0.01}] 0 [expr {$gate + 0.01}] $y2] - - - pad
    set ota_geometry($name) [list $pitch $bottom $pad]
    return $name
}

# ---------------------------------------------------------------- patterns
# Each unit is two fingers around one drain, the sources shared. A dummy
# finger closes each end; its gate "=" is tied to its own columns.
proc ota_units {units source letters} {
    set columns [list $source $source]
    set gates {=}
    foreach unit $units {
        lassign [dict get $letters $unit] drain gate
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    list [lappend columns $source] [lappend gates =]
}

# ABBA from the row's own end, BAAB on odd rows
proc ota_abba {count swap} {
    set cycle [expr {$swap ? {B A A B} : {A B B A}}]
    set left [dict create A $count B $count]
    set out {}
    for {set i 0} {[llength $out] < 2 * $count} {incr i} {
        set unit [lindex $cycle [expr {$i % 4}]]
        if {[dict get $left $unit] == 0} { set unit [expr {$unit eq "A" ? "B" : "A"}] }
        dict incr left $unit -1
        lappend out $unit
    }
    return $out
}

# share of a total for one of several rows
proc ota_share {total rows row} { expr {$total / $rows + ($row < $total % $rows)} }

# one device, sources at both ends
proc ota_plain {model w l nf source drain gate} {
    set columns [list $source]
    for {set i 0} {$i < $nf / 2} {incr i} { lappend columns $drain $source }
    list $model $w $l $nf $columns [lrepeat $nf $gate]
}

# Two devices of odd finger count sharing their sources: drains on every
# other column, alternating, so each gets the end column on its side.
proc ota_alternate {model w l nf source a b gate} {
    set columns {}
    for {set i 0} {$i <= 2 * $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $source : ($i / 2 % 2 ? $b : $a)}]
    }
    list $model $w $l [expr {2 * $nf}] $columns [lrepeat [expr {2 * $nf}] $gate]
}

# Two devices of even finger count, drains alternating as above with a at
# both ends, so the two share one centroid; each finger takes the gate of
# its drain.
proc ota_interleave {model w l nf source a gate_a b gate_b} {
    lassign [ota_alternate $model $w $l $nf $source $a $b -] - - - fingers columns
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        set drain [lindex $columns [expr {$i % 2 ? $i + 1 : $i}]]
        lappend gates [expr {$drain eq $a ? $gate_a : $gate_b}]
    }
    list $model $w $l $fingers $columns $gates
}

# Start of a row that ends at the east ring, or of one centred on a line
# half a width from it. Rows keep to the east, where the signal trunks are.
proc ota_east {segments {width 0}} {
    global ota_ring_east ota_ring_gap
    set length [ota_length $segments]
    set width [expr {max($width, $length)}]
    expr {round(($ota_ring_east - $ota_ring_gap - ($width + $length) / 2) * 20) / 20.0}
}

# a segment {gap L} leaves L between its neighbours
proc ota_length {segments} {
    global ota_segment_gap
    set length [expr {-$ota_segment_gap}]
    foreach segment $segments {
        lassign $segment model w l nf
        if {$model eq "gap"} {
            set length [expr {$length + $w - $ota_segment_gap}]
            continue
        }
        set length [expr {$length + $nf * ($l + 0.29) + $ota_segment_gap}]
    }
    return $length
}

# ---------------------------------------------------------------- rows
# Devices on one diffusion baseline from (x, y), rails included; returns
# the row's top. Rails listed in order (under the row) and lift (over it)
# come first, nearest the devices; a spaced rail keeps 1.5 um to the next.
# An inset leaves room for a ring between the devices and their rails;
# ota_span then holds the diffusion bottom and the gate pads' top.
proc ota_row {x y segments {order {}} {inset 0} {lift {}} {spaced {}}} {
    global ota_geometry ota_rails ota_segment_gap ota_cell ota_span
    set drops {}
    set rises {}
    set ties {}
    set placed {}
    set column $x
    foreach segment $segments {
        lassign $segment model w l nf columns gates strap
        if {$model eq "gap"} {
            set column [expr {$column + $w - $ota_segment_gap}]
            continue
        }
        if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} { error "ota: $model pattern does not fit $nf fingers" }
        set name [ota_mos $model $w $l $nf [expr {$strap eq "" ? 0 : $strap}]]
        lassign $ota_geometry($name) pitch bottom pad
        lappend placed [list $name [expr {$column + $nf * $pitch / 2.0}] $bottom]
        foreach net $columns i [lsearch -all $columns *] {
            lappend drops [list [expr {$column + $i * $pitch}] $net]
        }
        foreach net $gates i [lsearch -all $gates *] {
            set gx [expr {$column + ($i + 0.5) * $pitch}]
            if {$net eq "="} {
                lappend ties [list [expr {$gx - $pitch / 2}] [expr {$gx + $pitch / 2}] 0.2 [expr {$pad - $bottom}]]
            } else {
                lappend rises [list $gx $net [expr {$pad - $bottom}]]
            }
        }
        set column [expr {$column + $nf * $pitch + $ota_segment_gap}]
    }
    load $ota_cell

    # rails under the row, the first net nearest the devices
    set top $y
    set nets [unique [lmap d $drops {lindex $d 1}]]
    set nets [concat [lmap net $order { expr {$net in $nets ? $net : [continue]} }] $nets]
    foreach net [lreverse [unique $nets]] {
        set width [ota_width $net]
        set below($net) [expr {$top + $width / 2.0}]
        set top [expr {$top + $width + 0.3}]
    }
    set base [expr {$top + 0.3 + $inset}]
    set high $base
    foreach p $placed {
        lassign $p name cx bottom
        place $name $cx [expr {$base - $bottom}]
    }
    foreach r $rises { set high [expr {max($high, $base + [lindex $r 2])}] }
    foreach t $ties { set high [expr {max($high, $base + [lindex $t 3])}] }
    set ota_span [list $base $high]
    set top [expr {$high + 0.4 + $inset}]
    set nets [unique [lmap r $rises {lindex $r 1}]]
    set nets [concat [lmap net $lift { expr {$net in $nets ? $net : [continue]} }] $nets]
    set last {}
    foreach net [unique $nets] {
        set above($net) [expr {$top + 0.15}]
        set last [expr {$net in $spaced ? 0.9 : 0.0}]
        set top [expr {$top + 0.6 + $last}]
    }
    if {$last ne ""} { set top [expr {$top - $last}] }

    # drops, rises and dummy ties
    foreach d $drops {
        lassign $d dx net
        rect metal1 [expr {$dx - 0.13}] [expr {$below($net) - 0.19}] [expr {$dx + 0.13}] [expr {$base + 0.2}]
        via via1 $dx $below($net)
    }
    foreach r $rises {
        lassign $r gx net pad
        rect metal1 [expr {$gx - 0.13}] [expr {$base + $pad - 0.2}] [expr {$gx + 0.13}] [expr {$above($net) + 0.19}]
        via via1 $gx $above($net)
    }
    foreach t $ties {
        lassign $t tx1 tx2 from pad
        rect metal1 $tx1 [expr {$base + $from}] $tx2 [expr {$base + $pad}]
    }

    # each rail spans its own columns only, under and over the row apart
    foreach side {below above} terminals [list $drops $rises] {
        foreach d $terminals {
            lassign $d dx net
            set key $side,$net
            set span($key) [expr {[info exists span($key)] ? [list [expr {min([lindex $span($key) 0], $dx)}] [expr {max([lindex $span($key) 1], $dx)}]] : [list $dx $dx]}]
        }
        foreach {net ry} [array get $side] {
            lassign $span($side,$net) x1 x2
            lappend ota_rails [list $net $ry [ota_width $net] [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]]
        }
    }
    expr {$top - 0.3}
}

# ---------------------------------------------------------------- rings
# Tap ring on the centre line of a rectangle, with straps across it at the
# given heights, so that no diffusion is 15 um from a tap; an n ring brings
# its n-well. A bare ring stops at the local interconnect, so metal1 drops
# and rises can cross it; it meets metal1 only where it is tied, to the
# trunks on the sides given.
proc ota_ring {net kind x1 y1 x2 y2 {straps {}} {bare 0} {sides {w e}}} {
    global ota_rings
    set tap     [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set layers [list $tap 0.205 li 0.165 metal1 0.2]
    set cuts   [list $contact mcon]
    if {$bare} {
        set layers [lrange $layers 0 3]
        set cuts   [list $contact]
    }
    foreach {layer half} $layers {
        foreach y $straps {
            rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    # contacts stop short of the corners, so no cut lands on a tile seam
    foreach layer $cuts {
        foreach y $straps {
            rect $layer [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
        }
        rect $layer [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    lappend ota_rings [list $net $x1 $y1 $x2 $y2 $bare $sides]
}

# ---------------------------------------------------------------- wiring
proc ota_reach {net y} {
    global ota_reach
    dict lappend ota_reach $net $y
}

proc ota_trunk_width {net} { expr {$net in {VDD VSS} ? 2.0 : 0.5} }

# Trunk columns outward from the rings on each side; returns the outer
# ring's sides. Nets shared by both parts come first, so they line up.
proc ota_channels {west east} {
    global ota_ring_west ota_ring_east ota_trunks
    set ota_trunks {}
    set x [expr {$ota_ring_west - 0.7}]
    foreach net $west {
        set w [ota_trunk_width $net]
        set x [expr {$x - $w / 2}]
        dict lappend ota_trunks $net [list $x $w]
        set x [expr {$x - $w / 2 - 0.5}]
    }
    set outer_west [expr {$x + 0.5 - 2.2}]
    set x [expr {$ota_ring_east + 1.2}]
    foreach net $east {
        set w [ota_trunk_width $net]
        set x [expr {$x + $w / 2}]
        dict lappend ota_trunks $net [list $x $w]
        set x [expr {$x + $w / 2 + 0.5}]
    }
    list $outer_west [expr {$x + 1.7}]
}

# metal2 from a trunk to the cell's side, labelled there
proc ota_pad {net y side} {
    global ota_trunks ota_edges ota_pads
    lassign [lindex [dict get $ota_trunks $net] 0] tx
    set edge [lindex $ota_edges [expr {$side eq "w" ? 0 : 1}]]
    rect metal2 $edge [expr {$y - 0.5}] $tx [expr {$y + 0.5}]
    rect via2 [expr {$tx - 0.14}] [expr {$y - 0.4}] [expr {$tx + 0.14}] [expr {$y + 0.4}]
    ota_reach $net $y
    set inner [expr {$side eq "w" ? $edge + 1.0 : $edge - 1.0}]
    box values [grid [expr {min($edge, $inner)}]] [grid [expr {$y - 0.5}]] [grid [expr {max($edge, $inner)}]] [grid [expr {$y + 0.5}]]
    label $net $side metal2
    dict set ota_pads $net [list $side $y]
}

# a port at the end of its trunk, on the cell's bottom or top side
proc ota_end {net y {port 1}} {
    global ota_trunks
    lassign [lindex [dict get $ota_trunks $net] 0] tx tw
    ota_reach $net [expr {$y == 0 ? 0.5 : $y - 0.5}]
    if {!$port} return
    box values [grid [expr {$tx - $tw / 2}]] [grid [expr {$y == 0 ? 0 : $y - 1.0}]] \
               [grid [expr {$tx + $tw / 2}]] [grid [expr {$y == 0 ? 1.0 : $y}]]
    label $net c metal3
}

# Supply rails run out to every trunk of their net, others to the nearest
# one outside their span and to any trunk inside it; vias where a rail
# crosses its own ring.
proc ota_wire {} {
    global ota_rails ota_trunks ota_rings ota_local
    foreach net $ota_local {
        if {[llength [lsearch -all -index 0 $ota_rails $net]] > 1} { error "ota: $net needs a trunk" }
    }
    foreach rail $ota_rails {
        lassign $rail net y width x1 x2
        set west $x1
        set east $x2
        set trunks {}
        if {[dict exists $ota_trunks $net]} {
            set trunks [dict get $ota_trunks $net]
        } elseif {$net ni $ota_local} {
            error "ota: no trunk for $net"
        }
        if {$net ni {VDD VSS} && $trunks ne ""} {
            set centre [expr {($x1 + $x2) / 2}]
            set inside [lmap trunk $trunks { expr {[lindex $trunk 0] > $x1 && [lindex $trunk 0] < $x2 ? $trunk : [continue]} }]
            set nearest ""
            foreach trunk $trunks {
                if {$trunk in $inside} continue
                if {$nearest eq "" || abs([lindex $trunk 0] - $centre) < abs([lindex $nearest 0] - $centre)} { set nearest $trunk }
            }
            set trunks [concat $inside [expr {$nearest eq "" ? {} : [list $nearest]}]]
        }
        foreach trunk $trunks {
            lassign $trunk tx tw
            set west [expr {min($west, $tx - $tw / 2)}]
            set east [expr {max($east, $tx + $tw / 2)}]
            rect via2 [expr {$tx - $tw / 2 + 0.11}] [expr {$y - $width / 2 + 0.01}] \
                      [expr {$tx + $tw / 2 - 0.11}] [expr {$y + $width / 2 - 0.01}]
            ota_reach $net $y
        }
        rect metal2 $west [expr {$y - $width / 2}] $east [expr {$y + $width / 2}]
        foreach ring $ota_rings {
            lassign $ring rnet rx1 ry1 rx2 ry2
            if {$rnet ne $net || $y < $ry1 || $y > $ry2} continue
            foreach sx [list $rx1 $rx2] {
                if {$sx > $west && $sx < $east} {
                    rect via1 [expr {$sx - 0.13}] [expr {$y - $width / 2 + 0.02}] [expr {$sx + 0.13}] [expr {$y + $width / 2 - 0.02}]
                }
            }
        }
    }

    # each ring tied at its bottom side to the trunks of its net
    foreach ring $ota_rings {
        lassign $ring net x1 y1 x2 y2 bare sides
        if {![dict exists $ota_trunks $net]} continue
        foreach trunk [dict get $ota_trunks $net] {
            lassign $trunk tx tw
            if {($tx < $x1 && "w" ni $sides) || ($tx > $x2 && "e" ni $sides)} continue
            set sx [expr {$tx < $x1 ? $x1 : $x2}]
            if {$tx > $x1 && $tx < $x2} { set sx $tx }
            rect metal2 [expr {min($sx - 0.25, $tx - $tw / 2)}] [expr {$y1 - 0.2}] [expr {max($sx + 0.25, $tx + $tw / 2)}] [expr {$y1 + 0.2}]
            via via1 $sx $y1
            if {$bare} {
                rect metal1 [expr {$sx - 0.23}] [expr {$y1 - 0.23}] [expr {$sx + 0.23}] [expr {$y1 + 0.23}]
                rect mcon [expr {$sx - 0.085}] [expr {$y1 - 0.085}] [expr {$sx + 0.085}] [expr {$y1 + 0.085}]
            }
            rect via2 [expr {$tx - $tw / 2 + 0.11}] [expr {$y1 - 0.14}] [expr {$tx + $tw / 2 - 0.11}] [expr {$y1 + 0.14}]
            ota_reach $net $y1
        }
    }
}

proc ota_trunks_draw {} {
    global ota_trunks ota_reach
    dict for {net trunks} $ota_trunks {
        if {![dict exists $ota_reach $net]} continue
        set ys [dict get $ota_reach $net]
        foreach trunk $trunks {
            lassign $trunk tx tw
            rect metal3 [expr {$tx - $tw / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
                        [expr {$tx + $tw / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        }
    }
}

# metal1 and metal2 rail across the cell, on every trunk of its net
proc ota_rail {net y1 y2} {
    global ota_trunks ota_edges
    lassign $ota_edges west east
    rect metal1 $west $y1 $east $y2
    rect metal2 $west $y1 $east $y2
    rect via1 [expr {$west + 0.3}] [expr {$y1 + 0.3}] [expr {$east - 0.3}] [expr {$y2 - 0.3}]
    foreach trunk [dict get $ota_trunks $net] {
        lassign $trunk tx tw
        rect via2 [expr {$tx - $tw / 2 + 0.11}] [expr {$y1 + 0.3}] [expr {$tx + $tw / 2 - 0.11}] [expr {$y2 - 0.3}]
        ota_reach $net [expr {($y1 + $y2) / 2}]
    }
    box values [grid $west] [grid $y1] [grid $east] [grid $y2]
    label $net c metal2
}

# Starts a part: fresh wiring lists, its channels and its sides.
proc ota_begin {cell west east} {
    global ota_cell ota_rails ota_rings ota_reach ota_pads ota_edges ota_outer
    set ota_cell $cell
    set ota_rails {}
    set ota_rings {}
    set ota_reach {}
    set ota_pads {}
    set ota_outer [ota_channels $west $east]
    lassign $ota_outer outer_west outer_east
    set ota_edges [list [expr {$outer_west - 2.6}] [expr {$outer_east + 2.6}]]
    load $cell
}

# Closes a part: wiring, ports in the order of its subcircuit, bounding box.
proc ota_finish {ports height} {
    global ota_cell ota_edges ota_pads ota_part
    ota_wire
    ota_trunks_draw
    set index 1
    foreach net $ports {
        select clear
        findlabel $net
        port make $index
        incr index
    }
    lassign $ota_edges west east
    box values [grid $west] 0 [grid $east] [grid $height]
    property FIXED_BBOX "[grid $west] 0 [grid $east] [grid $height]"
    set ota_part($ota_cell) [list $west $east $height $ota_pads]
}

# ---------------------------------------------------------------- row contents
proc ota_patterns {} {
    global ota_tail ota_source ota_cascode ota_input ota_ncascode ota_cmsink ota_sink
    global ota_btail ota_bpair ota_bmirror
    global ota_nswitch ota_pswitch ota_ninverter ota_pinverter
    global ota_source_rows ota_tail_rows ota_cascode_rows ota_sink_rows ota_segment_gap
    global ota_mirror ota_inputs ota_cascodes ota_ncascodes ota_sinks ota_boosters ota_strip
    global ota_nswitches ota_pswitches ota_well_gap

    lassign $ota_tail   tw tl tnf
    lassign $ota_source sw sl snf
    if {$tnf % 2 || $snf % 2} { error "ota: tail and sources need an even finger count" }

    # The output branch sources get rows of their own, common centroid over
    # them, and the tail the rows above, so PSP, PSN and TAIL each run rails
    # under only their own rows. Their ratio is held by the common-mode loop.
    set ota_mirror {}
    for {set r 0} {$r < $ota_source_rows} {incr r} {
        set units [ota_abba [ota_share [expr {$snf / 2}] $ota_source_rows $r] [expr {$r % 2}]]
        lassign [ota_units $units VDD {A {PSP VBP} B {PSN VBP}}] columns gates
        lappend ota_mirror [list [list pfet_01v8_lvt $sw $sl [llength $gates] $columns $gates]]
    }
    for {set r 0} {$r < $ota_tail_rows} {incr r} {
        set units [lrepeat [ota_share [expr {$tnf / 2}] $ota_tail_rows $r] T]
        lassign [ota_units $units VDD {T {TAIL VBP}}] columns gates
        lappend ota_mirror [list [list pfet_01v8_lvt $tw $tl [llength $gates] $columns $gates]]
    }

    lassign $ota_input iw il inf
    lassign [ota_units [ota_abba [expr {$inf / 2}] 0] TAIL {A {FOLDN INP} B {FOLDP INN}}] columns gates
    set ota_inputs [list [list [list pfet_01v8_lvt $iw $il [llength $gates] $columns $gates 1]]]

    lassign $ota_cascode cw cl cnf
    set ota_cascodes {}
    set quarter [expr {$cnf / $ota_cascode_rows / 2}]
    for {set r 0} {$r < $ota_cascode_rows} {incr r} {
        set a [ota_plain pfet_01v8_lvt $cw $cl $quarter PSN OUTN VBPC]
        set b [ota_plain pfet_01v8_lvt $cw $cl [expr {2 * $quarter}] PSP OUTP VBPC]
        if {$r % 2} {
            set a [ota_plain pfet_01v8_lvt $cw $cl $quarter PSP OUTP VBPC]
            set b [ota_plain pfet_01v8_lvt $cw $cl [expr {2 * $quarter}] PSN OUTN VBPC]
        }
        lappend ota_cascodes [list $a $b $a]
    }

    # Each boosted cascode has its booster's mirror pair beside it. The
    # pairs meet on the centre line, under the booster PMOS, where each
    # booster's input and reference pair sits over its mirror.
    lassign $ota_ncascode nw nl nnf
    lassign $ota_bmirror  ow ol onf
    set ota_ncascodes [list [list \
        [ota_plain nfet_01v8_lvt $nw $nl $nnf FOLDN OUTN BGN] \
        [ota_alternate nfet_01v8 $ow $ol $onf VSS BMN BGN BMN] \
        [ota_alternate nfet_01v8 $ow $ol $onf VSS BGP BMP BMP] \
        [ota_plain nfet_01v8_lvt $nw $nl $nnf FOLDP OUTP BGP]]]

    lassign $ota_btail bw bl bnf
    lassign $ota_bpair pw pl pnf
    set ota_boosters [list [list \
        [ota_plain pfet_01v8_lvt $bw $bl $bnf VDD BTN VBP] \
        [ota_interleave pfet_01v8 $pw $pl $pnf BTN BGN FOLDN BMN VBNC] \
        [ota_interleave pfet_01v8 $pw $pl $pnf BTP BGP FOLDP BMP VBNC] \
        [ota_plain pfet_01v8_lvt $bw $bl $bnf VDD BTP VBP]]]

    # The booster PMOS share the input pair's row, west of it in a well of
    # their own.
    set ota_strip [concat [lindex $ota_boosters 0] [list [list gap $ota_well_gap]] [lindex $ota_inputs 0]]

    # the CMFB sinks close the last sink row
    lassign $ota_sink   kw kl knf
    lassign $ota_cmsink mw ml mnf
    set ota_sinks {}
    for {set r 0} {$r < $ota_sink_rows} {incr r} {
        set units [ota_abba [ota_share [expr {$knf / 2}] $ota_sink_rows $r] [expr {$r % 2}]]
        lassign [ota_units $units VSS {A {FOLDN VBN} B {FOLDP VBN}}] columns gates
        lappend ota_sinks [list [list nfet_01v8 $kw $kl [llength $gates] $columns $gates]]
    }
    set last [lindex $ota_sinks end]
    lset ota_sinks end [lappend last [ota_alternate nfet_01v8 $mw $ml $mnf VSS FOLDN FOLDP CMC]]

    # switches: drain, gate, source
    set ota_nswitches {}
    foreach {model size d g s} [list \
            nfet_01v8 $ota_ninverter PH1B PH1 VSS   nfet_01v8 $ota_ninverter PH2B PH2 VSS \
            nfet_01v8_lvt $ota_nswitch LRP PH1 VCM  nfet_01v8_lvt $ota_nswitch OUTP PH2 LRP \
            nfet_01v8_lvt $ota_nswitch RRP PH1 VBN  nfet_01v8_lvt $ota_nswitch RRP PH2 CMC \
            nfet_01v8_lvt $ota_nswitch CMC PH2 RRN  nfet_01v8_lvt $ota_nswitch VBN PH1 RRN \
            nfet_01v8_lvt $ota_nswitch LRN PH2 OUTN nfet_01v8_lvt $ota_nswitch VCM PH1 LRN] {
        lappend ota_nswitches [list $model {*}$size 1 [list $d $s] [list $g]]
    }
    set ota_pswitches {}
    foreach {model size d g s} [list \
            pfet_01v8 $ota_pinverter PH1B PH1 VDD    pfet_01v8 $ota_pinverter PH2B PH2 VDD \
            pfet_01v8_lvt $ota_pswitch VCM PH1B LRP  pfet_01v8_lvt $ota_pswitch LRP PH2B OUTP \
            pfet_01v8_lvt $ota_pswitch VBN PH1B RRP  pfet_01v8_lvt $ota_pswitch CMC PH2B RRP \
            pfet_01v8_lvt $ota_pswitch RRN PH2B CMC  pfet_01v8_lvt $ota_pswitch RRN PH1B VBN \
            pfet_01v8_lvt $ota_pswitch OUTN PH2B LRN pfet_01v8_lvt $ota_pswitch LRN PH1B VCM] {
        lappend ota_pswitches [list $model {*}$size 1 [list $d $s] [list $g]]
    }
}

# ---------------------------------------------------------------- frame
# Both parts share the x frame, so their common trunks meet end to end.
proc ota_frame {} {
    global ota_mirror ota_strip ota_cascodes ota_ncascodes ota_sinks
    global ota_core_west ota_cmfb_west ota_ring_gap ota_ring_west ota_ring_east ota_row_west
    set length 0.0
    foreach rows [list $ota_mirror [list $ota_strip] $ota_cascodes $ota_ncascodes $ota_sinks] {
        foreach segments $rows { set length [expr {max($length, [ota_length $segments])}] }
    }
    set channel 0.0
    foreach west [list $ota_core_west $ota_cmfb_west] {
        set width 0.0
        foreach net $west { set width [expr {$width + [ota_trunk_width $net] + 0.5}] }
        set channel [expr {max($channel, $width)}]
    }
    set ota_ring_west [expr {2.6 + 2.2 + $channel - 0.5 + 0.7}]
    set ota_row_west  [expr {$ota_ring_west + $ota_ring_gap}]
    set ota_ring_east [expr {$ota_row_west + $length + $ota_ring_gap}]
}

# ---------------------------------------------------------------- core
# NMOS rows at the bottom, then the input pair with the booster PMOS, the
# PMOS cascodes and the current sources under the VDD rail.
proc draw_ota_core {} {
    global ota_mirror ota_strip ota_cascodes ota_ncascodes ota_sinks ota_boosters
    global ota_core_west ota_core_east ota_shared ota_row_gap ota_ring_gap ota_block_gap
    global ota_ring_west ota_ring_east ota_row_west ota_outer ota_span ota_trunks ota_inner
    global ota_segment_gap ota_rails
    ota_begin ota_core $ota_core_west $ota_core_east
    lassign $ota_outer outer_west outer_east

    # The input row ends at the east ring; the boosted cascodes and their
    # mirrors sit on the boosters' centre line under it.
    set booster [lindex $ota_boosters 0]
    set strip_x [ota_east $ota_strip]
    set booster_x2 [expr {$strip_x + [ota_length $booster]}]
    set input_x [expr {$strip_x + [ota_length [lrange $ota_strip 0 [llength $booster]]] + $ota_segment_gap}]
    set centre [expr {($strip_x + $booster_x2) / 2}]

    # ------------------------------------------------ NMOS rows
    set gaps {}
    set ring_low 3.8
    set y [expr {$ring_low + $ota_ring_gap}]
    set r 0
    foreach segments [concat $ota_sinks $ota_ncascodes] {
        set x [expr {$r < [llength $ota_sinks] ? [ota_east $segments] : round(($centre - [ota_length $segments] / 2) * 20) / 20.0}]
        set top [ota_row $x $y $segments [expr {[incr r] % 2 ? {OUTN FOLDN VSS FOLDP OUTP} : {OUTP FOLDP VSS FOLDN OUTN}}]]
        set y [expr {$top + $ota_row_gap}]
        lappend gaps [expr {$top + $ota_row_gap / 2}]
    }
    set high [expr {$top + $ota_ring_gap}]
    ota_ring VSS p $ota_ring_west $ring_low $ota_ring_east $high [lrange $gaps 0 end-1]
    set pad(VBN) [lindex $gaps 0]

    # ------------------------------------------------ input pair and boosters
    # Each part hugs its own well ring and keeps its rails outside; the
    # booster well ties west only, clear of the input well's tie. The inner
    # trunks join the boosters to the mirrors under them. The input gate
    # rails keep 1.5 um apart to hold down their coupling, and the input
    # pads continue them, since their trunks are the outermost.
    set low [expr {$high + $ota_block_gap}]
    set pad(OUTP) [expr {($high + $low) / 2}]
    set pad(VBNC) $pad(OUTP)
    set top [ota_row $strip_x $low $ota_strip {FOLDN TAIL FOLDP VDD BTN BTP BGN BGP BMN BMP} 0.8 \
        {INN INP VBP VBNC FOLDN FOLDP} {INN INP}]
    lassign $ota_span base crest
    foreach net {INN INP} { set pad($net) [lindex [lsearch -index 0 -inline $ota_rails $net] 1] }
    ota_ring VDD  n [expr {$strip_x - $ota_ring_gap}] [expr {$base - 0.6}] [expr {$booster_x2 + $ota_ring_gap}] [expr {$crest + 0.6}] {} 1 w
    ota_ring TAIL n [expr {$input_x - $ota_ring_gap}] [expr {$base - 0.6}] $ota_ring_east [expr {$crest + 0.6}] {} 1
    foreach {net offset} $ota_inner {
        dict lappend ota_trunks $net [list [expr {$centre + $offset}] 0.5]
    }
    set high [expr {$top + $ota_ring_gap}]

    # ------------------------------------------------ PMOS cascodes
    set low [expr {$high + $ota_block_gap}]
    set pad(OUTN) [expr {($high + $low) / 2}]
    set y [expr {$low + $ota_ring_gap}]
    set gaps {}
    set r 0
    foreach segments $ota_cascodes {
        set top [ota_row [ota_east $segments] $y $segments [expr {[incr r] % 2 ? {PSN OUTN PSP OUTP} : {PSP OUTP PSN OUTN}}]]
        set y [expr {$top + $ota_row_gap}]
        lappend gaps [expr {$top + $ota_row_gap / 2}]
    }
    set high [expr {$top + $ota_ring_gap}]
    ota_ring VDD n $ota_ring_west $low $ota_ring_east $high [lrange $gaps 0 end-1]
    set pad(VBPC) [lindex $gaps 0]

    # ------------------------------------------------ tail and current sources
    set low [expr {$high + $ota_block_gap}]
    set close [expr {($high + $low) / 2}]
    set y [expr {$low + $ota_ring_gap}]
    set gaps {}
    set r 0
    foreach segments $ota_mirror {
        set top [ota_row [ota_east $segments] $y $segments [expr {[incr r] % 2 ? {PSN VDD PSP TAIL} : {PSP VDD PSN TAIL}}]]
        set y [expr {$top + $ota_row_gap}]
        lappend gaps [expr {$top + $ota_row_gap / 2}]
    }
    set pad(VBP) [lindex $gaps [expr {[llength $ota_mirror] / 2}]]
    # the ring's top side runs under the VDD rail
    set high [expr {$top + $ota_ring_gap + 0.6}]
    ota_ring VDD n [expr {$outer_west + 1.4}] $low [expr {$outer_east - 1.4}] $high [lrange $gaps 0 end-1]
    set height [expr {$high + 1.2}]

    # ------------------------------------------------ substrate ring, rail, ports
    # closed under the current sources, whose n-well ring takes the top
    ota_ring VSS p $outer_west 1.2 $outer_east $close
    ota_rail VDD [expr {$height - 2.4}] $height
    foreach net {VBN VBNC VBP VBPC} { ota_pad $net $pad($net) w }
    foreach net {INP INN OUTP OUTN} { ota_pad $net $pad($net) e }
    foreach net $ota_shared { ota_end $net 0 [expr {$net in {CMC VSS}}] }
    ota_finish {INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS} $height
}

# ---------------------------------------------------------------- feedback
# Switch rows on the west, the capacitors east of them, the VSS rail under
# all; the common trunks leave through the top side to the core.
proc draw_ota_cmfb {} {
    global ota_nswitches ota_pswitches ota_cmfb_west ota_cmfb_east ota_shared
    global ota_ring_gap ota_block_gap ota_cap_pitch ota_ring_west ota_row_west ota_outer ota_trunks
    ota_begin ota_cmfb $ota_cmfb_west $ota_cmfb_east
    lassign $ota_outer outer_west outer_east

    # ------------------------------------------------ switches
    set low 5.0
    set pad(VCM) [expr {(2.4 + $low) / 2}]
    set nx [expr {$ota_row_west + 0.5}]
    set top [ota_row $nx [expr {$low + $ota_ring_gap}] $ota_nswitches]
    set switch_east [expr {$nx + [ota_length $ota_nswitches] + $ota_ring_gap}]
    ota_ring VSS p $ota_ring_west $low $switch_east [expr {$top + $ota_ring_gap}]
    set middle [expr {$top + $ota_ring_gap}]
    set low [expr {$middle + $ota_block_gap}]
    set pad(PH1) [expr {($middle + $low) / 2}]
    set top [ota_row $nx [expr {$low + $ota_ring_gap}] $ota_pswitches]
    set switch_east [expr {max($switch_east, $nx + [ota_length $ota_pswitches] + $ota_ring_gap)}]
    set high [expr {$top + $ota_ring_gap}]
    ota_ring VDD n $ota_ring_west $low $switch_east $high

    # Output switches reach their capacitor tracks through trunks beside the
    # rings, which keeps their metal2 rails short.
    dict lappend ota_trunks OUTP [list [expr {$switch_east + 0.5}] 0.5]
    dict lappend ota_trunks OUTN [list [expr {$switch_east + 1.3}] 0.5]

    # Capacitors in one row, common centroid per pair; plates reach metal4
    # tracks over the row through metal3 stubs clear of the bottom plates.
    load ota_mim
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [sky130::sky130_fd_pr__cap_mim_m3_1_check \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]]
    load ota_cmfb
    set caps {RRP LRP RRN LRN CMC OUTP CMC OUTN CMC OUTN CMC OUTP RRN LRN RRP LRP}
    set tracks {LRP OUTP CMC OUTN LRN RRP RRN}
    set cy [expr {5.0 + 3.2}]
    set cx0 [expr {$switch_east + 6.5}]
    foreach net $tracks k [lsearch -all $tracks *] { set track($net) [expr {$cy + 5.2 + $k}] }
    set reach {}
    set i 0
    foreach {plate_top plate_bottom} $caps {
        set cx [expr {$cx0 + $i * $ota_cap_pitch}]
        place ota_mim $cx $cy
        set tx [expr {$cx - 2.0}]
        rect metal4 [expr {$tx - 0.25}] [expr {$cy + 2.0}] [expr {$tx + 0.25}] [expr {$cy + 4.45}]
        via via3 $tx [expr {$cy + 4.15}]
        rect metal3 [expr {$tx - 0.25}] [expr {$cy + 3.9}] [expr {$tx + 0.25}] [expr {$track($plate_top) + 0.25}]
        via via3 $tx $track($plate_top)
        set bx [expr {$cx + 1.0}]
        rect metal3 [expr {$bx - 0.25}] [expr {$cy + 2.5}] [expr {$bx + 0.25}] [expr {$track($plate_bottom) + 0.25}]
        via via3 $bx $track($plate_bottom)
        dict lappend reach $plate_top $tx
        dict lappend reach $plate_bottom $bx
        incr i
    }
    dict for {net xs} $reach {
        set ty $track($net)
        foreach trunk [dict get $ota_trunks $net] {
            lassign $trunk tx
            set x1 [expr {min($tx, [tcl::mathfunc::min {*}$xs])}]
            set x2 [expr {max($tx, [tcl::mathfunc::max {*}$xs])}]
            rect metal4 [expr {$x1 - 0.25}] [expr {$ty - 0.25}] [expr {$x2 + 0.25}] [expr {$ty + 0.25}]
            via via3 $tx $ty
            ota_reach $net $ty
        }
    }
    set high [expr {max($high, $track(RRN) + 1.0)}]

    # ------------------------------------------------ substrate ring, rail, ports
    set pad(PH2) [expr {$high + $ota_block_gap / 2}]
    set ring_top [expr {$high + $ota_block_gap}]
    set height [expr {$ring_top + 1.2}]
    ota_ring VSS p $outer_west 1.2 $outer_east $ring_top
    ota_rail VSS 0 2.4
    foreach net {VCM PH1 PH2} { ota_pad $net $pad($net) w }
    foreach net $ota_shared { ota_end $net $height [expr {$net ne "VSS"}] }
    ota_finish {OUTP OUTN CMC VCM VBN PH1 PH2 VDD VSS} $height
}

# ---------------------------------------------------------------- cell
# The feedback part sits under the core; their common trunks meet at the
# seam, where a metal3 strap of the trunk's width covers the joint.
proc draw_ota {} {
    global ota_part ota_trunks ota_shared
    ota_patterns
    ota_frame
    draw_ota_core
    draw_ota_cmfb
    lassign $ota_part(ota_core) core_west core_east core_height core_pads
    lassign $ota_part(ota_cmfb) cmfb_west cmfb_east cmfb_height cmfb_pads
    set west  [expr {min($core_west, $cmfb_west)}]
    set east  [expr {max($core_east, $cmfb_east)}]
    set height [expr {$cmfb_height + $core_height}]
    if {abs($west) > 1e-6} { error "ota: parts do not start at the cell's west side" }

    load ota
    place ota_cmfb 0 0
    place ota_core 0 $cmfb_height

    # ------------------------------------------------ straps
    foreach net $ota_shared {
        foreach trunk [dict get $ota_trunks $net] {
            lassign $trunk tx tw
            rect metal3 [expr {$tx - $tw / 2}] [expr {$cmfb_height - 1.0}] [expr {$tx + $tw / 2}] [expr {$cmfb_height + 1.0}]
        }
    }

    # The ota bench opens the common-mode loop at CMC, so the net keeps its
    # name in the extracted cell.
    lassign [lindex [dict get $ota_trunks CMC] 0] tx tw
    box values [grid [expr {$tx - $tw / 2}]] [grid [expr {$cmfb_height - 1.0}]] [grid [expr {$tx + $tw / 2}]] [grid [expr {$cmfb_height + 1.0}]]
    label CMC c metal3

    # ------------------------------------------------ pads and rails
    foreach {part offset} [list ota_core $cmfb_height ota_cmfb 0] {
        lassign $ota_part($part) part_west part_east - pads
        dict for {net pad} $pads {
            lassign $pad side y
            set y [expr {$y + $offset}]
            set edge  [expr {$side eq "w" ? $west : $east}]
            set inner [expr {$side eq "w" ? $part_west + 1.0 : $part_east - 1.0}]
            rect metal2 $edge [expr {$y - 0.5}] $inner [expr {$y + 0.5}]
            set inner [expr {$side eq "w" ? $edge + 1.0 : $edge - 1.0}]
            box values [grid [expr {min($edge, $inner)}]] [grid [expr {$y - 0.5}]] [grid [expr {max($edge, $inner)}]] [grid [expr {$y + 0.5}]]
            label $net $side metal2
        }
    }
    foreach {net y1 y2} [list VSS 0 2.4 VDD [expr {$height - 2.4}] $height] {
        rect metal1 $west $y1 $east $y2
        rect metal2 $west $y1 $east $y2
        box values [grid $west] [grid $y1] [grid $east] [grid $y2]
        label $net c metal2
    }

    set index 1
    foreach net {INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PH1 PH2 VDD VSS} {
        select clear
        findlabel $net
        port make $index
        incr index
    }
    box values [grid $west] 0 [grid $east] [grid $height]
    property FIXED_BBOX "[grid $west] 0 [grid $east] [grid $height]"
}

# ---------------------------------------------------------------- OTA pads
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
# band's nets run on metal4 slots to their trunks beside the arrays. Each
# capacitor's switches sit in the bands of its rows where the slots and the
# band width allow, which keeps its trunks short; bands 0 and 9 stay empty.
set bands {
    1 {
        {4 swt lc1fp VCM PH2D PH2DB VDD VSS}
        {1 swt la0p INP PH2D PH2DB VDD VSS}   {1 swp la0p VREFP dyn VDD}
        {1 swn la0p VREFN dyb VSS}
        {1 swt la0n INN PH2D PH2DB VDD VSS}   {1 swp la0n VREFP dybn VDD}
        {1 swn la0n VREFN dy VSS}
    }
    2 {
        {2 swn rc1fp VCMI PH1 VSS}            {2 swn rc1fn VCMI PH1 VSS}
        {2 swt lc1fp VCM PH2D PH2DB VDD VSS}  {2 swt lc1fn VCM PH2D PH2DB VDD VSS}
        {2 swt lc1sp VCM gl glb VDD VSS}      {2 swt lc1sn VCM gl glb VDD VSS}
    }
    3 {
        {4 swn rc1fp g1b PH2 VSS}             {4 swn rc1fn g1a PH2 VSS}
        {1 swn g1a VCMI rst VSS}              {1 swn g1b VCMI rst VSS}
        {2 swn rc0p g2a PH1 VSS}              {2 swn rc0n g2b PH1 VSS}
        {2 swn rc0p VCMI PH2 VSS}             {2 swn rc0n VCMI PH2 VSS}
    }
    4 {
        {2 swt lc0p X1P PH2D PH2DB VDD VSS}   {1 swt X1P VCM rst rstn VDD VSS}
        {2 swt lc1fp wp PH1D PH1DB VDD VSS}   {2 swt lc1sp wp gw gwn VDD VSS}
        {2 swt lc0p VCM PH1D PH1DB VDD VSS}
        {1 swt wp VCM rst rstn VDD VSS}
    }
    5 {
        {2 swt lc0n X1N PH2D PH2DB VDD VSS}   {1 swt X1N VCM rst rstn VDD VSS}
        {2 swt lc1fn wn PH1D PH1DB VDD VSS}   {2 swt lc1sn wn gw gwn VDD VSS}
        {2 swt lc0n VCM PH1D PH1DB VDD VSS}
        {1 swt wn VCM rst rstn VDD VSS}
    }
    6 {
        {4 swn rc1sp g1b ggv VSS}             {4 swn rc1sn g1a ggv VSS}
        {1 swn ra0p g1a PH1 VSS}              {1 swn ra0n g1b PH1 VSS}
        {1 swn ra1p g2a PH1 VSS}              {1 swn ra1n g2b PH1 VSS}
        {1 swn ra0p VCMI PH2 VSS}             {1 swn ra0n VCMI PH2 VSS}
        {1 swn g2a VCMI rst VSS}              {1 swn g2b VCMI rst VSS}
        {1 swn ra1p VCMI PH2 VSS}             {1 swn ra1n VCMI PH2 VSS}
    }
    7 {
        {2 swn rc1sp VCMI grv VSS}            {2 swn rc1sn VCMI grv VSS}
        {4 swt lc1sp VCM gl glb VDD VSS}      {4 swt lc1sn VCM gl glb VDD VSS}
    }
    8 {
        {4 swt lc1fn VCM PH2D PH2DB VDD VSS}
        {1 swt la1p INP PH2D PH2DB VDD VSS}   {1 swp la1p VREFP dyn VDD}
        {1 swn la1p VREFN dyb VSS}
        {1 swt la1n INN PH2D PH2DB VDD VSS}   {1 swp la1n VREFP dybn VDD}
        {1 swn la1n VREFN dy VSS}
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
set channel(w1) {g1a X1P VSS X1N g1b}
set channel(c1) {X1P g1a ra0p ra0n g1b X1N la0p la0n rc1fp rc1fn rc1sp rc1sn lc1fp lc1fn lc1sp lc1sn
                 dyn dy dyb dybn rst rstn gw gwn gl glb grv ggv
                 VALID Y YB RST_N RANGE INP INN VREFP VREFN VCM VCMI PH1 PH2 PH1D PH1DB PH2D PH2DB VDD VSS}
set channel(c2) {VSS wp g2a ra1p ra1n g2b wn la1p la1n rc0p rc0n lc0p lc0n}
set channel(w2) {g2b wn VSS wp g2a}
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
set row_bands [lsort -integer [lsearch -all -inline -regexp [dict keys $bands] {^[0-9]+$}]]
set switch_w 0.0
foreach b $row_bands {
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
# reach metal2 tracks at -+3.3 through metal3 tabs, beside the units, so no
# track runs under the other net's plates; dummies drop to the VSS track at
# 0.
load resonator
set unit [device cap_mim_m3_1 5 5 1]
load resonator

proc draw_array {rows x0 west east} {
    global plates unit_pitch band_y unit
    foreach line $rows b [lsearch -all $rows *] {
        if {$line eq ""} continue
        set y $band_y($b)
        set letters [unique [lsearch -all -inline -not [split $line {}] D]]
        foreach letter $letters top [lrange {4.4 -4.4} 0 [llength $letters]-1] bottom {-3.3 3.3} {
            if {$letter eq ""} continue
            lassign [dict get $plates $letter] tnet bnet
            dict set tracks $tnet [list metal5 [expr {$y + $top}]]
            dict set tracks $bnet [list metal2 [expr {$y + $bottom}]]
            dict set offsets $letter [list $top $bottom]
        }
        set reach {}
        foreach letter [split $line {}] c [lsearch -all [split $line {}] *] {
            set cx [expr {$x0 + 3.43 + $c * $unit_pitch}]
            place $unit $cx $y
            if {$letter eq "D"} {
                rect metal4 [expr {$cx + 1.0}] [expr {$y - 0.4}] [expr {$cx + 3.2}] [expr {$y + 0.4}]
                via via2 [expr {$cx + 2.35}] $y
                dict lappend reach VSS [expr {$cx + 2.35}]
            } else {
                lassign [dict get $offsets $letter] top bottom
                lassign [dict get $plates $letter] tnet bnet
                set side [expr {$top > 0 ? 1 : -1}]
                rect metal4 [expr {$cx - 1.33}] [expr {$y + $side * 1.5}] [expr {$cx - 0.13}] [expr {$y + $top + $side * 0.6}]
                via via4 [expr {$cx - 0.73}] [expr {$y + $top}]
                rect metal3 [expr {$cx + 2.1}] [expr {$y - $side * 2.5}] [expr {$cx + 2.6}] [expr {$y + $bottom - $side * 0.25}]
                via via2 [expr {$cx + 2.35}] [expr {$y + $bottom}]
                dict lappend reach $tnet [expr {$cx - 0.73}]
                dict lappend reach $bnet [expr {$cx + 2.35}]
            }
        }

        # Tracks run from their own units to the trunks on either side. The
        # dummies at the row's ends take the VSS trunk on their own side,
        # so the VSS track stays out from under the units.
        set columns [split $line {}]
        set first [lsearch -not $columns D]
        set last  [expr {[llength $columns] - 1 - [lsearch -not [lreverse $columns] D]}]
        set split [expr {$first >= 0 && [lsearch [lrange $columns $first $last] D] < 0}]
        dict set tracks VSS [list metal2 $y]
        dict for {net track} $tracks {
            lassign $track layer ty
            set half [expr {$layer eq "metal5" ? 0.8 : 0.15}]
            set pieces [list [dict get $reach $net]]
            if {$net eq "VSS" && $split} {
                set xs [dict get $reach VSS]
                set pieces [list [lrange $xs 0 $first-1] [lrange $xs $first end]]
            }
            foreach ends $pieces side [list $west $east] {
                if {$ends eq ""} continue
                foreach channel [expr {[llength $pieces] > 1 ? [list $side] : [list $west $east]}] {
                    if {$net in $::channel($channel)} { lappend ends [hook $channel $net $ty $layer] }
                }
                # tracks run past their end vias for the enclosure
                set over [expr {$layer eq "metal2" ? 0.3 : 1.0}]
                hline $layer [expr {[tcl::mathfunc::min {*}$ends] - $over}] \
                             [expr {[tcl::mathfunc::max {*}$ends] + $over}] $ty $half
            }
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
foreach b $row_bands { draw_band [dict get $bands $b] $switch_x $band_y($b) }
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

# Inner nets are labelled on one trunk each, so that the project's own
# extraction keeps the schematic names that the benches probe (xdut.wp).
set named $ports
foreach key [lsort [array names hooks]] {
    lassign [split $key ,] name net
    if {$net in $named} continue
    set tx $trunk_x($key)
    set ty [lindex $hooks($key) 0]
    box values [grid [expr {$tx - 0.25}]] [grid [expr {$ty - 0.25}]] [grid [expr {$tx + 0.25}]] [grid [expr {$ty + 0.25}]]
    label $net c metal3
    lappend named $net
}

# ================================================================ output
foreach cell {ota resonator} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
