# ----------------------------------------------------------------------------
# gotrim_core.tcl  Magic layout of the amplifier core
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gotrim_core.tcl

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir/cells
cellname create gotrim_core
load gotrim_core
units internal
snap internal
drc off

# Coordinates are Magic's internal 5 nm units; tables are in um
proc U {um} { return [expr {int(round($um * 200.0))}] }
proc um {units} { return [expr {$units / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# ============================================================================
# Kit figures
# ============================================================================

# Typical sheet (ohm/sq) and cut (ohm) resistance from sky130_fd_sc_hd__nom.tlef
set sheet   {m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.0285}
set cut_ohm {via1 4.5 via2 3.41 via3 3.41 via4 0.38}

# Average current limits at Tj = 90 C from sky130_fd_sc_hd__max.tlef, in
# mA/um of width and mA a cut; the budget is half of each
set track_limit {m1 2.8 m2 2.8 m3 6.8 m4 6.8 m5 10.17}
set cut_limit   {via1 0.29 via2 0.48 via3 0.48 via4 2.49}

# Cut border, size and space in the GDS (cifoutput of sky130A.tech), and the
# inset that keeps each metal's enclosure of a cut region
set cut_grid  {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
set cut_inset {via1 0.07 via2 0.07 via3 0.07 via4 0.32}
set cut_least {via1 0.32 via2 0.32 via3 0.32 via4 1.2}

# Feedback elements as drawn (schematic notes), in ohm
set elements {rf1 165 rf2 430 rs2 18}

# ============================================================================
# Currents
# ============================================================================

# Operating point of the schematic view at ff, 1.98 V, 85 C, code 31, with
# the sensor running (the highest currents that a track sees), in mA
set amps {
    MB   0.507  MN1  0.53   MN2  0.53   MVB  0.53   MP4  0.53   MSU 0
    M1   5.13   MC1  5.13   M2   10.12  MB2  2.04   MCB2 2.04  MP3 2.04  MPC3 2.04
    MRA  4.99   MRCA 4.99   MRB  3.25   MRCB 3.25   MCB  0.507 MCN1 0.53
    MP1  5.09   MPC1 5.09   MP2  10.17  MPC2 10.17  MPR  0.51  MPCR 0.51
    MPVA 0.52   MPVB 0.52   VDD  18.9   VSS  27.6
}
proc mA {name} { global amps; return [dict get $amps $name] }

# ============================================================================
# Device table
# ============================================================================

# Interdigitated row: units of two 4 um fingers at L 0.15, sources shared,
# mirrored about MB so that M1, MB2 and the replica pair share one centroid.
# Each unit's gate is reached under the row, its drain above it.
#   name  W    gate  drain
set unit_width 8
set row_devices {
    M1    80   IN    X1
    MB    8    VBN   XB
    MB2   32   VB2   XB2
    MRA   64   RGP   SA
    MRB   64   RGN   SB
}
set row_units {
    DUM M1 MRB MRA MB2 M1 MRB MRA M1 MRB MRA MB2 M1 MRB MRA M1
    MB
    M1 MRA MRB M1 MB2 MRA MRB M1 MRA MRB M1 MB2 MRA MRB M1 DUM
}

# Separate devices, each in its own guard ring. Terminal a is the source
# side, b the drain side; a pfet (flip 1) has a towards VDD above it.
#   name     kind  W     L     nf  flip  a     b      gate
set mos_devices {
    MC1      nfet  80    0.15  20  0     X1    D1     VCAS
    MCB2     nfet  32    0.15  8   0     XB2   VB2    VCAS
    MCB      nfet  12    0.2   2   0     XB    VBN    VCAS
    MRCA     nfet  124   0.2   31  0     SA    RDP    RCG
    MRCB     nfet  64    0.2   16  0     SB    RDN    RCG
    M2       nfet  160   0.15  40  0     S2    OUT    D1
    MN1      nfet  8     0.15  2   0     VSS   XN1    VBN
    MN2      nfet  8     0.15  2   0     VSS   VCASP  VBN
    MVA      nfet  2     0.15  1   0     VSS   YV     VCAS
    MCN1     nfet  12    0.2   2   0     XN1   GP     VCAS
    MVB      nfet  8     0.15  2   0     YV    VCAS   VCAS
    MSU      nfet  4     0.15  1   0     VCAS  VDD    VBN
    MDVCAS   nfet  200   10    8   0     VSS   VSS    VCAS
    MDVBN    nfet  200   10    8   0     VSS   VSS    VBN
    DPL      pfet  32    0.25  2   1     VDD   VDD    VDD
    MP4_A    pfet  64    0.25  3   1     VDD   VCAS   GP
    MP3_A    pfet  256   0.25  11  1     VDD   A3     GP
    MP1_A    pfet  640   0.25  27  1     VDD   A1     GP
    MP2_A    pfet  1280  0.25  54  1     VDD   A2     GP
    MPR_A    pfet  64    0.25  3   1     VDD   AP     GP
    MPR_B    pfet  64    0.25  3   1     VDD   AP     GP
    MP2_B    pfet  1280  0.25  54  1     VDD   A2     GP
    MP1_B    pfet  640   0.25  27  1     VDD   A1     GP
    MP3_B    pfet  256   0.25  11  1     VDD   A3     GP
    MP4_B    pfet  64    0.25  3   1     VDD   VCAS   GP
    DPR      pfet  32    0.25  2   1     VDD   VDD    VDD
    MPVA     pfet  14    0.25  1   1     VDD   YP     VCASP
    MPC3_A   pfet  128   0.25  11  1     A3    VB2    VCASP
    MPC1_A   pfet  320   0.25  27  1     A1    D1     VCASP
    MPC2_A   pfet  640   0.25  54  1     A2    OUT    VCASP
    MPCR_A   pfet  32    0.25  3   1     AP    GP     VCASP
    MPCR_B   pfet  32    0.25  3   1     AP    GP     VCASP
    MPC2_B   pfet  640   0.25  54  1     A2    OUT    VCASP
    MPC1_B   pfet  320   0.25  27  1     A1    D1     VCASP
    MPC3_B   pfet  128   0.25  11  1     A3    VB2    VCASP
    MPVB     pfet  64    0.25  6   1     YP    VCASP  VCASP
    MDGP     pfet  200   10    8   1     VDD   VDD    GP
    MDVCASP  pfet  200   10    8   1     VDD   VDD    VCASP
}

# res_high_po_5p73 segments side by side in one ring, each with its own ends
#   name  L     ends of each segment (top bottom)
set res_devices {
    RS2   1.98  {S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS S2 VSS}
    RF2   3.75  {MF2 OUT MF2 OUT MF2 D1}
    RF1   1.4   {F1 IN}
    RB    7.2   {VB2 IN}
}

# Cf1 on the upper MIM (metal5 over metal4), Cs2 on the lower (metal4 over
# metal3), both turned a quarter clockwise as drawn:
#   name  kind  W  L  columns  rows  top  bottom
set mim_devices {
    CF1  m3_2  30    30    20  5  F1  S2
    CS2  m3_1  27.2  27.2  1   1  S2  VSS
}

# ============================================================================
# Generated cells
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

# Generate a device with its cell origin on (0, 0). The generator puts the
# corner of FIXED_BBOX on the box, so the origin sits at minus that corner.
# It names a cell by a hash of its parameters and cannot place a second
# instance of one it has made, so every device gets a tag of its own.
proc gen {cell name parameters} {
    global cell_text
    box values 0 0 0 0
    dict set parameters tag $name
    magic::gencell sky130::$cell $name {*}$parameters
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
    global device
    select cell $name
    move e $x
    move n $y
    select clear
    dict set device $name x $x
    dict set device $name y $y
}

set device [dict create]

# The ring carries metal1 on the side away from the gate join and the
# risers: at the top of a pfet and at the bottom of an nfet.
proc generate_mos {name kind W L nf flip {ring_metal {}}} {
    global device
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w [expr {round(100.0 * $W / $nf) / 100.0}]
    dict set p l $L
    dict set p nf $nf
    dict set p guard 1
    if {$ring_metal eq {}} { set ring_metal [expr {$flip ? "viagt" : "viagb"}] }
    foreach side $ring_metal { if {$side ne "-"} { dict set p $side 100 } }
    set def [gen sky130_fd_pr__${kind}_01v8 $name $p]
    set tap [expr {$kind eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    set ring [cell_rects $def $tap]
    set strips [cell_rects $def [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]]
    dict set device $name [dict create kind $kind flip $flip \
        ring_half [lmax [column $ring 2]] ring_far [lmax [column $ring 3]] \
        strips [lsort -integer [lmap r $strips {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]] \
        half [lmax [column $strips 3]] pads [cell_rects $def polycont]]
}

proc generate_res {name L segments} {
    global device
    set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set p l $L
    dict set p nx $segments
    dict set p viagb 100
    set def [gen sky130_fd_pr__res_high_po_5p73 $name $p]
    set ring [cell_rects $def psubdiffcont]
    set pads [lsort -integer -index 0 [cell_rects $def xpolycontact]]
    dict set device $name [dict create kind res \
        ring_half [lmax [column $ring 2]] ring_far [lmax [column $ring 3]] \
        tops [lsearch -all -inline -index 1 -regexp $pads {^[0-9]}] \
        bottoms [lsearch -all -inline -index 1 -regexp $pads {^-}]]
}

proc generate_mim {name kind W L nx ny} {
    global device
    set p [sky130::sky130_fd_pr__cap_mim_${kind}_defaults]
    dict set p w $W
    dict set p l $L
    dict set p nx $nx
    dict set p ny $ny
    set def [gen sky130_fd_pr__cap_mim_$kind $name $p]
    set plate [expr {$kind eq "m3_2" ? "metal4" : "metal3"}]
    set contact [expr {$kind eq "m3_2" ? "mimcap2contact" : "mimcapcontact"}]
    set bottoms [cell_rects $def $plate]
    dict set device $name [dict create kind mim \
        left [lmin [column $bottoms 0]] right [lmax [column $bottoms 2]] \
        bottom [lmin [column $bottoms 1]] top [lmax [column $bottoms 3]] \
        contacts [cell_rects $def $contact]]
}

foreach {name W gate drain} $row_devices {
    set count [llength [lsearch -all $row_units $name]]
    if {$count * $unit_width != $W} { error "row units give $name [expr {$count * $unit_width}] um, the table $W um" }
}
generate_mos ROW nfet [expr {$unit_width * [llength $row_units]}] 0.15 [expr {2 * [llength $row_units]}] 0 {viagl viagr}
# M2's ring, between Rs2 and the S2 strap, reaches VSS through the
# substrate; the decoupling pfets face the VDD strap with their rings'
# bottoms
set ring_metal {M2 - MDGP viagb MDVCASP viagb}
foreach {name kind W L nf flip a b g} $mos_devices {
    generate_mos $name $kind $W $L $nf $flip [expr {[dict exists $ring_metal $name] ? [dict get $ring_metal $name] : ""}]
}
foreach {name L ends} $res_devices { generate_res $name $L [expr {[llength $ends] / 2}] }
foreach {name kind W L columns rows top bottom} $mim_devices { generate_mim $name $kind $W $L $rows $columns }

proc dev {name key} { global device; return [dict get $device $name $key] }
proc ends_of {name} { global res_devices; return [lindex $res_devices [expr {[lsearch $res_devices $name] + 2}]] }
proc nets_of {name} {
    global mos_devices
    set i [lsearch -exact $mos_devices $name]
    return [lrange $mos_devices [expr {$i + 6}] [expr {$i + 8}]]
}

# outline of a placed device's ring: x1 y1 x2 y2
proc outline {name} {
    set x [dev $name x]
    set y [dev $name y]
    return [list [expr {$x - [dev $name ring_half]}] [expr {$y - [dev $name ring_far]}] \
                 [expr {$x + [dev $name ring_half]}] [expr {$y + [dev $name ring_far]}]]
}
proc width_of {name} { return [expr {2 * [dev $name ring_half]}] }
proc height_of {name} { return [expr {2 * [dev $name ring_far]}] }

# ============================================================================
# Wiring primitives
# ============================================================================

# Every strap is kept by name for the estimates: net, metal range, rectangle
set straps [dict create]

# Cut region of one via inside a rectangle, when a cut fits
proc cut {via x1 y1 x2 y2} {
    global cut_inset cut_least
    set inset [U [dict get $cut_inset $via]]
    set a [expr {min($x1, $x2) + $inset}]
    set b [expr {min($y1, $y2) + $inset}]
    set c [expr {max($x1, $x2) - $inset}]
    set d [expr {max($y1, $y2) - $inset}]
    set least [U [dict get $cut_least $via]]
    if {$c - $a < $least || $d - $b < $least} { return 0 }
    rect $via $a $b $c $d
    return 1
}

# Metal m$low to m$high over a rectangle, cut between each pair
proc stack {low high x1 y1 x2 y2 {cuts 1}} {
    for {set k $low} {$k <= $high} {incr k} { rect metal$k $x1 $y1 $x2 $y2 }
    if {!$cuts} { return }
    for {set k $low} {$k < $high} {incr k} { cut via$k $x1 $y1 $x2 $y2 }
}

proc strap {name net low high x1 y1 x2 y2 {cuts 1}} {
    global straps
    stack $low $high $x1 $y1 $x2 $y2 $cuts
    dict set straps $name [list $net $low $high [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc strap_get {name} { global straps; return [dict get $straps $name] }
proc box_of {name} { return [lrange [strap_get $name] 3 6] }
proc mid_y {name} { lassign [box_of $name] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2}] }
proc mid_x {name} { lassign [box_of $name] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2}] }

# Vertical riser of one metal between two straps at x, with a cut onto
# each strap whose metals it does not share. A riser in metal2 runs up from
# a device below; one in metal4 runs down from a device above.
proc riser {name layer x width from to} {
    global straps
    set width [expr {max($width, [U 0.5])}]
    lassign [strap_get $from] net
    lassign [box_of $from] - f1 - f2
    lassign [box_of $to] - t1 - t2
    set y1 [expr {$t1 > $f1 ? $f1 : $f2}]
    set y2 [expr {$t1 > $f1 ? $t2 : $t1}]
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    rect metal$layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    set ends {}
    foreach end [list $from $to] {
        lassign [strap_get $end] - low high ex1 ey1 ex2 ey2
        set a [expr {max($x1, $ex1)}]
        set c [expr {min($x2, $ex2)}]
        set via {}
        if {$layer == $high + 1} { set via via$high }
        if {$layer == $low - 1} { set via via$layer }
        if {$via ne {}} {
            if {![cut $via $a $ey1 $c $ey2]} { error "riser $name finds no room for $via on $end" }
            lappend ends [list $via $a $ey1 $c $ey2]
        }
    }
    dict set straps $name [list $net $layer $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}] $ends]
}

# ============================================================================
# Device wiring
# ============================================================================

# via1 on a source or drain strip, whose metal1 is narrower than the cut
# region: the strip is widened so that metal1 encloses the region across.
# A single finger's strips take a second column of cuts on their outer side.
proc strip_via {x y1 y2 {outward 0}} {
    set x1 [expr {$x - [U 0.13] + min($outward, 0)}]
    set x2 [expr {$x + [U 0.13] + max($outward, 0)}]
    rect metal1 [expr {$x1 - [U 0.03]}] [expr {min($y1, $y2) - [U 0.03]}] [expr {$x2 + [U 0.03]}] [expr {max($y1, $y2) + [U 0.03]}]
    rect via1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Buses over the two halves of the fingers in metal2 and metal3, with via1
# on every strip of the terminal: a over the half towards the source side
# (below an nfet, above a pfet), b over the other. A drain on D1 or OUT
# keeps to 2 um next to the middle, clear of the gate bar and of most of
# the gate fingers, to keep its capacitance low.
proc mos_buses {name net_a net_b} {
    set x [dev $name x]
    set y [dev $name y]
    set s [expr {[dev $name flip] ? 1 : -1}]
    set near [U 0.25]
    set far [expr {[dev $name half] - [U 0.05]}]
    set strips [lmap v [dev $name strips] {expr {$x + $v}}]
    set x1 [expr {[lindex $strips 0] - [U 0.2]}]
    set x2 [expr {[lindex $strips end] + [U 0.2]}]
    set edge(a) $far
    set edge(b) [expr {$net_b in {D1 OUT} ? min($far - [U 0.3], $near + [U 2.0]) : $far}]
    foreach terminal {a b} net [list $net_a $net_b] side [list $s [expr {-$s}]] {
        strap $name.$terminal $net 2 3 $x1 [expr {$y + $side * $near}] $x2 [expr {$y + $side * $edge($terminal)}]
    }
    if {$net_a eq $net_b} { stack 2 3 $x1 [expr {$y - $near}] $x2 [expr {$y + $near}] 0 }
    set index 0
    foreach strip $strips {
        set terminal [expr {$index % 2 ? "b" : "a"}]
        set side [expr {$index % 2 ? -$s : $s}]
        set outward [expr {[llength $strips] > 2 ? 0 : ($index ? [U 0.32] : [U -0.32])}]
        strip_via $strip [expr {$y + $side * $near}] [expr {$y + $side * $edge($terminal)}] $outward
        incr index
    }
}

# Gate bars over both rows of poly pads, joined by a metal1 column outside
# the ring, with a landing up to metal m$high at one end of the column
proc mos_gate {name net side end high} {
    set x [dev $name x]
    set y [dev $name y]
    set rows [dict create]
    foreach r [dev $name pads] { dict lappend rows [expr {[lindex $r 1] > 0 ? 1 : -1}] $r }
    set xj [expr {$side eq "left" ? $x - [dev $name ring_half] - [U 0.5] : $x + [dev $name ring_half] + [U 0.5]}]
    set ends {}
    dict for {row pads} $rows {
        set y1 [expr {$y + [lmin [column $pads 1]] - [U 0.03]}]
        set y2 [expr {$y + [lmax [column $pads 3]] + [U 0.03]}]
        set reach [expr {$side eq "left" ? $x + [lmax [column $pads 2]] + [U 0.06] : $x + [lmin [column $pads 0]] - [U 0.06]}]
        rect metal1 $xj $y1 $reach $y2
        lappend ends $y1 $y2
    }
    set y1 [lmin $ends]
    set y2 [lmax $ends]
    set yc [expr {$end eq "top" ? $y2 + [U 0.45] : $y1 - [U 0.45]}]
    rect metal1 [expr {$xj - [U 0.15]}] [expr {min($y1, $yc)}] [expr {$xj + [U 0.15]}] [expr {max($y2, $yc)}]
    strap $name.g $net 1 $high [expr {$xj - [U 0.3]}] [expr {$yc - [U 0.3]}] [expr {$xj + [U 0.3]}] [expr {$yc + [U 0.3]}]
}

# Contact pads of each resistor segment, metal1 and metal2 with via1:
# NAME.tK at the top of segment K, NAME.bK at its bottom
proc res_pads {name ends} {
    set x [dev $name x]
    set y [dev $name y]
    set k 0
    foreach top [lsort -integer -index 0 [dev $name tops]] bottom [lsort -integer -index 0 [dev $name bottoms]] {
        foreach r [list $top $bottom] end {t b} net [lrange $ends [expr {2 * $k}] [expr {2 * $k + 1}]] {
            lassign $r x1 y1 x2 y2
            strap $name.$end$k $net 1 2 [expr {$x + $x1 + [U 0.04]}] [expr {$y + $y1 + [U 0.04]}] [expr {$x + $x2 - [U 0.04]}] [expr {$y + $y2 - [U 0.04]}]
        }
        incr k
    }
}

# Ring metal of a placed device carried to a supply strap edge at y_to
proc ring_tie {name side y_to} {
    lassign [outline $name] x1 y1 x2 y2
    set y [expr {$side eq "bottom" ? $y1 : $y2}]
    rect metal1 [expr {$x1 + [U 0.6]}] [expr {min($y, $y_to)}] [expr {$x2 - [U 0.6]}] [expr {max($y, $y_to) + ($side eq "bottom" ? [U 0.17] : 0)}]
}

# ============================================================================
# Floor plan
# ============================================================================

# y = 0 is the top edge of the VSS strap and x = 0 the right edge of Cf1's
# metal5 bar, with the array to its left. Along the bottom, left to right: Cs2, room for a switched
# leg of Rs2, Rs2 under M2 and Rf2 (with room for a second Rf2 to its
# left), Rf1, RB, the shared nfet row under its cascodes, and the bias
# nfets. The pfet sources sit above a channel of straps, their cascodes
# under them, and the VDD strap on top.
set vss_height [U 10.0]
set base [U 0.5]
set gap [U 1.0]

# Cf1 turned clockwise, so that each row of top plates runs right to a
# metal5 bar along the array's right edge and the bottom plates' tabs lie
# between the rows, clear of the bar
set bar_width [U 8.0]
set bar_bottom [U 1.7]
# Turning keeps the lower left corner of the cell's box, so a point (x, y)
# of the cell lands on (y + turn_dx, turn_dy - x) once moved
set turn_dx [expr {-$bar_width - [U 2.3] - [dev CF1 top]}]
set turn_dy [expr {[U 2.0] + [dev CF1 right]}]
select cell CF1
lassign [box values] x0 y0 x1
clockwise 90
select cell CF1
move e [expr {$turn_dx - $x0 + $y0}]
move n [expr {$turn_dy - $y0 - $x1}]
select clear

# a rectangle of the generated array, as turned and placed
proc cf1_rect {r} {
    global turn_dx turn_dy
    lassign $r x1 y1 x2 y2
    return [list [expr {$y1 + $turn_dx}] [expr {$turn_dy - $x2}] [expr {$y2 + $turn_dx}] [expr {$turn_dy - $x1}]]
}
lassign [cf1_rect [list [dev CF1 left] [dev CF1 bottom] [dev CF1 right] [dev CF1 top]]] cf1_left cf1_bottom cf1_right cf1_top

# Cs2 turned clockwise so that its bottom plate's metal4 tab lies on the
# VSS strap, with the metal3 plate reaching into the strap
proc turned {r} { lassign $r x1 y1 x2 y2; return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
select cell CS2
clockwise 90
select cell CS2
lassign [box values] bx1 by1
move e [expr {$gap - $bx1}]
move n [expr {[U -0.2] - $by1}]
select clear
set shift_x [expr {$gap - [dev CS2 bottom]}]
set shift_y [expr {[U -0.2] + [dev CS2 right]}]
lassign [turned [lindex [dev CS2 contacts] 0]] a b c d
set cs2_top [list [expr {$a + $shift_x - [U 0.005]}] [expr {$b + $shift_y - [U 0.005]}] [expr {$c + $shift_x + [U 0.005]}] [expr {$d + $shift_y + [U 0.005]}]]
set cs2_right [expr {$gap + [dev CS2 top] - [dev CS2 bottom]}]

set leg_rs2 [list [expr {$cs2_right + $gap}] [expr {$cs2_right + $gap + [U 30.0]}]]

set x [expr {[lindex $leg_rs2 1] + $gap + [dev RS2 ring_half]}]
place RS2 $x [expr {$base + [dev RS2 ring_far]}]
lassign [outline RS2] rs2_x1 - rs2_x2 rs2_y2
place M2 [expr {$rs2_x2 - $gap - [dev M2 ring_half]}] [expr {$rs2_y2 + [U 0.3] + [dev M2 ring_far]}]
set s2_top [expr {[dev M2 y] - [U 0.15]}]
place RF2 [expr {[lindex [outline M2] 0] - [U 2.5] - [dev RF2 ring_half]}] [expr {$s2_top + [U 0.3] + [dev RF2 ring_far]}]
set leg_rf2 [list [expr {$rs2_x1 + $gap}] [expr {[lindex [outline RF2] 0] - $gap}]]
place RF1 [expr {$rs2_x2 + [U 2.0] + [dev RF1 ring_half]}] [expr {$base + [dev RF1 ring_far]}]
place RB [expr {[lindex [outline RF1] 2] + $gap + [dev RB ring_half]}] [expr {$base + [dev RB ring_far]}]

# Gate straps under the shared row, one a net, from the bottom up
set gate_nets {IN VB2 VBN RGP RGN}
set y [U 1.0]
foreach net $gate_nets {
    set gate_y($net) [list $y [expr {$y + [U 0.5]}]]
    incr y [U 0.9]
}
set row_x1 [expr {[lindex [outline RB] 2] + [U 3.0]}]
place ROW [expr {$row_x1 + [dev ROW ring_half]}] [expr {$y + [U 0.3] + [dev ROW ring_far]}]
lassign [outline ROW] row_x1 row_y1 row_x2 row_y2

# Drain straps over the row, widths in um
set drain_straps {X1 1.8 SA 1.8 SB 1.4 XB2 1.0 XB 1.0}
set y [expr {$row_y2 + [U 0.6]}]
foreach {net width} $drain_straps {
    set drain_y($net) [list $y [expr {$y + [U $width]}]]
    set y [expr {$y + [U $width] + [U 0.4]}]
}

# Cascodes in a row over the drain straps, bottoms of their rings aligned
set cascodes {MC1 MCB2 MCB MRCA MRCB}
set cascode_bottom [expr {$y + [U 0.4]}]
set x [expr {$row_x1 + [U 1.5]}]
foreach name $cascodes {
    place $name [expr {$x + [dev $name ring_half]}] [expr {$cascode_bottom + [dev $name ring_far]}]
    set x [expr {$x + [width_of $name] + [U 2.5]}]
}
set cascode_right [expr {$x - [U 2.5]}]

# Bias nfets right of the row, sources on the lower row and cascodes
# above; an upper device stands 1 um in from the lower one's left edge so
# that their gate columns do not meet
set x [expr {max($row_x2, $cascode_right) + [U 3.0]}]
foreach {lower upper} {MN1 MCN1 MVA MVB MN2 -} {
    place $lower [expr {$x + [dev $lower ring_half]}] [expr {$row_y1 + [dev $lower ring_far]}]
    set wide [width_of $lower]
    if {$upper ne "-"} {
        place $upper [expr {$x + $gap + [dev $upper ring_half]}] [expr {$cascode_bottom + [dev $upper ring_far]}]
        set wide [expr {max($wide, $gap + [width_of $upper])}]
    }
    set x [expr {$x + $wide + [U 3.0]}]
}
set bias_right [expr {$x - [U 3.0]}]

# Channel straps between the nfets and the pfet cascodes, from the bottom.
# D1 and OUT lie apart, so that M2's Miller capacitance stays off D1, and
# D1 keeps a wider space to its neighbours: every fF there costs S11.
set channel_bottom [U 1.2]
foreach name [concat $cascodes {MCN1 MVB RB RF2}] {
    set channel_bottom [expr {max($channel_bottom, [lindex [outline $name] 3] + [U 1.5])}]
}
#   net  width  space above (um)
set channel_straps {
    PINS   2.0  0.5
    RCG    1.2  0.5
    VCAS   1.2  1.5
    D1     1.8  1.5
    VBN    1.2  0.5
    VB2    1.6  0.5
    GP     1.2  0.5
    OUT    3.2  0.5
    VCASP  1.2  0.5
}
set y $channel_bottom
foreach {net width space} $channel_straps {
    set channel_y($net) [list $y [expr {$y + [U $width]}]]
    set y [expr {$y + [U $width] + [U $space]}]
}
set channel_top $y

# pfet sources (upper row) over their cascodes (lower row), in columns
# mirrored about the master MPR with dummies at the ends; MPC1's halves
# stand next to the master, so that D1 stays short
set columns {
    DPL    -
    MP4_A  -
    MP3_A  MPC3_A
    MP2_A  MPC2_A
    MP1_A  MPC1_A
    MPR_A  MPCR_A
    MPR_B  MPCR_B
    MP1_B  MPC1_B
    MP2_B  MPC2_B
    MP3_B  MPC3_B
    MP4_B  -
    DPR    -
    MPVA   MPVB
    MSU    -
}
set lower_bottom [expr {$channel_top + [U 0.5]}]
set lower_height 0
foreach {upper lower} $columns { if {$lower ne "-"} { set lower_height [expr {max($lower_height, [height_of $lower])}] } }
set upper_bottom [expr {$lower_bottom + $lower_height}]
set x [expr {[lindex [outline RF2] 0] - [U 1.0]}]
foreach {upper lower} $columns {
    # a cascode as wide as its source shares the upper side of its ring
    set half [dev $upper ring_half]
    if {$lower ne "-"} { set half [expr {max($half, [dev $lower ring_half])}] }
    place $upper [expr {$x + $half}] [expr {$upper_bottom + [dev $upper ring_far]}]
    if {$lower ne "-"} {
        place $lower [expr {$x + $half}] [expr {$upper_bottom + [U 0.17] - [dev $lower ring_far]}]
    }
    set x [expr {$x + 2 * $half + [U 3.0]}]
}
set pfet_left [lindex [outline DPL] 0]
set pfet_right [expr {$x - [U 3.0]}]
set vdd_bottom $upper_bottom
foreach {upper lower} $columns { set vdd_bottom [expr {max($vdd_bottom, [lindex [outline $upper] 3] + [U 1.2])}] }
set vdd_top [expr {$vdd_bottom + [U 10.0]}]

# Decoupling MOS over the VDD strap, the pfets next to it, with a small
# channel of their gate nets between; the gate nets rise to it left of the
# pfet rows
set feeders {VCAS VBN GP VCASP}
set y [expr {$vdd_top + [U 0.5]}]
foreach net $feeders {
    set feed_y($net) [list $y [expr {$y + [U 0.5]}]]
    set y [expr {$y + [U 0.9]}]
}
set x [expr {$pfet_left - [U 3.0]}]
foreach {lower upper} {MDGP MDVCAS MDVCASP MDVBN} {
    place $lower [expr {$x + [dev $lower ring_half]}] [expr {$y + [U 0.5] + [dev $lower ring_far]}]
    place $upper [expr {$x + [dev $lower ring_half]}] [expr {[lindex [outline $lower] 3] + [U 2.0] + [dev $upper ring_far]}]
    set x [expr {$x + [width_of $lower] + [U 3.0]}]
}
set decap_right [expr {$x - [U 3.0]}]

set core_left [expr {$cf1_left - [U 3.0]}]
set core_right [expr {max($bias_right, $pfet_right, $decap_right) + [U 3.0]}]

# ============================================================================
# Supply straps
# ============================================================================

# Every metal from metal1 to metal5, cut throughout; the VSS pin lies at the
# foot of the star link, the VDD pin over the master MPR
strap vss VSS 1 5 $core_left [expr {-$vss_height}] $core_right 0
set vdd_left [expr {$pfet_left - [U 3.0]}]
strap vdd VDD 1 5 $vdd_left $vdd_bottom $core_right $vdd_top

# ============================================================================
# MIM capacitors
# ============================================================================

# Cf1's bottom plates are one metal4 sheet reaching right under the bar;
# each row of top plates is one metal5 strap to the bar, which runs on
# from its foot to the right as the F1 strap over S2
strap cf1_plate S2 4 4 $cf1_left $cf1_bottom 0 $cf1_top
strap f1_bar F1 5 5 [expr {-$bar_width}] $bar_bottom 0 $cf1_top
set contacts [lmap r [dev CF1 contacts] {cf1_rect $r}]
foreach y1 [lsort -unique -integer [column $contacts 1]] {
    set row [lsearch -all -inline -index 1 $contacts $y1]
    rect metal5 [expr {[lmin [column $row 0]] - [U 0.12]}] [expr {$y1 - [U 0.12]}] \
        [expr {-$bar_width + [U 0.1]}] [expr {[lmax [column $row 3]] + [U 0.12]}]
}
dict set straps f1_rows [list F1 5 5 $cf1_left $cf1_bottom [expr {-$bar_width}] $cf1_top]

# p-tap ring around the array, tied to the VSS strap
set ring_box [list [expr {$cf1_left - [U 2.0]}] [U 0.4] [U 0.8] [expr {$cf1_top + [U 2.0]}]]
lassign $ring_box rx1 ry1 rx2 ry2
foreach side [list \
        [list $rx1 $ry1 $rx2 [expr {$ry1 + [U 0.5]}]] \
        [list $rx1 [expr {$ry2 - [U 0.5]}] $rx2 $ry2] \
        [list $rx1 $ry1 [expr {$rx1 + [U 0.5]}] $ry2] \
        [list [expr {$rx2 - [U 0.5]}] $ry1 $rx2 $ry2]] {
    lassign $side x1 y1 x2 y2
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + [U 0.1]}] [expr {$y1 + [U 0.1]}] [expr {$x2 - [U 0.1]}] [expr {$y2 - [U 0.1]}]
    rect metal1 $x1 $y1 $x2 $y2
}
rect metal1 $rx1 0 $rx2 [expr {$ry1 + [U 0.5]}]

# S2: Cs2's top plate and the leg's room in metal4, then metal2 to metal4
# from Rs2's top contacts up to M2's source bus, without metal2 over M2's
# gate bar (D1)
lassign $cs2_top c1 c2 c3 c4
strap s2_cs2 S2 4 4 0 $bar_bottom [lindex $leg_rs2 1] $c4
res_pads RS2 [ends_of RS2]
lassign [box_of RS2.t0] x1 y1
lassign [box_of RS2.t[expr {[llength [dev RS2 tops]] - 1}]] - - x2
mos_buses M2 S2 OUT
set bar [expr {[dev M2 y] - [dev M2 half] - [U 0.6]}]
strap s2_rs2 S2 2 4 [expr {min($x1, [lindex [box_of M2.a] 0])}] $y1 [expr {max($x2, [lindex [box_of M2.a] 2])}] $bar
strap s2_m2 S2 3 4 [expr {min($x1, [lindex [box_of M2.a] 0])}] $bar [expr {max($x2, [lindex [box_of M2.a] 2])}] $s2_top
strap s2_join S2 4 4 [lindex $leg_rs2 1] $y1 $x1 $s2_top

# Rs2's bottom contacts straight down into the VSS strap
lassign [box_of RS2.b0] x1 - - y2
lassign [box_of RS2.b[expr {[llength [dev RS2 bottoms]] - 1}]] - - x2
strap rs2_vss VSS 2 3 $x1 0 $x2 $y2
ring_tie RS2 bottom 0

# F1 over S2 from the bar to Rf1's top contact: tall over Cs2 and the leg's
# room, lower over Rs2 where M2's drain begins, clear of Rf1's IN contact
res_pads RF1 [ends_of RF1]
lassign [box_of RF1.t0] - f1_y1 f1_x2 f1_y2
strap f1_cs2 F1 5 5 0 $bar_bottom [lindex $leg_rs2 1] [expr {$c4 - [U 0.5]}]
strap f1_rs2 F1 5 5 [lindex $leg_rs2 1] $bar_bottom $rs2_x2 [expr {$s2_top - [U 0.3]}]
strap f1_rf1 F1 5 5 $rs2_x2 $f1_y1 $f1_x2 [expr {$s2_top - [U 0.3]}]
strap f1_drop F1 2 5 [lindex [box_of RF1.t0] 0] $f1_y1 $f1_x2 [expr {$s2_top - [U 0.3]}]
ring_tie RF1 bottom 0

# ============================================================================
# M2, Rf2 and RB
# ============================================================================

# Rf2's OUT and D1 ends lie at its bottom, level with M2's drain bus. D1
# runs in metal1 and metal2 from Rf2's D1 contact into M2's gate column;
# OUT joins in metal3 from M2's drain over Rf2's body, not over D1.
res_pads RF2 [ends_of RF2]
mos_gate M2 D1 left top 1
lassign [box_of M2.b] bx1 by1 bx2 by2
lassign [box_of RF2.b0] x1 y1 - y2
lassign [box_of RF2.b1] - - x2
set bridge [expr {$y2 + [U 0.6]}]
strap out OUT 3 3 $bx1 $by1 $bx2 [expr {$bridge + [U 2.0]}] 0
strap out_rf2 OUT 3 3 $x1 $y1 $x2 [expr {$bridge + [U 2.0]}] 0
strap out_bridge OUT 3 3 $x1 $bridge $bx2 [expr {$bridge + [U 2.0]}] 0
foreach k {0 1} {
    lassign [box_of RF2.b$k] x1 y1 x2 y2
    cut via2 $x1 $y1 $x2 $y2
}
lassign [box_of RF2.b2] x1 y1 x2 y2
strap d1_rf2 D1 1 2 $x1 $y1 [expr {[mid_x M2.g] + [U 0.15]}] $y2 0
lassign [box_of RF2.t0] x1 y1
lassign [box_of RF2.t2] - - x2 y2
strap mf2 MF2 1 2 $x1 $y1 $x2 $y2 0

res_pads RB [ends_of RB]
ring_tie RB bottom 0

# ============================================================================
# Shared row
# ============================================================================

# Sources of every unit on one bus under the row, drains each on a riser of
# metal2 to its strap above; each unit's two gates joined by a poly bridge
# under the row, its bottom pad carried down in metal1 to its gate strap.
set row_strips [lmap v [dev ROW strips] {expr {[dev ROW x] + $v}}]
set row_y [dev ROW y]
set near [U 0.15]
set far [expr {[dev ROW half] - [U 0.05]}]
set bus_x1 [expr {[lindex $row_strips 0] - [U 0.2]}]
set bus_x2 [expr {[lindex $row_strips end] + [U 0.2]}]
strap ROW.a VSS 2 3 $bus_x1 [expr {$row_y - $far}] $bus_x2 [expr {$row_y - $near}]

foreach net $gate_nets { set gate_x($net) {} }
foreach {net width} $drain_straps { set drain_x($net) {} }

set pads [lsearch -all -inline -index 1 -regexp [dev ROW pads] {^-}]

# the pads over the row are left alone, so each gets the least area of metal1
foreach r [lsearch -all -inline -index 1 -regexp [dev ROW pads] {^[0-9]}] {
    lassign $r p1 p2 p3 p4
    set xc [expr {[dev ROW x] + ($p1 + $p3) / 2}]
    rect metal1 [expr {$xc - [U 0.145]}] [expr {$row_y + $p2 - [U 0.03]}] [expr {$xc + [U 0.145]}] [expr {$row_y + $p4 + [U 0.15]}]
}

set u 0
foreach unit $row_units {
    set source [lindex $row_strips [expr {2 * $u}]]
    set drain [lindex $row_strips [expr {2 * $u + 1}]]
    set next [lindex $row_strips [expr {2 * $u + 2}]]
    strip_via $source [expr {$row_y - $far}] [expr {$row_y - $near}]
    if {$u == [llength $row_units] - 1} { strip_via $next [expr {$row_y - $far}] [expr {$row_y - $near}] }

    # poly bridge from the unit's bottom pad to its other finger
    set pad {}
    foreach r $pads {
        set xc [expr {[dev ROW x] + ([lindex $r 0] + [lindex $r 2]) / 2}]
        if {$xc > $source && $xc < $next} { set pad $r }
    }
    lassign $pad p1 p2 p3 p4
    set xc [expr {[dev ROW x] + ($p1 + $p3) / 2}]
    set other [expr {$xc < $drain ? ($drain + $next) / 2 : ($source + $drain) / 2}]
    rect poly [expr {min($xc - [U 0.165], $other - [U 0.075])}] [expr {$row_y + $p2 - [U 0.08]}] \
              [expr {max($xc + [U 0.165], $other + [U 0.075])}] [expr {$row_y + $p4 + [U 0.08]}]

    if {$unit eq "DUM"} {
        # dummy: drain on the source bus, gate down to the VSS strap
        strip_via $drain [expr {$row_y - $far}] [expr {$row_y - $near}]
        rect metal1 [expr {$xc - [U 0.145]}] 0 [expr {$xc + [U 0.145]}] [expr {$row_y + $p4 + [U 0.03]}]
    } else {
        lassign [lrange [lsearch -inline -exact -index 0 [lmap {n w g d} $row_devices {list $n $g $d}] $unit] 1 2] gate dnet
        lassign $gate_y($gate) y1 y2
        rect metal1 [expr {$xc - [U 0.145]}] $y1 [expr {$xc + [U 0.145]}] [expr {$row_y + $p4 + [U 0.03]}]
        rect metal1 [expr {$xc - [U 0.19]}] $y1 [expr {$xc + [U 0.19]}] $y2
        rect via1 [expr {$xc - [U 0.13]}] [expr {$y1 + [U 0.1]}] [expr {$xc + [U 0.13]}] [expr {$y2 - [U 0.1]}]
        lappend gate_x($gate) [expr {$xc - [U 0.4]}] [expr {$xc + [U 0.4]}]

        lassign $drain_y($dnet) y1 y2
        strip_via $drain [expr {$row_y + $near}] [expr {$row_y + $far}]
        set left [expr {$drain - [U 0.41]}]
        set right [expr {$drain + [U 0.41]}]
        rect metal2 $left [expr {$row_y + $near}] $right $y2
        cut via2 $left $y1 $right $y2
        lappend drain_x($dnet) $left $right
        dict set straps riser.$unit.$u [list $dnet 2 2 $left [expr {$row_y + $near}] $right $y2 [list [list via2 $left $y1 $right $y2]]]
    }
    incr u
}

# Star: metal3 to metal5 over the source bus and down over the gate
# straps but IN's, one link at the centre into the VSS strap
set star_x [expr {($bus_x1 + $bus_x2) / 2}]
set star_bottom [expr {[lindex $gate_y(IN) 1] + [U 0.4]}]
strap star VSS 3 5 $bus_x1 $star_bottom $bus_x2 [expr {$row_y - $near}]
strap star_link VSS 3 5 [expr {$star_x - [U 5.0]}] 0 [expr {$star_x + [U 5.0]}] [expr {$star_bottom + [U 0.1]}] 0

# ring sides to the VSS strap and up to the cascodes' rings
foreach x [list $row_x1 [expr {$row_x2 - [U 0.23]}]] {
    rect metal1 $x 0 [expr {$x + [U 0.23]}] [expr {$cascode_bottom + [U 0.17]}]
}
rect metal1 $row_x1 $cascode_bottom [expr {$cascode_right}] [expr {$cascode_bottom + [U 0.17]}]

# ============================================================================
# Cascodes and bias nfets
# ============================================================================

# A riser request is kept until the channel straps' extents are known:
# name metal x width from-strap channel-net
set requests {}

# Width of a riser for its current: half the metal's limit, and room for
# the cuts at its ends at half theirs
proc wide {mA layer} {
    global track_limit
    return [U [expr {max(1.0, $mA / (0.5 * [dict get $track_limit m$layer]) + 0.2, 0.6 * $mA)}]]
}
proc half_mA {name} {
    if {[regexp {^(.*)_[AB]$} $name -> group]} { return [expr {[mA $group] / 2.0}] }
    return [mA $name]
}
proc request {name layer x width from net} {
    global requests
    lappend requests [list $name $layer $x $width $from $net]
}

foreach name $cascodes {
    lassign [nets_of $name] a b g
    mos_buses $name $a $b
    mos_gate $name $g left top 2
    lassign [box_of $name.a] x1 - x2
    set width [expr {min($x2 - $x1 - [U 0.4], [U 6.0])}]
    set x [expr {($x1 + $x2) / 2}]
    lappend drain_x($a) [expr {$x - $width / 2}] [expr {$x + $width / 2}]
    set source_riser($name) [list $x $width $a]
    lassign [box_of $name.b] x1 - x2
    request $name.b.riser 2 [expr {($x1 + $x2) / 2}] [expr {min($x2 - $x1 - [U 0.4], [wide [mA $name] 2])}] $name.b $b
    request $name.g.riser 2 [mid_x $name.g] [U 0.5] $name.g $g
}

foreach {net width} $drain_straps {
    lassign $drain_y($net) y1 y2
    strap drain.$net $net 3 3 [lmin $drain_x($net)] $y1 [lmax $drain_x($net)] $y2 0
}
foreach name $cascodes {
    lassign $source_riser($name) x width net
    riser $name.src 4 $x $width $name.a drain.$net
}

# Bias nfets: sources down to the VSS strap in metal3, over the VBN strap;
# each lower device's drain straight up into the source of the one above
foreach {lower upper} {MN1 MCN1 MVA MVB MN2 -} {
    lassign [nets_of $lower] a b g
    mos_buses $lower $a $b
    lassign [box_of $lower.a] x1 - x2 y2
    strap $lower.vss VSS 3 3 $x1 0 $x2 $y2 0
    ring_tie $lower bottom 0
    if {$upper eq "-"} {
        lassign [box_of $lower.b] x1 - x2
        request $lower.b.riser 2 [expr {($x1 + $x2) / 2}] [wide [mA $lower] 2] $lower.b $b
        continue
    }
    lassign [nets_of $upper] ua ub ug
    mos_buses $upper $ua $ub
    lassign [box_of $lower.b] x1 y1 x2
    lassign [box_of $upper.a] u1 - u2 y2
    strap $b $b 2 3 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2 0
    mos_gate $upper $ug left top 2
    request $upper.gate 2 [mid_x $upper.g] [U 0.5] $upper.g $ug
    lassign [box_of $upper.b] x1 - x2
    request $upper.b.riser 2 [expr {($x1 + $x2) / 2}] [wide [mA $upper] 2] $upper.b $ub
}
rect metal1 $row_x1 $cascode_bottom [expr {$bias_right}] [expr {$cascode_bottom + [U 0.17]}]
foreach name {MN1 MN2} { mos_gate $name VBN left bottom 2 }
mos_gate MVA VCAS left top 2
request MVA.gate 2 [mid_x MVA.g] [U 0.5] MVA.g VCAS

# ============================================================================
# Gate straps under the shared row
# ============================================================================

# IN reaches left to Rf1 and RB, VB2 to its riser left of the row, VBN
# right under the bias nfets and to its riser between them
set vb2_x [expr {([lindex [outline RB] 2] + $row_x1) / 2}]
set vbn_x [expr {([lindex [outline MN1] 2] + [lindex [outline MVA] 0]) / 2}]
lappend gate_x(IN) [lindex [box_of RF1.b0] 0] [lindex [box_of RB.b0] 2]
lappend gate_x(VB2) [expr {$vb2_x - [U 0.4]}]
lappend gate_x(VBN) [expr {$vbn_x + [U 0.4]}] [expr {[mid_x MN2.g] + [U 0.3]}]
foreach net $gate_nets {
    lassign $gate_y($net) y1 y2
    strap gate.$net $net 2 2 [lmin $gate_x($net)] $y1 [lmax $gate_x($net)] $y2 0
}
strap in_pads IN 2 2 [lindex [box_of RF1.b0] 0] [lindex $gate_y(IN) 0] [lindex [box_of RB.b0] 2] [lindex [box_of RF1.b0] 3] 0
foreach name {MN1 MN2} { riser $name.gate 2 [mid_x $name.g] [U 0.5] $name.g gate.VBN }
request vb2.gate 2 $vb2_x [U 0.8] gate.VB2 VB2
request vbn.gate 2 $vbn_x [U 0.8] gate.VBN VBN
request RB.top 2 [mid_x RB.t0] [U 1.0] RB.t0 VB2
request RF2.d1 2 [expr {[lindex [outline M2] 0] - [U 1.6]}] [U 2.0] d1_rf2 D1
request out.m2 2 [dev M2 x] [U 8.0] M2.b OUT

# ============================================================================
# pfet rows
# ============================================================================

# Sources straight up into the VDD strap, each source's drain straight down
# into its cascode's source; drains and gates down to the channel in metal4
foreach {upper lower} $columns {
    lassign [nets_of $upper] a b g
    mos_buses $upper $a $b
    set supply [expr {$b eq "VDD" ? "b" : "a"}]
    lassign [box_of $upper.$supply] x1 y1 x2
    strap $upper.vdd VDD 2 3 $x1 $y1 $x2 $vdd_bottom 0
    if {$g eq "VDD"} {
        mos_gate $upper $g left top 1
        rect metal1 [expr {[mid_x $upper.g] - [U 0.15]}] [mid_y $upper.g] [expr {[mid_x $upper.g] + [U 0.15]}] $vdd_bottom
    } else {
        # landing at the top: a wider cascode's ring may lie under the bottom
        mos_gate $upper $g left top 4
        request $upper.gate 4 [mid_x $upper.g] [U 0.5] $upper.g $g
    }
    if {[dev $upper kind] eq "pfet"} { ring_tie $upper top $vdd_bottom }
    if {$lower ne "-"} {
        lassign [nets_of $lower] la lb lg
        mos_buses $lower $la $lb
        lassign [box_of $lower.a] x1 y1 x2
        lassign [box_of $upper.b] u1 - u2 y2
        strap $upper.$b $b 2 3 [expr {max($x1, $u1)}] $y1 [expr {min($x2, $u2)}] $y2 0
        mos_gate $lower $lg right bottom 4
        request $lower.gate 4 [mid_x $lower.g] [U 0.5] $lower.g $lg
        set drain $lower.b
    } elseif {$b ne "VDD"} {
        set drain $upper.b
    } elseif {$a ne "VDD"} {
        set drain $upper.a
    } else {
        continue
    }
    lassign [strap_get $drain] net
    lassign [box_of $drain] x1 - x2
    set source [lindex [split $drain .] 0]
    request $drain.riser 4 [expr {($x1 + $x2) / 2}] [expr {min($x2 - $x1 - [U 0.4], [wide [half_mA $source] 4])}] $drain $net
}

# The two halves of each source and cascode pair share their middle node
# through a metal5 strap over the rows
set join_y {AP -6.0 A1 -2.4 A2 1.2 A3 4.8}
dict for {net offset} $join_y {
    set xs {}
    foreach {upper lower} $columns {
        if {![dict exists $straps $upper.$net]} { continue }
        set x [mid_x $upper.$net]
        set y [expr {$upper_bottom + [U $offset]}]
        strap $upper.$net.up $net 3 5 [expr {$x - [U 1.0]}] $y [expr {$x + [U 1.0]}] [expr {$y + [U 2.0]}]
        lappend xs $x
    }
    strap join.$net $net 5 5 [expr {[lmin $xs] - [U 1.0]}] $y [expr {[lmax $xs] + [U 1.0]}] [expr {$y + [U 2.0]}] 0
}

# ============================================================================
# Decoupling MOS
# ============================================================================

# The pfets' fingers reach down to the VDD strap in metal2, under the gate
# straps; the nfets' run left in metal2 and metal3 to the MIM array's ring
foreach name {MDGP MDVCASP} {
    lassign [nets_of $name] a b g
    mos_buses $name $a $b
    lassign [box_of $name.b] x1 y1 x2
    strap $name.vdd VDD 2 2 $x1 $vdd_top $x2 [lindex [box_of $name.a] 3] 0
    ring_tie $name bottom $vdd_top
    mos_gate $name $g left bottom 2
}
foreach name {MDVCAS MDVBN} {
    lassign [nets_of $name] a b g
    mos_buses $name $a $b
    mos_gate $name $g left bottom 4
}
lassign [box_of MDVCAS.a] - y1
lassign [box_of MDVBN.b] - - x2 y2
strap decap_vss VSS 2 3 [expr {$rx2 - [U 0.5]}] $y1 $x2 $y2 0
cut via1 [expr {$rx2 - [U 0.5]}] $y1 $rx2 $y2
cut via2 [expr {$rx2 - [U 0.5]}] $y1 $rx2 $y2

# ============================================================================
# Channel straps
# ============================================================================

# Each strap spans the risers that land on it and, for the decoupling
# gates' nets, their feeders on the left. D1's reach to M2's gate and Rf2
# is as tall as its strap, since it lies in series with Rf2: a 0.6 um reach
# measured 8.7 ohm there in the resistance extraction, 2% of Rf2.
set channel_y(RDP) $channel_y(PINS)
set channel_y(RDN) $channel_y(PINS)
set k 0
foreach net $feeders {
    set feed_x($net) [expr {$vdd_left - [U 1.5] - $k * [U 1.5]}]
    lappend channel_x($net) [expr {$feed_x($net) - [U 0.4]}]
    incr k
}
foreach request $requests {
    lassign $request name layer x width from net
    if {$name eq "RF2.d1"} {
        set reach_x [expr {$x - $width / 2 - [U 0.3]}]
        continue
    }
    lappend channel_x($net) [expr {$x - $width / 2 - [U 0.3]}] [expr {$x + $width / 2 + [U 0.3]}]
}
foreach net [array names channel_x] {
    lassign $channel_y($net) y1 y2
    strap channel.$net $net 3 3 [lmin $channel_x($net)] $y1 [lmax $channel_x($net)] $y2 0
}
lassign $channel_y(D1) y1 y2
strap d1_reach D1 3 3 $reach_x $y1 [lindex [box_of channel.D1] 0] $y2 0
foreach request $requests {
    lassign $request name layer x width from net
    riser $name $layer $x $width $from [expr {$name eq "RF2.d1" ? "d1_reach" : "channel.$net"}]
}

# feeders up to the decoupling gates' straps over the VDD strap
foreach net $feeders {
    lassign $feed_y($net) y1 y2
    set reach $feed_x($net)
    foreach name {MDGP MDVCASP MDVCAS MDVBN} {
        if {[lindex [nets_of $name] 2] eq $net} { set reach [expr {max($reach, [mid_x $name.g] + [U 0.9])}] }
    }
    strap feed.$net $net 3 3 [expr {$feed_x($net) - [U 0.4]}] $y1 $reach $y2 0
    riser feeder.$net 2 $feed_x($net) [U 0.6] channel.$net feed.$net
}
foreach name {MDGP MDVCASP} { riser $name.gate 2 [mid_x $name.g] [U 0.5] $name.g feed.[lindex [nets_of $name] 2] }
foreach name {MDVCAS MDVBN} { riser $name.gate 4 [mid_x $name.g] [U 0.5] $name.g feed.[lindex [nets_of $name] 2] }

# ============================================================================
# Wire estimates
# ============================================================================

# Extraction is capacitance only, so the resistance of every path that
# carries more than 100 uA or lies in series with a feedback element is
# estimated here from the drawn straps at the typical sheet and cut values.
# A term returns its ohm at the path's current, its squares, the worst
# metal's density and the worst cut's current, each over its limit.
proc conductance {low high} {
    global sheet
    set g 0.0
    for {set k $low} {$k <= $high} {incr k} { set g [expr {$g + 1.0 / [dict get $sheet m$k]}] }
    return $g
}

proc run_term {low high length width share} {
    global sheet track_limit amps_now
    set g [conductance $low $high]
    set squares [expr {double($length) / $width}]
    set worst 0.0
    for {set k $low} {$k <= $high} {incr k} {
        set part [expr {$amps_now * $share / [dict get $sheet m$k] / $g}]
        set worst [expr {max($worst, $part / [um $width] / [dict get $track_limit m$k])}]
    }
    return [list [expr {$share * $squares / $g}] $squares $worst 0.0]
}

# current along a strap over a fraction of its length; share is the part
# of the path's current that it carries
proc along {name axis {fraction 1.0} {share 1.0}} {
    lassign [strap_get $name] - low high x1 y1 x2 y2
    set length [expr {$fraction * ($axis eq "x" ? $x2 - $x1 : $y2 - $y1)}]
    return [run_term $low $high $length [expr {$axis eq "x" ? $y2 - $y1 : $x2 - $x1}] $share]
}

# current along a strap between two points, across the strap's own width
# or a narrower one
proc span {name axis from to {width 0}} {
    lassign [strap_get $name] - low high x1 y1 x2 y2
    if {$width == 0} { set width [expr {$axis eq "x" ? $y2 - $y1 : $x2 - $x1}] }
    return [run_term $low $high [expr {max(abs($to - $from), 1)}] $width 1.0]
}

# cuts that the GDS gives a region of one via, inset from its metal or not
proc cut_count {via x1 y1 x2 y2 {inset 1}} {
    global cut_grid cut_inset
    lassign [dict get $cut_grid $via] border size space
    set edge [expr {$inset ? [dict get $cut_inset $via] : 0.0}]
    set n 1
    foreach length [list [um [expr {abs($x2 - $x1)}]] [um [expr {abs($y2 - $y1)}]]] {
        set fit [expr {int(floor(($length - 2 * $edge - 2 * $border + $space) / ($size + $space)))}]
        set n [expr {$n * max($fit, 0)}]
    }
    return $n
}

proc cut_term {via count share} {
    global cut_ohm cut_limit amps_now
    if {$count < 1} { error "a path crosses a $via region with no cut" }
    return [list [expr {$share * [dict get $cut_ohm $via] / $count}] 0.0 0.0 \
                 [expr {$amps_now * $share / $count / [dict get $cut_limit $via]}]]
}

# the cuts of one via in the straps named, all in parallel
proc cuts {names via {share 1.0}} {
    set count 0
    foreach name $names {
        lassign [box_of $name] x1 y1 x2 y2
        incr count [cut_count $via $x1 $y1 $x2 $y2]
    }
    return [cut_term $via $count $share]
}

# a riser: its run and the cuts at its ends
proc riser_path {name {share 1.0}} {
    lassign [strap_get $name] - low high x1 y1 x2 y2 ends
    set terms [list [run_term $low $high [expr {$y2 - $y1}] [expr {$x2 - $x1}] $share]]
    foreach end $ends { lappend terms [cut_term [lindex $end 0] [cut_count {*}$end] $share] }
    return [sum $terms]
}

# via1 on the strips of one terminal, and metal1 carrying half of each
# strip's current along the strip to its cuts
proc strips {name terminal {share 1.0}} {
    global amps_now
    set count [expr {([llength [dev $name strips]] + ($terminal eq "a")) / 2}]
    lassign [box_of $name.$terminal] - y1 - y2
    set cut_h [expr {$y2 - $y1}]
    set per [cut_count via1 0 0 [expr {[llength [dev $name strips]] > 2 ? [U 0.26] : [U 0.58]}] $cut_h 0]
    set terms [list [cut_term via1 [expr {$count * $per}] $share]]
    set strip [expr {$amps_now * $share / $count / 2 / 0.23 / 2.8}]
    lappend terms [list 0.0 0.0 $strip 0.0]
    return [sum $terms]
}

# sum of terms: ohm and squares add, ratios take the worst
proc sum {terms} {
    set total {0.0 0.0 0.0 0.0}
    foreach term $terms {
        lassign $total r q d v
        lassign $term a b c e
        set total [list [expr {$r + $a}] [expr {$q + $b}] [expr {max($d, $c)}] [expr {max($v, $e)}]]
    }
    return $total
}

# density of a whole strap's cross-section at a supply's total current
proc whole {name mA} {
    global amps_now
    set saved $amps_now
    set amps_now $mA
    lassign [strap_get $name] - low high x1 y1 x2 y2
    set term [run_term $low $high 0 [expr {$y2 - $y1}] 1.0]
    set amps_now $saved
    return $term
}

proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }

# Potential along a strip of strap fed at one point by taps of current:
# each tap's current flows through the part of the strap that it shares
# with the point looked at. taps: {x mA} ...; ohm_per a 5 nm unit of length
proc strip_drop {x taps feed ohm_per} {
    set v 0.0
    foreach tap $taps {
        lassign $tap xj current
        if {($xj - $feed) * ($x - $feed) <= 0} { continue }
        set v [expr {$v + $current * $ohm_per * min(abs($xj - $feed), abs($x - $feed))}]
    }
    return $v
}

set estimates {}
set failures {}
proc path {name element mA from to devices terms} {
    global estimates elements amps_now
    set amps_now $mA
    lassign [sum [lmap term $terms {uplevel #0 $term}]] ohm squares density via
    set share [expr {$element eq "none" ? 0.0 : 100.0 * $ohm / [dict get $elements $element]}]
    lappend estimates [list $name $element $mA $from $to $devices $ohm $squares $share $density $via]
}
proc fixed {ohm {density 0.0} {via 0.0}} { return [list $ohm 0.0 $density $via] }

# Shared row: each unit's source on the source bus and the star sheet,
# fed by the link at the centre
set star_g [expr {[conductance 2 5] * [um [expr {$row_y - $near - $star_bottom}]]}]
set row_taps {}
set u 0
foreach unit $row_units {
    if {$unit ne "DUM"} {
        set units($unit) [expr {[llength [lsearch -all $row_units $unit]]}]
        lappend row_taps [list [lindex $row_strips [expr {2 * $u + 1}]] [expr {[mA $unit] / $units($unit)}] $unit]
    }
    incr u
}
foreach tap $row_taps {
    lassign $tap x current unit
    lappend row_v($unit) [strip_drop $x $row_taps $star_x [expr {1.0 / $star_g / 200.0}]]
}
foreach unit {M1 MB MB2 MRA MRB} { set row_mean($unit) [mean $row_v($unit)] }

# VDD strap fed at the pin over MPR, VSS strap at the star link
set vdd_pin [mid_x MPR_B.a]
set vdd_taps {}
foreach {upper lower} $columns {
    if {[regexp {^(MP[0-9R])_[AB]$} $upper -> group]} { lappend vdd_taps [list [mid_x $upper.a] [expr {[mA $group] / 2}] $group] }
}
lappend vdd_taps [list [mid_x MPVA.a] [mA MPVA] MPVA]
set vdd_g [expr {[conductance 1 5] * [um [expr {$vdd_top - $vdd_bottom}]]}]
foreach tap $vdd_taps {
    lassign $tap x current group
    lappend vdd_v($group) [strip_drop $x $vdd_taps $vdd_pin [expr {1.0 / $vdd_g / 200.0}]]
}
set vss_taps [list [list [dev RS2 x] [mA M2] RS2]]
foreach name {MN1 MN2 MVA} { lappend vss_taps [list [mid_x $name.vss] [mA [expr {$name eq "MVA" ? "MVB" : $name}]] $name] }
set vss_g [expr {[conductance 1 5] * [um $vss_height]}]

# path  element  mA  from-node  to-node  devices moved  terms
path in rf1 0 in in_rf1 xrf1 {
    {cuts RF1.b0 via1}
}
path f1 rf1 0 f1 f1_rf1 xrf1 {
    {cuts RF1.t0 via1} {cuts f1_drop via2} {cuts f1_drop via3} {cuts f1_drop via4}
    {along f1_rf1 x} {along f1_rs2 x} {along f1_cs2 x} {along f1_bar y 0.33} {along f1_rows x 0.33}
}
path s2_cf1 rf1 0 s2 s2_cf1 xcf1 {
    {along cf1_plate x 0.33} {along s2_cs2 x} {along s2_join x}
    {span s2_rs2 x [lindex [box_of s2_rs2] 0] [dev M2 x]}
}
set rs2_tops [lsearch -all -inline [dict keys $straps] RS2.t*]
set rs2_bottoms [lsearch -all -inline [dict keys $straps] RS2.b*]
path s2 rs2 [mA M2] s2 s2_rs2 xrs2_0 {
    {strips M2 a} {cuts M2.a via2}
    {span s2_rs2 y [mid_y RS2.t0] $bar [expr {[lindex [box_of M2.a] 2] - [lindex [box_of M2.a] 0]}]}
    {span s2_m2 y $bar [mid_y M2.a] [expr {[lindex [box_of M2.a] 2] - [lindex [box_of M2.a] 0]}]}
    {cuts $rs2_tops via1}
}
path rs2_vss rs2 [mA M2] vss vss_rs2 xrs2_0 {
    {cuts $rs2_bottoms via1} {along rs2_vss y} {cuts rs2_vss via2}
    {span vss x [dev RS2 x] $star_x} {whole vss [mA VSS]}
}
path star none [expr {[mA M1] + [mA MB] + [mA MB2] + [mA MRA] + [mA MRB]}] vss vss_star {xm1 xmb xmb2 xmra xmrb} {
    {span star y 0 [expr {$row_y - $near}] [U 10.0]}
}
foreach unit {M1 MB MB2 MRA MRB} {
    path [string tolower $unit] none [mA $unit] vss_star vss_[string tolower $unit] x[string tolower $unit] {
        {fixed [expr {$row_mean($unit) / [mA $unit]}]}
        {cut_term via1 [expr {$units($unit) * 2 * [cut_count via1 0 0 [U 0.26] [expr {$far - $near}] 0]}] 1.0}
        {cut_term via2 [expr {$units($unit) * [cut_count via2 0 0 [U 0.96] [expr {$far - $near}]]}] 1.0}
    }
}
path d1_rf2 rf2 [expr {abs([mA MC1] - [mA MPC1])}] d1 d1_rf2 xrf2a {
    {along d1_reach x} {riser_path RF2.d1} {along d1_rf2 x} {cuts RF2.b2 via1}
}
path mf2 rf2 [expr {abs([mA MC1] - [mA MPC1])}] mf2 mf2_rf2b xrf2b {
    {along mf2 x 0.5} {cuts RF2.t0 via1}
}
path out_rf2 rf2 [expr {abs([mA MC1] - [mA MPC1])}] out out_rf2 xrf2b {
    {cuts RF2.b0 via1} {cuts RF2.b0 via2}
    {along out_rf2 y 0.5} {span out_bridge x [mean [list [mid_x RF2.b0] [mid_x RF2.b1]]] [dev M2 x]} {along out y 0.5}
}
path out none [mA MPC2] out out_mpc2 xmpc2 {
    {riser_path MPC2_A.b.riser 0.5} {strips MPC2_A b 0.5}
    {span channel.OUT x [mean [list [mid_x MPC2_A.b] [mid_x MPC2_B.b]]] [dev M2 x]}
    {riser_path out.m2} {strips M2 b}
}
path d1 none [mA MPC1] d1 d1_mpc1 xmpc1 {
    {riser_path MPC1_A.b.riser 0.5} {strips MPC1_A b 0.5}
    {span channel.D1 x [mean [list [mid_x MPC1_A.b] [mid_x MPC1_B.b]]] [mid_x MC1.b]}
    {riser_path MC1.b.riser} {strips MC1 b}
}
foreach {net source cascode} {X1 M1 MC1 SA MRA MRCA SB MRB MRCB XB2 MB2 MCB2 XB MB MCB} {
    set xs {}
    set u 0
    foreach unit $row_units {
        if {$unit eq $source} { lappend xs [lindex $row_strips [expr {2 * $u + 1}]] }
        incr u
    }
    set first [lsearch -inline [dict keys $straps] riser.$source.*]
    path [string tolower $net] none [mA $source] [string tolower $net] [string tolower $net]_[string tolower $cascode] x[string tolower $cascode] {
        {riser_path $first [expr {1.0 / [llength $xs]}]}
        {span drain.$net x [mean $xs] [mid_x $cascode.a]}
        {riser_path $cascode.src} {strips $cascode a}
    }
}
foreach {net cascode} {RDP MRCA RDN MRCB} {
    path [string tolower $net] none [mA $cascode] [string tolower $net] [string tolower $net]_[string tolower $cascode] x[string tolower $cascode] {
        {riser_path $cascode.b.riser} {strips $cascode b}
    }
}
path vb2 none [mA MCB2] vb2 vb2_mpc3 xmpc3 {
    {riser_path MPC3_A.b.riser 0.5} {strips MPC3_A b 0.5}
    {span channel.VB2 x [mean [list [mid_x MPC3_A.b] [mid_x MPC3_B.b]]] [mid_x MCB2.b]}
    {riser_path MCB2.b.riser} {strips MCB2 b}
}
path vbn none [mA MCB] vbn vbn_mcb xmcb {
    {span channel.VBN x [mid_x channel.VBN] [mid_x MCB.b]} {riser_path MCB.b.riser} {strips MCB b}
}
path vcas none [mA MP4] vcas vcas_mp4 xmp4 {
    {riser_path MP4_A.b.riser 0.5} {strips MP4_A b 0.5}
    {span channel.VCAS x [mean [list [mid_x MP4_A.b] [mid_x MP4_B.b]]] [mid_x MVB.b]}
    {riser_path MVB.b.riser} {strips MVB b}
}
path gp none [mA MPCR] gp gp_mpcr xmpcr {
    {riser_path MPCR_A.b.riser 0.5} {strips MPCR_A b 0.5}
    {span channel.GP x [mean [list [mid_x MPCR_A.b] [mid_x MPCR_B.b]]] [mid_x MCN1.b]}
    {riser_path MCN1.b.riser} {strips MCN1 b}
}
path vcasp none [mA MPVB] vcasp vcasp_mn2 xmn2 {
    {riser_path MPVB.b.riser} {strips MPVB b}
    {span channel.VCASP x [mid_x MPVB.b] [mid_x MN2.b]}
    {riser_path MN2.b.riser} {strips MN2 b}
}
foreach {net lower upper} {YV MVA MVB XN1 MN1 MCN1} {
    path [string tolower $net] none [mA $upper] [string tolower $net] [string tolower $net]_[string tolower $lower] x[string tolower $lower] {
        {along $net y 0.5} {strips $lower b} {strips $upper a}
    }
}
path yp none [mA MPVA] yp yp_mpvb xmpvb {
    {along MPVA.YP y 0.5} {strips MPVA b} {strips MPVB a}
}
foreach {net source cascode} {A1 MP1 MPC1 A2 MP2 MPC2 A3 MP3 MPC3 AP MPR MPCR} {
    path [string tolower $net] none [mA $source] [string tolower $net] [string tolower $net]_[string tolower $cascode] x[string tolower $cascode] {
        {along ${source}_A.$net y 0.5 0.5} {strips ${source}_A b 0.5} {strips ${cascode}_A a 0.5}
    }
}
foreach group {MP1 MP2 MP3 MP4 MPR MPVA} {
    set half [expr {$group eq "MPVA" ? $group : "${group}_A"}]
    set share [expr {$group eq "MPVA" ? 1.0 : 0.5}]
    path vdd_[string tolower $group] none [mA $group] vdd vdd_[string tolower $group] x[string tolower $group] {
        {fixed [expr {[mean $vdd_v($group)] / [mA $group]}]}
        {along $half.vdd y 1.0 $share} {strips $half a $share} {whole vdd [mA VDD]}
    }
}
foreach tap [lrange $vss_taps 1 end] {
    lassign $tap x current name
    path vss_[string tolower $name] none $current vss vss_[string tolower $name] x[string tolower $name] {
        {fixed [expr {[strip_drop $x $vss_taps $star_x [expr {1.0 / $vss_g / 200.0}]] / $current}]}
        {along $name.vss y} {strips $name a}
    }
}

# Printout for the log, and the estimates as series resistors that a bench
# inserts into the extracted core
set stream [open $out_dir/gotrim_core_wires.spice w]
puts $stream "* ----------------------------------------------------------------------------"
puts $stream "* gotrim_core_wires.spice  estimated track resistance of the drawn core"
puts $stream "* ----------------------------------------------------------------------------"
puts $stream "* Generated by layout/gotrim_core.tcl from the drawn widths; not committed."
puts "path sheet ohm/sq: metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.0285 (typical tech LEF)"
puts [format "path %-9s %-7s %8s %8s %8s %8s %8s %8s" name element squares ohm share% mA density via]
# A move names the device's net in the schematic, and a device that a later
# path takes further down a chain is moved once, to its last node.
set over {}
set root [dict create]
set moves [dict create]
foreach estimate $estimates {
    lassign $estimate name element mA from to devices ohm squares share density via
    set flag [expr {$share > 1.0 || $density > 0.5 || $via > 0.5 ? "  over budget" : ""}]
    if {$flag ne ""} { lappend over $name }
    puts [format "path %-9s %-7s %8.1f %8.4f %8.3f %8.3f %8.2f %8.2f%s" $name $element $squares $ohm $share $mA $density $via $flag]
    puts $stream [format "%-14s %-10s %-14s %.4f" Rw_$name $from $to $ohm]
    puts $stream [format "*.path %s element=%s ohm=%.4f share_pct=%.3f amps=%.5g density_ratio=%.3f via_ratio=%.3f" \
        $name $element $ohm $share [expr {$mA / 1000.0}] $density $via]
    set net [expr {[dict exists $root $from] ? [dict get $root $from] : $from}]
    dict set root $to $net
    foreach device $devices { dict set moves "$device $net" $to }
}
dict for {key node} $moves { puts $stream "*.move $key $node" }
close $stream

# sources that a mirror or the sensor compares, in mV
proc source_mv {name} {
    global estimates
    set v 0.0
    foreach estimate $estimates {
        lassign $estimate path - mA from to devices ohm
        if {$path eq $name || ($path eq "star" && $name in {m1 mb mb2 mra mrb})} { set v [expr {$v + $mA * $ohm}] }
    }
    return $v
}
foreach {a b} {m1 mb mb2 mb mra m1 mrb m1 mra mrb vdd_mp1 vdd_mpr vdd_mp2 vdd_mpr vdd_mp3 vdd_mpr vdd_mp4 vdd_mpr vss_mn1 mb vss_mn2 mb} {
    set difference [expr {abs([source_mv $a] - [source_mv $b])}]
    if {$difference > 1.0} { lappend over "$a-$b" }
    puts [format "path sources %-8s against %-8s %6.3f mV (budget 1 mV)" $a $b $difference]
}
set star_ohm [lindex [lsearch -inline -index 0 $estimates star] 6]
if {$star_ohm > 0.15} { lappend over star }
puts [format "path star link to the VSS pin %.4f ohm (budget 0.15 ohm)" $star_ohm]
puts "path over budget: [expr {$over eq {} ? "none" : $over}]"
lassign $leg_rf2 x1 x2
puts [format "area room for gain legs: %.0f x %.0f um left of Rs2 under S2, %.0f x %.0f um left of Rf2, %.0f x %.0f um free above Cs2" \
    [um [expr {[lindex $leg_rs2 1] - [lindex $leg_rs2 0]}]] [um [lindex $cs2_top 3]] \
    [um [expr {$x2 - $x1}]] [um [expr {$channel_bottom - $s2_top}]] \
    [um [expr {$feed_x(VCASP) - [U 1.0]}]] [um [expr {$vdd_top - $channel_bottom}]]]

# ============================================================================
# Ports
# ============================================================================

# Every port is labelled on metal of its strap, clear of cuts, in the
# schematic's order
set pins [list \
    VDD  [list [mid_x MPR_B.a] [expr {$vdd_top - [U 0.04]}]] \
    VSS  [list $star_x [U -0.04]] \
    IN   [list [mid_x RF1.b0] [mid_y in_pads]] \
    OUT  [list [mid_x out] [mid_y out]] \
    VBN  [list [mid_x channel.VBN] [mid_y channel.VBN]] \
    VCAS [list [mid_x channel.VCAS] [mid_y channel.VCAS]] \
    RGP  [list [mid_x gate.RGP] [mid_y gate.RGP]] \
    RGN  [list [mid_x gate.RGN] [mid_y gate.RGN]] \
    RDP  [list [mid_x channel.RDP] [mid_y channel.RDP]] \
    RDN  [list [mid_x channel.RDN] [mid_y channel.RDN]] \
    RCG  [list [mid_x channel.RCG] [mid_y channel.RCG]]]
foreach {net point} $pins {
    lassign $point x y
    set layer [expr {$net in {IN RGP RGN} ? "metal2" : "metal3"}]
    box values [expr {$x - [U 0.02]}] [expr {$y - [U 0.02]}] [expr {$x + [U 0.02]}] [expr {$y + [U 0.02]}]
    label $net c $layer
    port make
}

# ============================================================================
# Output
# ============================================================================

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area: core %.0f x %.0f um, %.0f um2" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]] [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]]
cd $out_dir
save gotrim_core
gds write gotrim_core.gds
puts "layout: wrote $out_dir/gotrim_core.gds"
quit -noprompt
