# ----------------------------------------------------------------------------
# gotrim_core.tcl  Magic layout of the amplifier core
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gotrim_core.tcl
#
# Devices come from the kit's generators. Every terminal leaves its device
# on a vertical stub into one horizontal channel of metal3 tracks, one net a
# track, between the nfet and resistor row below (metal2 stubs) and the pfet
# row above (metal4 stubs), so stubs of the two rows never meet. The MIM
# array sits left of the rows. Coordinates are Magic's internal 5 nm units.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir/cells
cellname create gotrim_core
load gotrim_core
units internal
snap internal
drc off

proc U {um} { return [expr {int(round($um * 200.0))}] }
proc um {units} { return [format %.3f [expr {$units / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# ============================================================================
# Device table
# ============================================================================

# Lower row, left to right. M1 is split in two halves about MB, with MB2's
# halves outside them, so all three share one centroid; dummies close the
# group. M2 has its source (terminal b) on the right, next to Rs2. The MOS
# capacitors decouple the bias nodes.
# name kind W L nf  terminal-a terminal-b gate  stub width (um)
set nfets {
    MDVCAS nfet  200 10    8   VSS   VSS   VCAS  0.4
    MDVBN  nfet  200 10    8   VSS   VSS   VBN   0.4
    MVA    nfet  2   0.15  1   VSS   YV    VCAS  0.4
    MVB    nfet  8   0.15  2   YV    VCAS  VCAS  0.4
    MN2    nfet  8   0.15  2   VSS   VCASP VBN   0.4
    MCN1   nfet  12  0.2   2   XN1   GP    VCAS  0.4
    MN1    nfet  8   0.15  2   VSS   XN1   VBN   0.4
    MCB2   nfet  32  0.15  8   XB2   VB2   VCAS  0.4
    MCB    nfet  12  0.2   2   XB    VBN   VCAS  0.4
    DNL    nfet  8   0.15  2   VSS   VSS   VSS   0.4
    MB2_A  nfet  16  0.15  4   VSSK  XB2   VB2   1.2
    M1_A   nfet  40  0.15  10  VSSK  X1    IN    1.5
    MB     nfet  8   0.15  2   VSSK  XB    VBN   0.3
    M1_B   nfet  40  0.15  10  VSSK  X1    IN    1.5
    MB2_B  nfet  16  0.15  4   VSSK  XB2   VB2   1.2
    DNR    nfet  8   0.15  2   VSS   VSS   VSS   0.4
    MC1    nfet  80  0.15  20  X1    D1    VCAS  1.2
    M2     nfet  160 0.15  40  OUT   S2    D1    2.0
}
# Upper row: the pfet sources and their master MPR in halves mirrored about
# the row's centre, each beside its cascode, with dummies at the ends.
# Fingers are at most 25 um wide, so every diffusion lies within the
# latch-up rule's 15 um of its guard ring.
set pfets {
    MDGP    pfet  200  10    8   VDD   VDD   GP    0.4
    MDVCASP pfet  200  10    8   VDD   VDD   VCASP 0.4
    MPVA    pfet  14   0.25  1   VDD   YP    VCASP 0.4
    MPVB    pfet  64   0.25  3   YP    VCASP VCASP 0.4
    DPL     pfet  32   0.25  2   VDD   VDD   VDD   0.4
    MP4_A   pfet  64   0.25  3   VDD   VCAS  GP    0.4
    MPC3_A  pfet  128  0.25  6   A3    VB2   VCASP 0.6
    MP3_A   pfet  256  0.25  11  VDD   A3    GP    0.8
    MPC1_A  pfet  320  0.25  16  A1    D1    VCASP 1.0
    MP1_A   pfet  640  0.25  27  VDD   A1    GP    1.2
    MPC2_A  pfet  640  0.25  27  A2    OUT   VCASP 1.2
    MP2_A   pfet  1280 0.25  54  VDD   A2    GP    1.5
    MPCR_A  pfet  32   0.25  2   AP    GP    VCASP 0.4
    MPR_A   pfet  64   0.25  3   VDD   AP    GP    0.4
    MPR_B   pfet  64   0.25  3   VDD   AP    GP    0.4
    MPCR_B  pfet  32   0.25  2   AP    GP    VCASP 0.4
    MP2_B   pfet  1280 0.25  54  VDD   A2    GP    1.5
    MPC2_B  pfet  640  0.25  27  A2    OUT   VCASP 1.2
    MP1_B   pfet  640  0.25  27  VDD   A1    GP    1.2
    MPC1_B  pfet  320  0.25  16  A1    D1    VCASP 1.0
    MP3_B   pfet  256  0.25  11  VDD   A3    GP    0.8
    MPC3_B  pfet  128  0.25  6   A3    VB2   VCASP 0.6
    MP4_B   pfet  64   0.25  3   VDD   VCAS  GP    0.4
    DPR     pfet  32   0.25  2   VDD   VDD   VDD   0.4
}
# Resistors continue the lower row. Segments of one array sit side by side
# in one guard ring and are parallel.
# name kind L segments  top bottom  top and bottom stub widths (um)
set resistors {
    RS2    5p73 1.98  10   S2    VSS   1.2  2.0
    RF2A   5p73 3.75  1    D1    MF2   1.2  1.2
    RF2B   5p73 3.75  2    MF2   OUT   1.2  1.2
    RF1    5p73 1.6   1    F1    IN    1.2  1.2
    RB     5p73 9.42  1    IN    VB2   0.6  0.6
    RST    0p35 89.4  1    VDD   VCAS  0.3  0.6
}
# Cf1: name  W L nx ny  top (metal4) bottom (metal3)
set mims {
    CF1  30 30 14 10  F1 S2
}

# Tracks from the bottom of the channel, with their widths in um. VSSK is
# the Kelvin return of M1, MB and MB2, joined to VSS at one point only.
set track_order {
    VSS 2.0  VSSK 2.0  S2 2.0  X1 1.2  XB 0.6  XB2 0.6  XN1 0.6  YV 0.6  MF2 1.2
    IN 1.0  F1 1.0  VB2 0.6  VBN 0.6  VCAS 0.6  D1 1.5  OUT 2.0
    GP 0.6  VCASP 0.6  AP 0.6  YP 0.6  A3 0.8  A1 1.2  A2 1.5  VDD 2.0
}
set ports {VDD VSS IN OUT VBN VCAS}

# Lower-row nets whose buses and stubs also carry metal4, below the channel
set heavy {S2}

# ============================================================================
# Geometry of a generated cell
# ============================================================================

# Rectangles of one layer of a generated cell, read back from its .mag file
proc cell_rects {def layer} {
    global out_dir cell_text
    if {![info exists cell_text($def)]} {
        set saved [pwd]
        cd $out_dir/cells
        writeall force $def
        cd $saved
        set stream [open $out_dir/cells/$def.mag]
        set cell_text($def) [read $stream]
        close $stream
    }
    set found {}
    set current ""
    foreach line [split $cell_text($def) "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list $a $b $c $d]
        }
    }
    return $found
}

proc lmin {values} { return [tcl::mathfunc::min {*}$values] }
proc lmax {values} { return [tcl::mathfunc::max {*}$values] }
proc column {rects index} { return [lmap r $rects {lindex $r $index}] }

# Generate a device and put its cell origin on (0, 0). The generator places
# the corner of FIXED_BBOX on the box, so the origin sits at minus that corner.
# The generator names a cell by a hash of its parameters and cannot place a
# second instance of one it has made, so every device gets a tag of its own.
proc gen {library cell name parameters} {
    global cell_text
    box values 0 0 0 0
    dict set parameters tag $name
    magic::gencell ${library}::${cell} $name {*}$parameters
    set def [instance list celldef $name]
    cell_rects $def metal1
    regexp {string FIXED_BBOX (-?\d+) (-?\d+)} $cell_text($def) -> llx lly
    select cell $name
    move e $llx
    move n $lly
    select clear
    return $def
}

# Move an instance from the origin so its cell origin lands on (x, y)
proc place {name x y} {
    select cell $name
    move e $x
    move n $y
    select clear
}

# ============================================================================
# Generation
# ============================================================================

set device [dict create]

proc generate_mos {name kind W L nf flip} {
    global device
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w [expr {round(100.0 * $W / $nf) / 100.0}]
    dict set p l $L
    dict set p nf $nf
    dict set p guard 1
    if {$flip} { dict set p viagt 100 } else { dict set p viagb 100 }
    set def [gen sky130 sky130_fd_pr__${kind}_01v8 $name $p]
    set tap [expr {$kind eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    set diffc [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set ring [cell_rects $def $tap]
    set strips [cell_rects $def $diffc]
    dict set device $name [dict create kind $kind flip $flip \
        ring_half [lmax [column $ring 2]] ring_far [lmax [column $ring 3]] \
        strips [lsort -integer [lmap r $strips {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]] \
        half [lmax [column $strips 3]] pads [cell_rects $def polycont]]
}

proc generate_res {name kind L segments} {
    global device
    set p [sky130::sky130_fd_pr__res_high_po_${kind}_defaults]
    dict set p l $L
    dict set p nx $segments
    dict set p viagb 100
    set def [gen sky130 sky130_fd_pr__res_high_po_${kind} $name $p]
    set ring [cell_rects $def psubdiffcont]
    dict set device $name [dict create kind res \
        ring_half [lmax [column $ring 2]] ring_far [lmax [column $ring 3]] \
        contacts [cell_rects $def xpolycontact]]
}

foreach {name kind W L nf a b g sw} $nfets {
    generate_mos $name $kind $W $L $nf 0
    dict set device $name stub $sw
}
foreach {name kind W L nf a b g sw} $pfets {
    generate_mos $name $kind $W $L $nf 1
    dict set device $name stub $sw
}
foreach {name kind L segments top bottom tw bw} $resistors {
    generate_res $name $kind $L $segments
    dict set device $name stub $bw
}

# ============================================================================
# Floorplan
# ============================================================================

# Each device takes its ring, the gate join, the gate stub and terminal
# a's stub on the left, and terminal b's stub on the right.
proc row_x {names start} {
    global device
    set cursor $start
    set found {}
    foreach name $names {
        set half [dict get $device $name ring_half]
        set sw [expr {[dict exists $device $name stub] ? [U [dict get $device $name stub]] : [U 0.6]}]
        set x [expr {$cursor + [U 2.2] + $sw + $half}]
        dict set found $name $x
        set cursor [expr {$x + $half + [U 1.3] + $sw}]
    }
    return [list $found $cursor]
}

set lower_names {}
foreach {name kind W L nf a b g sw} $nfets { lappend lower_names $name }
foreach {name kind L segments top bottom tw bw} $resistors { lappend lower_names $name }
set upper_names {}
foreach {name kind W L nf a b g sw} $pfets { lappend upper_names $name }

set row_start [U 0]
lassign [row_x $lower_names $row_start] lower_x lower_end
lassign [row_x $upper_names $row_start] upper_x upper_end
set row_end [expr {max($lower_end, $upper_end)}]

set lower_far [lmax [lmap name $lower_names {dict get $device $name ring_far}]]
set upper_far [lmax [lmap name $upper_names {dict get $device $name ring_far}]]

# channel height from the track widths and 0.6 um spaces
set channel_height 0
foreach {net width} $track_order { incr channel_height [expr {[U $width] + [U 0.6]}] }

# Rows are aligned on their edges towards the channel, so that every stub
# is short, and tall resistors reach away from it.
set lower_top 0
set channel_bottom [expr {$lower_top + [U 8.0]}]
set channel_top    [expr {$channel_bottom + $channel_height}]
set upper_bottom   [expr {$channel_top + [U 3.0]}]
set rails [dict create vss [expr {$lower_top - 2 * $lower_far - [U 1.5]}] vdd [expr {$upper_bottom + 2 * $upper_far + [U 1.5]}]]
proc lower_y {name} { global device lower_top; return [expr {$lower_top - [dict get $device $name ring_far]}] }
proc upper_y {name} { global device upper_bottom; return [expr {$upper_bottom + [dict get $device $name ring_far]}] }

set track [dict create]
set y $channel_bottom
foreach {net width} $track_order {
    dict set track $net [list [expr {$y + [U 0.3]}] [expr {$y + [U 0.3] + [U $width]}]]
    puts "track $net [um [expr {$y + [U 0.3]}]] [um [expr {$y + [U 0.3] + [U $width]}]]"
    incr y [expr {[U $width] + [U 0.6]}]
}

# ============================================================================
# Stubs
# ============================================================================

# Every stub is {net x y width layer}: it runs from (x, y) to its net's track
set stubs {}
proc stub {net x y width layer} {
    global stubs
    lappend stubs [list $net $x $y [U $width] $layer]
}

# Landing of a metal4 stub on a metal2 or metal1 shape
proc stack {x y half from} {
    set half [expr {max($half, [U 0.25])}]
    if {$from eq "metal1"} { rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 and metal3 in parallel over one rectangle, with via2 between
# Cut regions of one cell must not partly overlap, or Magic fills each tile
# with its own grid of cuts, so a strap takes its via region explicitly
# (default: the strap inset by 0.1 um; {} for none).
proc strap {x1 y1 x2 y2 {top metal3} {cuts default}} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    if {$top eq "metal4"} { rect metal4 $x1 $y1 $x2 $y2 }
    if {$cuts eq "default"} {
        set inset [U 0.1]
        set cuts [list [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]]
    }
    if {$cuts eq {}} { return }
    lassign $cuts c1 c2 c3 c4
    if {$c3 - $c1 < [U 0.4] || $c4 - $c2 < [U 0.4]} { return }
    rect via2 $c1 $c2 $c3 $c4
    if {$top eq "metal4"} { rect via3 $c1 $c2 $c3 $c4 }
}

# Cut region of a vertical strap that starts on a bus: it begins clear of
# the bus, between from and to
proc rising {x half from to} {
    return [list [expr {$x - $half + [U 0.1]}] [expr {min($from, $to)}] [expr {$x + $half - [U 0.1]}] [expr {max($from, $to)}]]
}

# Terminal buses fill the two halves of the fingers, a away from the channel
# and b towards it, each metal2 and metal3 in parallel. In the lower row the
# metal3 also runs up each stub to the channel's edge, to keep the source
# paths short of resistance.
proc wire_mos {name x y net_a net_b net_gate stub_width} {
    global device rails channel_bottom lower_top
    set d [dict get $device $name]
    set flip [dict get $d flip]
    set s [expr {$flip ? -1 : 1}]
    set layer [expr {$flip ? "metal4" : "metal2"}]
    set sw [U $stub_width]
    set ring_left  [expr {$x - [dict get $d ring_half]}]
    set ring_right [expr {$x + [dict get $d ring_half]}]
    set half [dict get $d half]
    set strips [dict get $d strips]

    set bus_h [expr {$half - [U 0.2]}]
    set ya [expr {$y - $s * ($half + [U 0.2]) / 2}]
    set yb [expr {$y + $s * ($half + [U 0.2]) / 2}]
    set left  [expr {$x + [lindex $strips 0] - [U 0.2]}]
    set right [expr {$x + [lindex $strips end] + [U 0.2]}]
    set x_gate [expr {$ring_left - [U 0.6]}]
    set x_join [expr {$ring_left - [U 1.3]}]
    set x_a    [expr {$ring_left - [U 1.7] - $sw / 2}]
    set x_b    [expr {$ring_right + [U 0.8] + $sw / 2}]
    global heavy
    set top_a [expr {!$flip && $net_a in $heavy ? "metal4" : "metal3"}]
    set top_b [expr {!$flip && $net_b in $heavy ? "metal4" : "metal3"}]
    strap [expr {$x_a - $sw / 2 - [U 0.3]}] [expr {$ya - $bus_h / 2}] $right [expr {$ya + $bus_h / 2}] $top_a
    strap $left [expr {$yb - $bus_h / 2}] [expr {$x_b + $sw / 2 + [U 0.3]}] [expr {$yb + $bus_h / 2}] $top_b
    set index 0
    foreach strip $strips {
        set yv [expr {$index % 2 == 0 ? $ya : $yb}]
        rect via1 [expr {$x + $strip - [U 0.13]}] [expr {$yv - $bus_h / 2}] [expr {$x + $strip + [U 0.13]}] [expr {$yv + $bus_h / 2}]
        incr index
    }
    if {$flip} {
        foreach xv [list $x_a $x_b] yv [list $ya $yb] {
            set hx [expr {max($sw / 2, [U 0.2])}]
            set hy [expr {min($bus_h / 2 - [U 0.1], [U 0.5])}]
            rect via3 [expr {$xv - $hx}] [expr {$yv - $hy}] [expr {$xv + $hx}] [expr {$yv + $hy}]
            rect metal4 [expr {$xv - $hx}] [expr {$yv - $hy}] [expr {$xv + $hx}] [expr {$yv + $hy}]
        }
    } else {
        set edge [expr {$channel_bottom - [U 0.6]}]
        set start [expr {$bus_h / 2 + [U 0.3]}]
        strap [expr {$x_a - $sw / 2}] $ya [expr {$x_a + $sw / 2}] $edge $top_a [rising $x_a [expr {$sw / 2}] [expr {$ya + $start}] [expr {$edge - [U 0.1]}]]
        set stop_b [expr {$top_b eq "metal4" ? $lower_top : $edge}]
        strap [expr {$x_b - $sw / 2}] $yb [expr {$x_b + $sw / 2}] $edge $top_b [rising $x_b [expr {$sw / 2}] [expr {$yb + $start}] [expr {$stop_b - [U 0.1]}]]
    }
    stub $net_a $x_a $ya $stub_width $layer
    stub $net_b $x_b $yb $stub_width $layer
    dict set device $name x_a $x_a
    dict set device $name x_b $x_b
    dict set device $name y_a $ya
    dict set device $name y_b $yb
    dict set device $name bus_h $bus_h

    # gate bars over each row of poly contacts, joined outside the ring
    set bars [dict create]
    foreach r [dict get $d pads] {
        dict lappend bars [expr {[lindex $r 1] > 0 ? 1 : -1}] $r
    }
    set ends {}
    dict for {side rows} $bars {
        set inner [expr {$side > 0 ? [lmin [column $rows 1]] - [U 0.045] : [lmax [column $rows 3]] + [U 0.045]}]
        set outer [expr {$inner + $side * [U 0.33]}]
        rect metal1 $x_join [expr {$y + $inner}] [expr {$x + [lmax [column $rows 2]] + [U 0.045]}] [expr {$y + $outer}]
        dict set ends $side [list [expr {$y + $inner}] [expr {$y + $outer}]]
    }
    set all [concat {*}[dict values $ends]]
    rect metal1 $x_join [lmin $all] [expr {$x_join + [U 0.3]}] [lmax $all]
    set side [expr {[dict exists $ends $s] ? $s : -$s}]
    lassign [dict get $ends $side] g1 g2
    set gy [expr {($g1 + $g2) / 2}]
    rect via1 [expr {$x_gate - [U 0.15]}] [expr {min($g1, $g2)}] [expr {$x_gate + [U 0.15]}] [expr {max($g1, $g2)}]
    if {$flip} {
        rect metal2 [expr {$x_gate - [U 0.25]}] [expr {min($g1, $g2)}] [expr {$x_gate + [U 0.25]}] [expr {max($g1, $g2)}]
        stack $x_gate $gy [U 0.25] metal2
    }
    stub $net_gate $x_gate $gy 0.3 $layer

    # guard ring to its rail, away from the channel
    set rail [dict get $rails [expr {$flip ? "vdd" : "vss"}]]
    rect metal1 [expr {$x - [U 0.4]}] [expr {$y - $s * [dict get $d ring_far]}] [expr {$x + [U 0.4]}] $rail
}

# res_high_po segments side by side in one guard ring. The top contacts join
# in a bar with a stub each; the bottom contacts join in a bar that runs out
# right of the ring to one stub.
proc wire_res {name x y net_top net_bottom top_width bottom_width} {
    global device rails channel_bottom heavy lower_top
    set top [expr {$net_top in $heavy ? "metal4" : "metal3"}]
    # a heavy net's strap under the channel takes the cuts above the row
    set stop [expr {$net_top in $heavy ? $lower_top : $channel_bottom}]
    set d [dict get $device $name]
    set ring_right [expr {$x + [dict get $d ring_half]}]
    set tops {}
    set bottoms {}
    foreach r [dict get $d contacts] {
        lassign $r x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2}]
        set yc [expr {$y + ($y1 + $y2) / 2}]
        set half_w [expr {max([U 0.17], min(($x2 - $x1) / 2 - [U 0.1], [U 0.6]))}]
        set half_h [expr {max([U 0.17], ($y2 - $y1) / 2 - [U 0.1])}]
        rect via1 [expr {$xc - $half_w}] [expr {$yc - $half_h}] [expr {$xc + $half_w}] [expr {$yc + $half_h}]
        if {$y1 > 0} { lappend tops [list $xc $yc $half_w $half_h] } else { lappend bottoms [list $xc $yc $half_w $half_h] }
    }
    set tw [U $top_width]
    foreach contact $tops {
        lassign $contact xc yc half_w half_h
        set w [expr {min($tw, 2 * $half_w)}]
        set edge [expr {$channel_bottom - [U 0.6]}]
        strap [expr {$xc - $w / 2}] [expr {$yc - $half_h}] [expr {$xc + $w / 2}] $edge $top \
            [rising $xc [expr {$w / 2}] [expr {$yc + $half_h + [U 0.3]}] [expr {min($edge, $stop) - [U 0.1]}]]
        stub $net_top $xc $yc [expr {$w / 200.0}] metal2
    }
    lassign [lindex $tops 0] xc yc half_w half_h
    if {[llength $tops] > 1} {
        strap [expr {[lmin [column $tops 0]] - $half_w}] [expr {$yc - $half_h}] [expr {[lmax [column $tops 0]] + $half_w}] [expr {$yc + $half_h}] $top
    }
    set bw [U $bottom_width]
    set x_side [expr {$ring_right + [U 0.8] + $bw / 2}]
    lassign [lindex $bottoms 0] xc yc half_w half_h
    strap [expr {[lmin [column $bottoms 0]] - $half_w}] [expr {$yc - $half_h}] [expr {$x_side + $bw / 2}] [expr {$yc + $half_h}]
    set edge [expr {$channel_bottom - [U 0.6]}]
    strap [expr {$x_side - $bw / 2}] $yc [expr {$x_side + $bw / 2}] $edge metal3 \
        [rising $x_side [expr {$bw / 2}] [expr {$yc + $half_h + [U 0.3]}] [expr {$edge - [U 0.1]}]]
    stub $net_bottom $x_side $yc $bottom_width metal2
    dict set device $name tops $tops
    dict set device $name x_side $x_side
    rect metal1 [expr {$x - [U 0.4]}] [expr {$y - [dict get $d ring_far]}] [expr {$x + [U 0.4]}] [dict get $rails vss]
}

foreach {name kind W L nf a b g sw} $nfets {
    set x [dict get $lower_x $name]
    set y [lower_y $name]
    place $name $x $y
    wire_mos $name $x $y $a $b $g $sw
}
foreach {name kind L segments top bottom tw bw} $resistors {
    set x [dict get $lower_x $name]
    set y [lower_y $name]
    place $name $x $y
    wire_res $name $x $y $top $bottom $tw $bw
}
foreach {name kind W L nf a b g sw} $pfets {
    set x [dict get $upper_x $name]
    set y [upper_y $name]
    place $name $x $y
    wire_mos $name $x $y $a $b $g $sw
}

# M2's source straight into Rs2, under the channel
set s2_bottom [expr {$lower_top + [U 0.5]}]
set s2_top    [expr {$channel_bottom - [U 0.6]}]
set rs2_tops  [column [dict get $device RS2 tops] 0]
set s2_left  [expr {[dict get $device M2 x_b] - [U 1.0]}]
set s2_right [expr {[lmax $rs2_tops] + [U 0.6]}]
strap $s2_left $s2_bottom $s2_right $s2_top metal4 {}
set gaps [lsort -integer -index 0 [concat [list [list [expr {[dict get $device M2 x_b] - [U 1.0]}] [expr {[dict get $device M2 x_b] + [U 1.0]}]]] \
    [lmap xc $rs2_tops {list [expr {$xc - [U 0.6]}] [expr {$xc + [U 0.6]}]}]]]
for {set i 0} {$i < [llength $gaps] - 1} {incr i} {
    set from [expr {[lindex $gaps $i 1] + [U 0.3]}]
    set to   [expr {[lindex $gaps [expr {$i + 1}] 0] - [U 0.3]}]
    if {$to - $from > [U 0.5]} {
        rect via2 $from [expr {$s2_bottom + [U 0.1]}] $to [expr {$s2_top - [U 0.1]}]
        rect via3 $from [expr {$s2_bottom + [U 0.1]}] $to [expr {$s2_top - [U 0.1]}]
    }
}

# rails, each joined to its track at the left end
set rail_left [expr {$row_start - [U 4.0]}]
foreach {rail net layer} {vss VSS metal2 vdd VDD metal4} {
    set ry [dict get $rails $rail]
    rect metal1 $rail_left [expr {$ry - [U 0.5]}] $row_end [expr {$ry + [U 0.5]}]
    set xs [expr {$rail_left + [U 1.0]}]
    rect via1 [expr {$xs - [U 0.5]}] [expr {$ry - [U 0.4]}] [expr {$xs + [U 0.5]}] [expr {$ry + [U 0.4]}]
    if {$layer eq "metal4"} { stack $xs $ry [U 0.4] metal2 }
    stub $net $xs $ry 1.0 $layer
}

# Extra reach of the tracks, for plates and the mesh
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}
proc track_y {net} {
    global track
    return [dict get $track $net]
}

# ============================================================================
# MIM capacitors
# ============================================================================

# One unit is generated for each site of the array. One metal3 sheet under
# the array joins the bottom plates, a 1 um row gap keeps the capm spacing,
# and metal4 straps join the top plates up each column to a bar above the
# array. Each unit carries its bottom plate up to a metal4 tab on its right
# edge, clear of those straps.
set unit [dict create]
proc mim_unit {name W L} {
    global unit
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $W
    dict set p l $L
    set def [gen sky130 sky130_fd_pr__cap_mim_m3_1 $name $p]
    if {![dict exists $unit $W,$L]} {
        set bottom [cell_rects $def metal3]
        set cap [cell_rects $def mimcapcontact]
        dict set unit $W,$L [dict create \
            left [lmin [column $bottom 0]] right [lmax [column $bottom 2]] \
            bottom [lmin [column $bottom 1]] top [lmax [column $bottom 3]] \
            cap_left [lmin [column $cap 0]] cap_right [lmax [column $cap 2]] \
            cap_top [lmax [column $cap 3]]]
    }
    return [dict get $unit $W,$L]
}

# Array of nx by ny units whose metal3 right edge is at x_right and whose
# vertical centre is at y_mid
proc mim_array {name W L nx ny x_right y_mid} {
    set first [mim_unit ${name}_0_0 $W $L]
    set pitch_x [expr {[dict get $first right] - [dict get $first left]}]
    set pitch_y [expr {[dict get $first top] - [dict get $first bottom] + [U 1.0]}]
    set x0 [expr {$x_right - [dict get $first right] - ($nx - 1) * $pitch_x}]
    set y0 [expr {$y_mid - ($ny - 1) * $pitch_y / 2}]
    set strap_half [expr {min([U 5.0], ([dict get $first cap_right] - [dict get $first cap_left]) / 3)}]
    set cap_mid [expr {([dict get $first cap_left] + [dict get $first cap_right]) / 2}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {$i > 0 || $j > 0} { mim_unit ${name}_${i}_${j} $W $L }
            place ${name}_${i}_${j} [expr {$x0 + $i * $pitch_x}] [expr {$y0 + $j * $pitch_y}]
        }
    }
    set x_last [expr {$x0 + ($nx - 1) * $pitch_x}]
    set y_last [expr {$y0 + ($ny - 1) * $pitch_y}]
    set left   [expr {$x0 + [dict get $first left]}]
    set right  [expr {$x_last + [dict get $first right]}]
    set bottom [expr {$y0 + [dict get $first bottom]}]
    set top    [expr {$y_last + [dict get $first top]}]
    rect metal3 $left $bottom $right $top

    set bar_bottom [expr {$top + [U 1.0]}]
    set bar_top [expr {$bar_bottom + [U 3.0]}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x0 + $i * $pitch_x + $cap_mid}]
        rect metal4 [expr {$cx - $strap_half}] [expr {$y0 + [dict get $first cap_top] - [U 0.5]}] [expr {$cx + $strap_half}] $bar_bottom
    }
    rect metal4 [expr {$x0 + [dict get $first cap_left]}] $bar_bottom [expr {$right + [U 5.0]}] $bar_top
    return [dict create left $left right $right bottom $bottom top $top bar_top $bar_top]
}

# CF1 left of the rails, centred on the channel: the metal3 sheet runs
# straight onto its track, the top plate comes down from the bar in metal4
set tracks_left [expr {$rail_left - [U 2.0]}]
lassign [lrange $mims 1 end] W L nx ny top bottom
set cf1 [mim_array CF1 $W $L $nx $ny [expr {$tracks_left - [U 6.0]}] [expr {($channel_bottom + $channel_top) / 2}]]
reach $bottom [expr {[dict get $cf1 right] - [U 1.0]}]
set x_top [expr {[dict get $cf1 right] + [U 4.0]}]
lassign [track_y $top] t1 t2
rect metal4 [expr {$x_top - [U 0.5]}] $t1 [expr {$x_top + [U 0.5]}] [dict get $cf1 bar_top]
rect via3 [expr {$x_top - [U 0.5]}] [expr {$t1 + [U 0.07]}] [expr {$x_top + [U 0.5]}] [expr {$t2 - [U 0.07]}]
reach $top [expr {$x_top - [U 0.5]}]

# p-tap mesh under CF1: its metal3 plate couples to the substrate, whose
# return must not wander. Stripes every 10 um join a metal1 spine that drops
# onto the VSS track.
set spine [expr {[dict get $cf1 right] + [U 2.0]}]
set stripes {}
for {set y [expr {[dict get $cf1 bottom] + [U 1.0]}]} {$y < [dict get $cf1 top]} {incr y [U 10.0]} {
    rect psubdiffcont [dict get $cf1 left] $y $spine [expr {$y + [U 0.5]}]
    rect mcon [expr {[dict get $cf1 left] + [U 0.2]}] [expr {$y + [U 0.1]}] [expr {$spine - [U 0.2]}] [expr {$y + [U 0.4]}]
    rect metal1 [expr {[dict get $cf1 left] - [U 0.1]}] $y [expr {$spine + [U 0.5]}] [expr {$y + [U 0.5]}]
    lappend stripes $y
}
lassign [track_y VSS] v1 v2
rect metal1 [expr {$spine - [U 0.5]}] [lmin $stripes] [expr {$spine + [U 0.5]}] [expr {[lmax $stripes] + [U 0.5]}]
rect via1 [expr {$spine - [U 0.4]}] [expr {$v1 + [U 0.1]}] [expr {$spine + [U 0.4]}] [expr {$v2 - [U 0.1]}]
rect via2 [expr {$spine - [U 0.4]}] [expr {$v1 + [U 0.1]}] [expr {$spine + [U 0.4]}] [expr {$v2 - [U 0.1]}]
reach VSS [expr {$spine - [U 0.7]}]

# ============================================================================
# Channel
# ============================================================================

foreach entry $stubs {
    lassign $entry net x y width layer
    if {![dict exists $track $net]} { error "net $net has a stub but no track" }
    lassign [dict get $track $net] t1 t2
    set half [expr {$width / 2}]
    set end [expr {$y < $t1 ? $t2 : $t1}]
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $end
    set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
    set vh [expr {max($half, [U 0.2])}]
    rect $via [expr {$x - $vh}] [expr {$t1 + [U 0.07]}] [expr {$x + $vh}] [expr {$t2 - [U 0.07]}]
    reach $net [expr {$x - $vh - [U 0.1]}]
    reach $net [expr {$x + $vh + [U 0.1]}]
}

# tracks, and the port tracks out to the right edge
set right_edge [expr {$row_end + [U 3.0]}]
dict for {net xs} $reach {
    lassign [dict get $track $net] t1 t2
    set x2 [expr {$net in $ports ? $right_edge : [lmax $xs]}]
    rect metal3 [lmin $xs] $t1 $x2 $t2
}

# Kelvin return: VSSK meets VSS once, midway between M1's two source stubs
lassign [dict get $track VSS] v1 v2
lassign [dict get $track VSSK] k1 k2
set x_star [expr {([dict get $device M1_A x_a] + [dict get $device M1_B x_a]) / 2}]
rect metal3 [expr {$x_star - [U 0.5]}] $v1 [expr {$x_star + [U 0.5]}] $k2

# ============================================================================
# Resistance of the source paths
# ============================================================================

# Extraction is capacitance only, so the resistance of the paths that set
# the mirror ratio and Rs2 is estimated here from the drawn widths at the
# kit's typical sheet resistances. Currents are those of the typical code
# (IB = 230 uA), and gm/Id of M1 is 9 /V.
set sheet [dict create metal2 0.125 metal3 0.047 strap 0.0342 heavy 0.0198]
proc squares {length width} { return [expr {double($length) / $width}] }

# A device's own source resistance: its bus, fed along its length, and its
# stub up to the track
proc source_path {name net_y} {
    global device sheet channel_bottom
    set d [dict get $device $name]
    set strips [dict get $d strips]
    set span [expr {[lindex $strips end] - [lindex $strips 0]}]
    set bus [expr {[squares $span [dict get $d bus_h]] * [dict get $sheet strap] / 3.0}]
    set sw [U [dict get $d stub]]
    set edge [expr {$channel_bottom - [U 0.6]}]
    set stub [expr {[squares [expr {$edge - [dict get $d y_a]}] $sw] * [dict get $sheet strap] + [squares [expr {$net_y - $edge}] $sw] * [dict get $sheet metal2]}]
    return [expr {$bus + $stub}]
}

set kelvin_r [expr {[dict get $sheet metal3] / double($k2 - $k1)}]

# taps on the Kelvin track: {device x current}, halves carrying half
set ib 230e-6
set taps {}
foreach {group current} [list M1 [expr {10 * $ib}] MB $ib MB2 [expr {4 * $ib}]] {
    set members [lsearch -all -inline -regexp [dict keys $device] "^${group}(_\[AB\])?\$"]
    foreach name $members {
        lappend taps [list $name [dict get $device $name x_a] [expr {$current / [llength $members]}] $group]
    }
}

# Track voltage at each tap above the star: every tap on the same side
# drives its current through the part of the track it shares with it.
proc track_drop {x taps x_star per_unit} {
    set v 0.0
    foreach tap $taps {
        lassign $tap name xj current
        if {($xj - $x_star) * ($x - $x_star) <= 0} { continue }
        set v [expr {$v + $current * $per_unit * min(abs($xj - $x_star), abs($x - $x_star))}]
    }
    return $v
}
set drop [dict create]
foreach tap $taps {
    lassign $tap name x current group
    set v [expr {[track_drop $x $taps $x_star $kelvin_r] + $current * [source_path $name $k1]}]
    dict lappend drop $group $v
    puts [format "path %-6s source above the star: %6.3f mV (%.1f squares of Kelvin track)" $name [expr {1e3 * $v}] [expr {abs($x - $x_star) / double($k2 - $k1)}]]
}
proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }
foreach reference {MB MB2} {
    set shift [expr {-100 * 9.0 * ([mean [dict get $drop M1]] - [mean [dict get $drop $reference]])}]
    puts [format "path M1 against %-3s mirror shift %+.2f %% (redraw above 0.5 %%)" $reference $shift]
}
set d [dict get $device M2]
set strips [dict get $d strips]
set bus [expr {[squares [expr {[lindex $strips end] - [lindex $strips 0]}] [dict get $d bus_h]] * [dict get $sheet heavy] / 3.0}]
set rise [expr {[squares [expr {$s2_bottom - [dict get $d y_b]}] [U [dict get $d stub]]] * [dict get $sheet heavy]}]
set first [expr {[lmin $rs2_tops] - [dict get $d x_b]}]
set spread [expr {[lmax $rs2_tops] - [lmin $rs2_tops]}]
set run [squares [expr {$first + $spread / 3.0}] [expr {$s2_top - $s2_bottom}]]
set r [expr {$bus + $rise + $run * [dict get $sheet heavy]}]
puts [format "path M2 source to Rs2: %6.1f squares of strap, %6.3f ohm, %.2f %% of Rs2 at 18.5 ohm (redraw above 1 %%)" $run $r [expr {100 * $r / 18.5}]]

# ============================================================================
# Ports and output
# ============================================================================

foreach net $ports {
    lassign [dict get $track $net] t1 t2
    box values [expr {$right_edge - [U 2.0]}] $t1 $right_edge $t2
    label $net c metal3
    port make
}
select top cell
property FIXED_BBOX [box values]
lassign [box values] x1 y1 x2 y2
set area [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]
set cf1_area [expr {([dict get $cf1 right] - [dict get $cf1 left]) * ([dict get $cf1 bar_top] - [dict get $cf1 bottom]) / 40000.0}]
puts [format "area: core %.0f x %.0f um, %.0f um2; Cf1 array %.0f um2, %.0f %% of it" \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $area $cf1_area [expr {100 * $cf1_area / $area}]]
cd $out_dir
save gotrim_core
gds write gotrim_core.gds
puts "layout: wrote $out_dir/gotrim_core.gds"
quit -noprompt
