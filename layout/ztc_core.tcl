# ------------------------------------------------------------------------------
# ztc_core.tcl  Layout of the ZTC core, Magic batch script
# ------------------------------------------------------------------------------

set top ztc_core
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes in um. Left and right are the strips of a one-finger device. The
# 72 um mirror units are drawn as six fingers of 12 um, so every finger stays
# in the model bin of the whole device; their even strips are the left net,
# the odd ones the right net.

#            name    model  w     l     nf  left   gate   right
set devices {
             xmhi    nfet   1.2   16    1   D      T      VSS
             xmlo1   nfet   1.2   16    1   VSS    S10    D
             dztc    nfet   1.2   16    1   VSS    VSS    VSS
             xmf     nfet   1.2   4.5   1   SF     D      PIN
             xmfb    nfet   1.2   4.5   1   SFB    D      PCB
             xmsn    nfet   1.2   4.5   1   SSN    D      X
             xcd1    nfet   16    20    1   VSS    D      VSS
             xcd2    nfet   16    20    1   VSS    D      VSS
             xmpb    pfet   2     3     1   PCB    PCB    PSCB
             xmsp    pfet   0.42  12    1   X      ENB    VDD
             xmip    pfet   1     0.5   1   SUG    X      VDD
             xmsu    pfet   1.26  2     1   D      SUG    VDD
             xmepg   pfet   0.42  0.15  1   PIN    ENI    VDD
             xmsd    nfet   0.42  0.5   1   X      ENB    VSS
             xmin    nfet   0.5   0.5   1   SUG    X      VSS
             xmend   nfet   0.42  0.15  1   D      ENB    VSS
             xmpi    pfet   12    0.35  6   PSI    PIN    PXI
             xmci    pfet   8     1     1   PXI    PCB    PIN
             xmpd    pfet   12    0.35  6   PSD    PIN    PXD
             xmcd    pfet   8     1     1   PXD    PCB    D
             xmpc    pfet   12    0.35  6   PSC    PIN    PXC
             xmcc    pfet   8     1     1   PXC    PCB    ICASC
             xmpt1   pfet   12    0.35  6   PST1   PIN    PXT1
             xmct1   pfet   8     1     1   PXT1   PCB    T
             xmpt2   pfet   12    0.35  6   PST2   PIN    PXT2
             xmct2   pfet   8     1     1   PXT2   PCB    T
             xmpt3   pfet   12    0.35  6   PST3   PIN    PXT3
             xmct3   pfet   8     1     1   PXT3   PCB    T
             xmpt4   pfet   12    0.35  6   PST4   PIN    PXT4
             xmct4   pfet   8     1     1   PXT4   PCB    T
             xmpb1   pfet   12    0.35  6   PSB1   PIN    PXB1
             xmcb1   pfet   8     1     1   PXB1   PCB    IBASE
             xmpb2   pfet   12    0.35  6   PSB2   PIN    PXB2
             xmcb2   pfet   8     1     1   PXB2   PCB    ISEG0
             xmpb3   pfet   12    0.35  6   PSB3   PIN    PXB3
             xmcb3   pfet   8     1     1   PXB3   PCB    ISEG1
             xmpb4   pfet   12    0.35  6   PSB4   PIN    PXB4
             xmcb4   pfet   8     1     1   PXB4   PCB    IBASE
             xmpb5   pfet   12    0.35  6   PSB5   PIN    PXB5
             xmcb5   pfet   8     1     1   PXB5   PCB    ISEG2
             xmpb6   pfet   12    0.35  6   PSB6   PIN    PXB6
             xmcb6   pfet   8     1     1   PXB6   PCB    ISEG3
             dmirror pfet   12    0.35  6   VDD    VDD    VDD
             dcasc   pfet   8     1     1   VDD    VDD    VDD
}
foreach {name model w l nf left gate right} $devices {
    set device($name) [list $model $w $l $nf $left $gate $right]
}

# source resistors, one 0p69 segment of 50 um each; the top head is VDD
set degeneration {
    xrpi  PSI   xrpd  PSD   xrpc  PSC   xrcb  PSCB
    xrpt1 PST1  xrpt2 PST2  xrpt3 PST3  xrpt4 PST4
    xrpb1 PSB1  xrpb2 PSB2  xrpb3 PSB3  xrpb4 PSB4  xrpb5 PSB5  xrpb6 PSB6
}

set string_count 20
set string_l     23.65
set low_tap      10
set rf_segments  6
set rf_l         19.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Top band, under the VDD rail: the mirror row and, abutting it below, the
# cascode row, each cascode under its own unit so that the drain joins its
# cascode in one straight m2 column. The units alternate about the input and
# D load, so both four-unit branches share the row's centroid, and a dummy
# closes each end. The row runs from xmpt4 to xmpc, so that the bank
# cascode's port falls in the right half. The upper trim segments stand
# apart at the left, where their ports belong.
#
# The source resistors stand upright beside the row, one segment a unit in
# the units' order with a dummy at each end, VDD heads under the rail. Each
# source climbs its own segment in m1 and crosses the row on its own m2
# track, which lands on the unit's source strips, so the row needs no
# channel of its own. xrcb takes the spare place next to the row, above the
# cascode-bias diode that it feeds.
#
# Below the cascodes one m2 channel carries ISEG0, T, D, PIN and IBASE, then
# the ZTC pair between its dummies. The start-up devices sit together in a row
# over the string, with xmsn at their end beside its copies xmf and xmfb,
# which stand over their degeneration array. The string, that array and C_D
# share the bottom band on the VSS rail.
#
# Wiring runs m2 across and m3 up and down. Ports are m3 stubs at the top
# edge; IBASE and ICASC run on through to the bottom edge for the bank.

set mirror_left  {xmpb5 xmpb6}
set mirror_main  {dmirror xmpt4 xmpb4 xmpt3 xmpb3 xmpd xmpi xmpb2 xmpt2 xmpb1 xmpt1 xmpc dmirror}
set array_left   {dummy xrpb5 xrpb6 dummy}
set array_main   {dummy xrcb xrpt4 xrpb4 xrpt3 xrpb3 xrpd xrpi xrpb2 xrpt2 xrpb1 xrpt1 xrpc dummy}
set ztc_row      {dztc xmlo1 xmhi dztc}
set startup_row  {xmsp xmip xmsu xmepg xmsd xmin xmend}
set feedback_row {xmsn xmfb xmf}
set cap_row      {xcd1 xcd2}

set ports  {VDD VSS ENI ENB IBASE ISEG0 ISEG1 ISEG2 ISEG3 ICASC SUG}
set probes {D T PIN PCB}

# ports that leave from a track, between main units k and k + 1; ISEG0's
# unit stands right of the centre, so its port moves left
set port_gap {SUG 0 ENI 1 ISEG0 3 ENB 8}

set gap          1.4
set rail_width   1.2
set track_pitch  0.7
set m3_pitch     0.7

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# xmpt1 has xmct1 under it, and so on
proc cascode_of {name} {
    return [expr {$name eq "dmirror" ? "dcasc" : [string map {xmp xmc} $name]}]
}

proc cell_of {name side} {
    lassign $::device($name) model w l nf
    return [mos_cell $model $w $l $side $nf]
}

proc shape_of {name side} {
    return $::geometry([cell_of $name $side])
}

proc bound {shape index} {
    return [lindex [dict get $shape bounds] $index]
}

# every cell is generated here, before the top cell is loaded
set unit_shape    [shape_of xmpi top]
set casc_shape    [shape_of xmci bottom]
set ztc_shape     [shape_of xmhi top]
set fb_shape      [shape_of xmf top]
set cap_shape     [shape_of xcd1 top]
set bias_shape    [shape_of xmpb bottom]
foreach name {xmsp xmip xmsu xmepg xmsd xmin xmend} {shape_of $name top}
set deg_cell      [res_cell 0p69 0.69 50 [llength $array_main]]
set deg_left_cell [res_cell 0p69 0.69 50 [llength $array_left]]
set string_cell   [res_cell 1p41 1.41 $string_l [expr {$string_count + 2}]]
set rf_cell       [res_cell 0p35 0.35 $rf_l [expr {3 * $rf_segments}]]

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# Every m3 column and m2 run is kept with its net, and two nets closer than
# the metal pitch stop the script.

set columns {}
set runs {}

proc column {net x y0 y1} {
    set half [expr {$::m3_width / 2}]
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    lappend ::columns [list $net $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

proc run {net y x0 x1 {width 0.4}} {
    set half [expr {$width / 2}]
    rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    lappend ::runs [list $net $y [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
}

# m2 track over the given columns
proc track_run {net y xs} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    run $net $y $x0 $x1
    return [list $x0 $x1]
}

# m3 from a stack on FROM (li, m1 or m2) to a stack down to TO
proc riser {net x y0 from y1 to} {
    if {$from ne "m3"} {stack $x $y0 $from m3}
    if {$to eq "m2"} {
        via2 $x $y1
    } elseif {$to ne "m3"} {
        stack $x $y1 $to m3
    }
    if {$from ne "m3"} {lappend ::runs [list $net $y0 [expr {$x - 0.2}] [expr {$x + 0.2}]]}
    if {$to ne "m3"} {lappend ::runs [list $net $y1 [expr {$x - 0.2}] [expr {$x + 0.2}]]}
    column $net $x $y0 $y1
}

proc check_spacing {} {
    foreach {list pitch} [list $::columns $::m3_pitch $::runs $::track_pitch] {
        foreach a $list {
            foreach b $list {
                lassign $a net_a pa a0 a1
                lassign $b net_b pb b0 b1
                if {$net_a eq $net_b || $pa > $pb} continue
                if {$pb - $pa < $pitch - 0.001 && min($a1, $b1) + 0.35 > max($a0, $b0)} {
                    error "$net_a at [on_grid $pa] and $net_b at [on_grid $pb] are too close"
                }
            }
        }
    }
}

proc tie {x y0 y1} {
    rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc bar {y x0 x1} {
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

proc name_at {net layer x y} {
    area $x $y $x $y
    label $net c $layer
}

# m1 strap over a ring column or between rings, contacted at both ends
proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    mcon $x $y0
    mcon $x $y1
}

# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------
# x = 0 at the left edge, y = 0 at the bottom edge. The bottom band's cells
# stand 0.4 um up, so that the VSS rail on their rings clears the heads.

set band_bottom 0.4
set unit_pitch  [expr {-2 * [dict get $unit_shape ring_left]}]

# x of segment J of an array centred at CX, and its heads' spans at CY
proc res_x {cell cx j} {
    set shape $::geometry($cell)
    return [expr {$cx + [dict get $shape first] + $j * [dict get $shape pitch]}]
}

proc res_heads {cell cy} {
    foreach end {top bottom} {
        lassign [dict get $::geometry($cell) head_$end] low high
        lappend heads $end [list [expr {$cy + $low}] [expr {$cy + $high}]]
    }
    return $heads
}

# bottom band: string, feedback degeneration, C_D
set string_shape $geometry($string_cell)
set rf_shape     $geometry($rf_cell)
set string_cx    [expr {-[bound $string_shape 0]}]
set string_cy    [expr {$band_bottom - [bound $string_shape 1]}]
set string_top   [expr {$string_cy + [bound $string_shape 3]}]
set rf_cx        [expr {$string_cx + [bound $string_shape 2] + 0.5 - [bound $rf_shape 0]}]
set rf_cy        [expr {$band_bottom - [bound $rf_shape 1]}]
set cap_pitch    [expr {-2 * [dict get $cap_shape ring_left]}]
set cap_cx       [expr {$rf_cx + [bound $rf_shape 2] + 0.5 - [bound $cap_shape 0]}]
set cap_cy       [expr {$band_bottom - [bound $cap_shape 1]}]
set cell_right   [expr {$cap_cx + $cap_pitch + [bound $cap_shape 2]}]

# resistor columns on the string and on C_D
set deg_shape      $geometry($deg_cell)
set deg_left_shape $geometry($deg_left_cell)
set deg_cy         [expr {$string_top - [bound $deg_shape 1]}]
set cell_top       [expr {$deg_cy + [bound $deg_shape 3]}]
set deg_left_cx    [expr {-[bound $deg_left_shape 0]}]
set rail_top       [list [expr {$cell_top - $rail_width}] $cell_top]
set rail_bottom    [list 0 1.1]

# mirror row under the rail, its gate pads clear of it
set pad_rise   [dict get $unit_shape pad]
set unit_cy    [expr {[lindex $rail_top 0] - 0.3 - $pad_rise - 0.115}]
set left_x0    [expr {$deg_left_cx + [bound $deg_left_shape 2] + 0.5}]
for {set k 0} {$k < [llength $mirror_left]} {incr k} {
    set unit_x(left,$k) [expr {$left_x0 - [bound $unit_shape 0] + $k * $unit_pitch}]
}
set main_x0 [expr {$unit_x(left,1) + [bound $unit_shape 2] + $gap}]
for {set k 0} {$k < [llength $mirror_main]} {incr k} {
    set unit_x(main,$k) [expr {$main_x0 - [bound $unit_shape 0] + $k * $unit_pitch}]
}
set main_right [expr {$unit_x(main,12) + [bound $unit_shape 2]}]
set deg_cx     [expr {$main_right + 0.5 - [bound $deg_shape 0]}]
if {$deg_cx + [bound $deg_shape 2] > $cell_right} {
    set cell_right [expr {$deg_cx + [bound $deg_shape 2]}]
}

# cascodes abut the units, the two rings 0.53 um apart
set casc_cy   [expr {$unit_cy + [bound $unit_shape 1] - [bound $casc_shape 3]}]
set casc_pad  [expr {$casc_cy + [dict get $casc_shape pad]}]
set casc_low  [expr {$casc_cy + [bound $casc_shape 1]}]

# channel under the cascodes
set channel_nets {ISEG0 T D PIN IBASE}
set k 0
foreach net $channel_nets {
    set track($net) [expr {$casc_low - 0.6 - $k * $track_pitch}]
    incr k
}
set channel_low [expr {$track(IBASE) - 0.5}]

# ZTC pair under the channel
set ztc_pitch [expr {-2 * [dict get $ztc_shape ring_left]}]
set ztc_cy    [expr {$channel_low - [bound $ztc_shape 3]}]
set ztc_x0    [expr {$left_x0 + 0.5 - [bound $ztc_shape 0]}]

# start-up row over the string, top-aligned so that one supply bar runs on
# the top rings; drains drop to the tracks under it, gates rise to those
# over it
set k 0
foreach net {PIN D SUG X} {
    set lower($net) [expr {$string_top + 0.5 + $k * $track_pitch}]
    incr k
}
set row_height 0
foreach name [concat $startup_row $feedback_row] {
    set shape [shape_of $name top]
    set row_height [expr {max($row_height, [bound $shape 3] - [bound $shape 1])}]
}
set row_top [expr {$lower(X) + $track_pitch + 0.35 + $row_height}]
set k 0
foreach net {ENB X SUG ENI} {
    set upper($net) [expr {$row_top + $track_pitch + $k * $track_pitch}]
    incr k
}

# xmsn, xmfb and xmf over their arrays, the first source over its head
set fb_pitch [expr {-2 * [dict get $fb_shape ring_left]}]
set fb_cy    [expr {$row_top - [bound $fb_shape 3]}]
set fb_x0    [expr {[res_x $rf_cell $rf_cx [expr {$rf_segments - 1}]] - [dict get $fb_shape left]}]
set x [expr {$fb_x0 + [bound $fb_shape 0] - $gap}]
foreach name [lreverse $startup_row] {
    set shape [shape_of $name top]
    set startup_x($name) [expr {$x - [bound $shape 2]}]
    set startup_y($name) [expr {$row_top - [bound $shape 3]}]
    set x [expr {$startup_x($name) + [bound $shape 0] - $gap}]
}

# cascode-bias diode under xrcb, its source below the segment
set bias_x [expr {[res_x $deg_cell $deg_cx 1] - [dict get $bias_shape right]}]
set bias_y [expr {$string_top - 0.5 - [bound $bias_shape 3]}]

# ------------------------------------------------------------------------------
# Devices placed
# ------------------------------------------------------------------------------

load $top

place $string_cell string $string_cx $string_cy
place $rf_cell rf $rf_cx $rf_cy
place $deg_cell degeneration $deg_cx $deg_cy
place $deg_left_cell degeneration_left $deg_left_cx $deg_cy
for {set k 0} {$k < 2} {incr k} {
    place [cell_of [lindex $cap_row $k] top] [lindex $cap_row $k] [expr {$cap_cx + $k * $cap_pitch}] $cap_cy
}

set placed {}
proc place_unique {cell name x y} {
    set id $name
    for {set n 2} {$id in $::placed} {incr n} {set id ${name}_$n}
    lappend ::placed $id
    place $cell $id $x $y
}

foreach group {left main} names [list $mirror_left $mirror_main] {
    for {set k 0} {$k < [llength $names]} {incr k} {
        set name [lindex $names $k]
        set cascode [cascode_of $name]
        place_unique [cell_of $name top] $name $unit_x($group,$k) $unit_cy
        place_unique [cell_of $cascode bottom] $cascode $unit_x($group,$k) $casc_cy
    }
}

for {set k 0} {$k < [llength $ztc_row]} {incr k} {
    set name [lindex $ztc_row $k]
    set ztc_x($k) [expr {$ztc_x0 + $k * $ztc_pitch}]
    place_unique [cell_of $name top] $name $ztc_x($k) $ztc_cy
}

for {set k 0} {$k < [llength $feedback_row]} {incr k} {
    set name [lindex $feedback_row $k]
    set fb_x($k) [expr {$fb_x0 + $k * $fb_pitch}]
    place_unique [cell_of $name top] $name $fb_x($k) $fb_cy
}
foreach name $startup_row {
    place [cell_of $name top] $name $startup_x($name) $startup_y($name)
}
place [cell_of xmpb bottom] xmpb $bias_x $bias_y

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

rect m1 0 [lindex $rail_top 0] $cell_right [lindex $rail_top 1]
rect m1 0 [lindex $rail_bottom 0] $cell_right [lindex $rail_bottom 1]
set rail_y(VDD) [expr {([lindex $rail_top 0] + [lindex $rail_top 1]) / 2}]
set rail_y(VSS) [expr {([lindex $rail_bottom 0] + [lindex $rail_bottom 1]) / 2}]

# ------------------------------------------------------------------------------
# Mirror units
# ------------------------------------------------------------------------------
# Even strips are the unit's left net, odd strips its right net. The source
# tracks cross the row between the drain bar and the gate pads.

set strip_pitch [dict get $unit_shape pitch]
set strip_first [dict get $unit_shape left]
set unit_nf     [lindex $device(xmpi) 3]
set unit_w      [lindex $device(xmpi) 1]
set pad_y       [expr {$unit_cy + $pad_rise}]
set pad_reach   [expr {($unit_nf - 1) * $strip_pitch / 2 + 0.155}]
set drain_y     [expr {$unit_cy - $unit_w / 2 + 0.3}]
set unit_ring_top    [expr {$unit_cy + [dict get $unit_shape ring_top]}]
set unit_ring_bottom [expr {$unit_cy + [dict get $unit_shape ring_bottom]}]
set casc_ring_top    [expr {$casc_cy + [dict get $casc_shape ring_top]}]
set casc_ring_bottom [expr {$casc_cy + [dict get $casc_shape ring_bottom]}]
set casc_strip  [dict get $casc_shape right]
set casc_pad_reach [expr {[lindex $device(xmci) 2] / 2.0 - 0.02}]
set source_via  [expr {$casc_cy + 3.3}]
set output_via  [expr {$casc_cy + 2.0}]
set channel_via [expr {$casc_cy - 3.0}]

proc strip_x {cx i} {
    return [expr {$cx + $::strip_first + $i * $::strip_pitch}]
}

# source track of each unit, the upper trim pair on their own
set k 0
foreach name [lrange $mirror_main 1 end-1] {
    set source_track($name) [expr {$unit_cy - 5.0 + $k * 0.6}]
    incr k
}
set k 0
foreach name $mirror_left {
    set source_track($name) [expr {$unit_cy - 5.0 + $k * 0.6}]
    incr k
}

foreach group {left main} names [list $mirror_left $mirror_main] {
    set active {}
    for {set k 0} {$k < [llength $names]} {incr k} {
        set name [lindex $names $k]
        set cx $unit_x($group,$k)
        set cascode [cascode_of $name]
        lassign $device($name) model w l nf source gate drain
        mcon $cx $unit_ring_top

        # dummies: every strip and gate on the ring
        if {$source eq "VDD"} {
            for {set i 0} {$i <= $nf} {incr i} {tie [strip_x $cx $i] $unit_ring_bottom $unit_cy}
            for {set i 0} {$i < $nf} {incr i} {
                tie [expr {[strip_x $cx $i] + $strip_pitch / 2}] $pad_y $unit_ring_top
            }
            bar $pad_y [expr {$cx - $pad_reach}] [expr {$cx + $pad_reach}]
        } else {
            lappend active $cx
            for {set i 0} {$i <= $nf} {incr i 2} {via1 [strip_x $cx $i] $source_track($name) y}
            for {set i 1} {$i <= $nf} {incr i 2} {via1 [strip_x $cx $i] $drain_y y}
            rect m2 [expr {[strip_x $cx 1] - 0.13}] [expr {$drain_y - 0.16}] \
                [expr {[strip_x $cx [expr {$nf - 1}]] + 0.13}] [expr {$drain_y + 0.16}]
        }

        # cascode: ring joined to the unit's ring, source up to the drain bar
        set ring_left [dict get $casc_shape ring_left]
        foreach x [list [expr {$cx + $ring_left}] [expr {$cx - $ring_left}]] {
            tie $x $casc_ring_top $unit_ring_bottom
        }
        lassign $device($cascode) model w l nf casc_source casc_gate casc_drain
        set x_source [expr {$cx - $casc_strip}]
        set x_drain  [expr {$cx + $casc_strip}]
        if {$casc_source eq "VDD"} {
            foreach x [list $x_source $x_drain] {tie $x $casc_cy $casc_ring_top}
            tie $cx $casc_ring_bottom $casc_pad
            rect m1 [expr {$cx - 0.16}] [expr {$casc_pad - 0.13}] [expr {$cx + 0.16}] [expr {$casc_pad + 0.13}]
            continue
        }
        via1 $x_source $source_via y
        rect m2 [expr {$x_source - 0.13}] $source_via [expr {$x_source + 0.13}] $drain_y

        # drain: down to its channel track, up to its port, or both
        set reach {}
        if {$casc_drain in $channel_nets} {lappend reach $track($casc_drain)}
        if {$casc_drain in $ports && ![info exists port_x($casc_drain)] && ![dict exists $port_gap $casc_drain]} {
            set port_x($casc_drain) $x_drain
            lappend reach $cell_top
            if {$casc_drain in {IBASE ICASC}} {lappend reach 0}
        }
        if {$casc_drain eq "PIN"} {lappend reach $pad_y}
        set via [expr {[llength $reach] == 1 && [lindex $reach 0] == $cell_top ? $output_via : $channel_via}]
        stack $x_drain $via m1 m3
        lappend runs [list $casc_drain $via [expr {$x_drain - 0.2}] [expr {$x_drain + 0.2}]]
        set low  [tcl::mathfunc::min $via {*}$reach]
        set high [tcl::mathfunc::max $via {*}$reach]
        column $casc_drain $x_drain $low $high
        if {$casc_drain in $channel_nets} {
            via2 $x_drain $track($casc_drain)
            lappend reach_x($casc_drain) $x_drain
        }
        if {$casc_drain eq "PIN"} {stack $x_drain $pad_y m1 m3 x}
    }

    # PIN on the active gate pads, PCB on the active cascode pads
    set x0 [expr {[lindex $active 0] - $pad_reach}]
    set x1 [expr {[lindex $active end] + $pad_reach}]
    bar $pad_y $x0 $x1
    set pin_bar($group) [list $x0 $x1]
    set x0 [expr {[lindex $active 0] - $casc_pad_reach}]
    set x1 [expr {[lindex $active end] + $casc_pad_reach}]
    bar $casc_pad $x0 $x1
    set pcb_bar($group) [list $x0 $x1]
}

# the trim pair's bars join the main ones in m2 over the dummy's pads
foreach {net y bars} [list PIN $pad_y pin_bar PCB $casc_pad pcb_bar] {
    set x0 [expr {[lindex [set ${bars}(left)] 1] - 0.2}]
    set x1 [expr {[lindex [set ${bars}(main)] 0] + 0.2}]
    via1 $x0 $y x
    via1 $x1 $y x
    run $net $y [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] 0.26
}

# ------------------------------------------------------------------------------
# Source resistors
# ------------------------------------------------------------------------------
# VDD heads under the rail. Each source climbs its own segment in m1 to
# its unit's track; xrcb's goes down to the diode. The dummies' top heads
# meet the rail too, so the dummies are shorted to VDD over their length.

foreach {name net} $degeneration {set resistor_net($name) $net}
foreach name [concat $mirror_left $mirror_main] {
    set unit_of([lindex $device($name) 4]) $name
}

foreach cell [list $deg_left_cell $deg_cell] cx [list $deg_left_cx $deg_cx] \
        order [list $array_left $array_main] {
    array set heads [res_heads $cell $deg_cy]
    set top_high   [lindex $heads(top) 1]
    set bottom_low [lindex $heads(bottom) 0]
    for {set j 0} {$j < [llength $order]} {incr j} {
        set x [res_x $cell $cx $j]
        set name [lindex $order $j]
        if {$name eq "dummy"} {
            rect m1 [expr {$x - 0.2}] [expr {$bottom_low + 0.1}] [expr {$x + 0.2}] [lindex $rail_top 0]
            continue
        }
        rect m1 [expr {$x - 0.2}] [expr {$top_high - 0.5}] [expr {$x + 0.2}] [lindex $rail_top 0]
        set net $resistor_net($name)
        if {$net eq "PSCB"} {
            set pscb_y $bottom_low
            continue
        }
        set owner $unit_of($net)
        set y $source_track($owner)
        rect m1 [expr {$x - 0.2}] [expr {$bottom_low + 0.1}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via1 $x $y y
        set group [expr {$owner in $mirror_left ? "left" : "main"}]
        set k [lsearch [set mirror_$group] $owner]
        set strips [list [strip_x $unit_x($group,$k) 0] [strip_x $unit_x($group,$k) $unit_nf]]
        set x0 [tcl::mathfunc::min $x {*}$strips]
        set x1 [tcl::mathfunc::max $x {*}$strips]
        rect m2 [expr {$x0 - 0.13}] [expr {$y - 0.2}] [expr {$x1 + 0.13}] [expr {$y + 0.2}]
    }
}

# rings: the left array on the string's ring, the main one strapped to C_D's
set shape $geometry($deg_left_cell)
set ring_bottom [expr {$deg_cy + [dict get $shape ring_bottom]}]
set string_ring_top [expr {$string_cy + [dict get $string_shape ring_top]}]
foreach x [list [expr {$deg_left_cx + [dict get $shape ring_left]}] [expr {$deg_left_cx - [dict get $shape ring_left]}]] {
    tie $x $string_ring_top $ring_bottom
}
set shape $geometry($deg_cell)
set cap_ring_top [expr {$cap_cy + [dict get $cap_shape ring_top]}]
strap [expr {$deg_cx - [dict get $shape ring_left]}] $cap_ring_top [expr {$deg_cy + [dict get $shape ring_bottom]}]

# ------------------------------------------------------------------------------
# Cascode-bias diode
# ------------------------------------------------------------------------------

set bias_pad    [expr {$bias_y + [dict get $bias_shape pad]}]
set bias_drain  [expr {$bias_x + [dict get $bias_shape left]}]
set bias_source [expr {$bias_x + [dict get $bias_shape right]}]
set bias_strip  [expr {$bias_y + 0.155}]
rect m1 [expr {$bias_source - 0.115}] $bias_strip [expr {$bias_source + 0.115}] [expr {$pscb_y + 0.3}]
rect m1 [expr {$bias_drain - 0.115}] [expr {$bias_pad - 0.115}] [expr {$bias_x + 0.3}] $bias_strip

# PCB rises beside the dummy cascode and reaches the bar's end in m2
riser PCB $bias_drain $bias_strip m1 $casc_pad m2
set x [expr {[lindex $pcb_bar(main) 1] + 1.2}]
rect m1 [lindex $pcb_bar(main) 1] [expr {$casc_pad - 0.115}] $x [expr {$casc_pad + 0.115}]
via1 $x $casc_pad x
run PCB $casc_pad [expr {$x - 0.16}] [expr {$bias_drain + 0.14}] 0.26

# body from the rail over the array
set x [expr {$bias_x - [dict get $bias_shape ring_left]}]
riser VDD $x $bias_y li $rail_y(VDD) m1

# ------------------------------------------------------------------------------
# ZTC pair
# ------------------------------------------------------------------------------

set ztc_pad    [expr {$ztc_cy + [dict get $ztc_shape pad]}]
set ztc_strip  [expr {$ztc_cy - 0.155}]
set ztc_ring_top    [expr {$ztc_cy + [dict get $ztc_shape ring_top]}]
set ztc_ring_bottom [expr {$ztc_cy + [dict get $ztc_shape ring_bottom]}]
set ztc_d {}
for {set k 0} {$k < [llength $ztc_row]} {incr k} {
    set name [lindex $ztc_row $k]
    lassign $device($name) model w l nf left gate right
    set cx $ztc_x($k)
    foreach net [list $left $right] x [list [expr {$cx + [dict get $ztc_shape left]}] [expr {$cx + [dict get $ztc_shape right]}]] {
        if {$net eq "VSS"} {
            tie $x $ztc_ring_bottom $ztc_cy
        } else {
            lappend ztc_d $x
        }
    }
    if {$gate eq "VSS"} {
        tie $cx $ztc_pad $ztc_ring_top
    } else {
        set ztc_gate($gate) $cx
    }
}

# the pair's drains face each other across the shared ring column
set x0 [tcl::mathfunc::min {*}$ztc_d]
set x1 [tcl::mathfunc::max {*}$ztc_d]
rect m1 [expr {$x0 - 0.115}] [expr {$ztc_strip - 0.2}] [expr {$x1 + 0.115}] [expr {$ztc_strip + 0.2}]
set x [expr {($x0 + $x1) / 2}]
riser D $x $ztc_strip m1 $track(D) m2
lappend reach_x(D) $x
riser T $ztc_gate(T) $ztc_pad m1 $track(T) m2
lappend reach_x(T) $ztc_gate(T)

strap [expr {$ztc_x(0) + [dict get $ztc_shape ring_left]}] $string_ring_top $ztc_ring_bottom

# ------------------------------------------------------------------------------
# String
# ------------------------------------------------------------------------------
# T at the right end, so that it rises beside the ZTC pair. Node k joins
# segments k and k + 1 at the bottom for odd k, at the top for even k.

array set string_head [res_heads $string_cell $string_cy]
set string_ring(top) $string_ring_top
set string_ring(bottom) [expr {$string_cy + [dict get $string_shape ring_bottom]}]

# segment r from the right, 1 to 20, with the dummies at 0 and 21
proc string_x {r} {
    return [res_x $::string_cell $::string_cx [expr {$::string_count + 1 - $r}]]
}

for {set k 1} {$k < $string_count} {incr k} {
    set end [expr {$k % 2 ? "bottom" : "top"}]
    lassign $string_head($end) low high
    set x0 [string_x [expr {$k + 1}]]
    set x1 [string_x $k]
    rect m1 $x0 $low $x1 $high
    set net S[expr {$string_count - $k}]
    set node_x($net) [expr {($x0 + $x1) / 2}]
    name_at $net m1 $node_x($net) [expr {($low + $high) / 2}]
}
foreach r [list 0 [expr {$string_count + 1}]] {
    set x [string_x $r]
    tie $x [lindex $string_head(top) 0] $string_ring(top)
    tie $x $string_ring(bottom) [lindex $string_head(bottom) 1]
}

# last node to VSS over the ring, strapped to the rail on the left column
lassign $string_head(top) low high
set x [string_x $string_count]
set ring_x [expr {$string_cx + [dict get $string_shape ring_left]}]
rect m1 [expr {$ring_x - 0.15}] $low [expr {$x + 0.3}] [expr {$string_ring(top) + 0.15}]
strap $ring_x $string_ring(bottom) $string_ring(top)
for {set x [expr {$ring_x + 2.0}]} {$x < 2 * $string_cx - $ring_x - 1.0} {set x [expr {$x + 4.0}]} {
    mcon $x $string_ring(bottom)
}

set string_node_y [expr {([lindex $string_head(top) 0] + [lindex $string_head(top) 1]) / 2}]
riser T [string_x 1] $string_node_y m1 $track(T) m2
lappend reach_x(T) [string_x 1]

# S10 to the low device's gate, over in m2 where the middle band is empty
set net S$low_tap
set x_gate [expr {$ztc_gate($net) - 6.0}]
set jog_y  [expr {($upper(ENI) + $ztc_ring_bottom) / 2}]
riser $net $node_x($net) $string_node_y m1 $jog_y m2
riser $net $x_gate $jog_y m2 $ztc_pad m1
run $net $jog_y [expr {$node_x($net) - 0.2}] [expr {$x_gate + 0.2}]

# ------------------------------------------------------------------------------
# C_D
# ------------------------------------------------------------------------------
# Plates on the ring and in m1 down to the rail, gates on one bar

set cap_pad   [expr {$cap_cy + [dict get $cap_shape pad]}]
set cap_reach [expr {[lindex $device(xcd1) 2] / 2.0 - 0.02}]
set cap_ring_bottom [expr {$cap_cy + [dict get $cap_shape ring_bottom]}]
set cap_strip [expr {$cap_cy - [lindex $device(xcd1) 1] / 2.0}]
for {set k 0} {$k < 2} {incr k} {
    set cx [expr {$cap_cx + $k * $cap_pitch}]
    foreach side {left right} {
        set x [expr {$cx + [dict get $cap_shape $side]}]
        tie $x $cap_ring_bottom $cap_cy
        rect m1 [expr {$x - 0.115}] [lindex $rail_bottom 1] [expr {$x + 0.115}] [expr {$cap_strip + 0.5}]
    }
    mcon $cx $cap_ring_bottom
}
bar $cap_pad [expr {$cap_cx - $cap_reach}] [expr {$cap_cx + $cap_pitch + $cap_reach}]

# ------------------------------------------------------------------------------
# Feedback degeneration
# ------------------------------------------------------------------------------
# Three chains of six segments, in the order of xmsn, xmfb and xmf above
# them. A chain starts at the top of its right segment and ends on VSS at
# the top of its left one, tied to an m1 bar on the ring and the ring's
# columns to the rail.

array set rf_head [res_heads $rf_cell $rf_cy]
set rf_ring_top    [expr {$rf_cy + [dict get $rf_shape ring_top]}]
set rf_ring_bottom [expr {$rf_cy + [dict get $rf_shape ring_bottom]}]
set rf_ring_left   [expr {$rf_cx + [dict get $rf_shape ring_left]}]
set rf_ring_right  [expr {$rf_cx - [dict get $rf_shape ring_left]}]

rect m1 [expr {$rf_ring_left - 0.15}] [expr {$rf_ring_top - 0.15}] [expr {$rf_ring_right + 0.15}] [expr {$rf_ring_top + 0.15}]
foreach x [list $rf_ring_left $rf_ring_right] {strap $x $rf_ring_bottom $rf_ring_top}
for {set x [expr {$rf_ring_left + 2.0}]} {$x < $rf_ring_right - 1.0} {set x [expr {$x + 4.0}]} {
    mcon $x $rf_ring_bottom
    mcon $x $rf_ring_top
}

for {set c 0} {$c < [llength $feedback_row]} {incr c} {
    set net [lindex $device([lindex $feedback_row $c]) 4]
    set first [expr {$c * $rf_segments + $rf_segments - 1}]
    for {set m 1} {$m < $rf_segments} {incr m} {
        set end [expr {$m % 2 ? "bottom" : "top"}]
        lassign $rf_head($end) low high
        set x0 [res_x $rf_cell $rf_cx [expr {$first - $m}]]
        set x1 [res_x $rf_cell $rf_cx [expr {$first - $m + 1}]]
        rect m1 $x0 $low $x1 $high
        name_at $net$m m1 [expr {($x0 + $x1) / 2}] [expr {($low + $high) / 2}]
    }
    set x [res_x $rf_cell $rf_cx [expr {$first - $rf_segments + 1}]]
    rect m1 [expr {$x - 0.15}] [lindex $rf_head(top) 1] [expr {$x + 0.15}] $rf_ring_top
    set rf_start($net) [res_x $rf_cell $rf_cx $first]
}

# ------------------------------------------------------------------------------
# Feedback devices and start-up
# ------------------------------------------------------------------------------
# Gates rise to the tracks over the row. Drains of the small devices leave
# in m1 under their rings and drop to the tracks below, which keeps them
# clear of the gate stacks; the supply bars run on the top rings.

set fb_pad   [expr {$fb_cy + [dict get $fb_shape pad]}]
set fb_strip [expr {$fb_cy - 0.155}]
set fb_reach [expr {[lindex $device(xmf) 2] / 2.0 - 0.02}]
set jog_low  [expr {([lindex $rf_head(top) 0] + [lindex $rf_head(top) 1]) / 2 - 0.3}]
for {set k 0} {$k < [llength $feedback_row]} {incr k} {
    lassign $device([lindex $feedback_row $k]) model w l nf source gate drain
    set cx $fb_x($k)
    set x_source [expr {$cx + [dict get $fb_shape left]}]
    set x_drain  [expr {$cx + [dict get $fb_shape right]}]

    # source over to its chain's first head, under the ring bar
    riser $source $x_source $fb_strip m1 $jog_low m2
    set x $rf_start($source)
    via1 $x $jog_low y
    run $source $jog_low [expr {min($x, $x_source) - 0.2}] [expr {max($x, $x_source) + 0.2}] 0.32

    switch $drain {
        PIN     {riser PIN $x_drain $fb_strip m1 $track(PIN) m2; lappend reach_x(PIN) $x_drain}
        PCB     {riser PCB $x_drain $fb_strip m1 $casc_pad m1}
        default {riser $drain $x_drain $fb_strip m1 $upper($drain) m2; lappend upper_x($drain) $x_drain}
    }
}
bar $fb_pad [expr {$fb_x(0) - $fb_reach}] [expr {$fb_x(2) + $fb_reach}]
riser D $fb_x(1) $fb_pad m1 $track(D) m2
lappend reach_x(D) $fb_x(1)
set fb_ring_bottom [expr {$fb_cy + [dict get $fb_shape ring_bottom]}]
strap [expr {$fb_x(0) + [dict get $fb_shape ring_left]}] $rf_ring_top $fb_ring_bottom

foreach name $startup_row {
    lassign $device($name) model w l nf drain gate supply
    set shape [shape_of $name top]
    set cx $startup_x($name)
    set cy $startup_y($name)
    set ring_top    [expr {$cy + [dict get $shape ring_top]}]
    set ring_bottom [expr {$cy + [dict get $shape ring_bottom]}]
    set x_drain  [expr {$cx + [dict get $shape left]}]
    set x_supply [expr {$cx + [dict get $shape right]}]
    tie $x_supply $ring_bottom $cy
    lappend supply_x($supply) [expr {$cx + [bound $shape 0] + 0.3}] [expr {$cx + [bound $shape 2] - 0.3}]
    set supply_y($supply) $ring_top
    mcon $cx $ring_top

    # gate stack on the pad, drain out under the ring
    set pad [expr {$cy + [dict get $shape pad]}]
    set out [expr {$cy + [bound $shape 1] - 0.35}]
    rect m1 [expr {$x_drain - 0.115}] $out [expr {$x_drain + 0.115}] $cy
    riser $drain $x_drain $out m1 $lower($drain) m2
    lappend lower_x($drain) $x_drain
    # The stack sits 0.1 um above the pad, so that its m1 clears the strips.
    set y [expr {$pad + 0.1}]
    stack $cx $y m1 m3 x
    lappend runs [list $gate $y [expr {$cx - 0.2}] [expr {$cx + 0.2}]]
    riser $gate $cx $y m3 $upper($gate) m2
    lappend upper_x($gate) $cx
}

# supply bars on the top rings, the pfets' and the nfets' apart in one line:
# VDD from the rail, VSS down to the feedback array's ring bar
foreach net {VDD VSS} {
    set x0 [tcl::mathfunc::min {*}$supply_x($net)]
    set x1 [tcl::mathfunc::max {*}$supply_x($net)]
    rect m1 $x0 [expr {$supply_y($net) - 0.12}] $x1 [expr {$supply_y($net) + 0.12}]
    set supply_span($net) [list $x0 $x1]
}
set vdd_x [expr {($unit_x(left,1) + $unit_x(main,0)) / 2}]
riser VDD $vdd_x $supply_y(VDD) m1 $rail_y(VDD) m1
set x [expr {[lindex $supply_span(VSS) 1] + 0.6}]
rect m1 [lindex $supply_span(VSS) 1] [expr {$supply_y(VSS) - 0.12}] [expr {$x + 0.15}] [expr {$supply_y(VSS) + 0.12}]
rect m1 [expr {$x - 0.15}] $rf_ring_top [expr {$x + 0.15}] $supply_y(VSS)

# ------------------------------------------------------------------------------
# Start-up tracks
# ------------------------------------------------------------------------------
# Links between the tracks under and over the row pass in the gaps between
# its devices, and the ports leave for the top edge between cascodes.

for {set k 0} {$k < [llength $startup_row] - 1} {incr k} {
    set name [lindex $startup_row $k]
    lappend row_gaps [expr {$startup_x($name) + [bound [shape_of $name top] 2] + $gap / 2}]
}
proc between {k} {return [expr {$::unit_x(main,$k) - [dict get $::unit_shape ring_left]}]}

# X and SUG after xmsp and xmip, PIN after xmepg
lassign $row_gaps x_link x_sug
riser X $x_link $lower(X) m2 $upper(X) m2
lappend lower_x(X) $x_link
lappend upper_x(X) $x_link
riser SUG $x_sug $lower(SUG) m2 $upper(SUG) m2
lappend lower_x(SUG) $x_sug
lappend upper_x(SUG) $x_sug
set x [lindex $row_gaps 3]
riser PIN $x $lower(PIN) m2 $track(PIN) m2
lappend lower_x(PIN) $x
lappend reach_x(PIN) $x

# C_D's gates rise past the start-up tracks to D
set x [expr {$fb_x(2) - [dict get $fb_shape ring_left] + 4.0}]
riser D $x $cap_pad m1 $track(D) m2
via2 $x $lower(D)
lappend lower_x(D) $x
lappend reach_x(D) $x

dict for {net k} $port_gap {
    set x [between $k]
    if {$net in $channel_nets} {
        riser $net $x $track($net) m2 $cell_top m3
        lappend reach_x($net) $x
    } else {
        riser $net $x $upper($net) m2 $cell_top m3
        lappend upper_x($net) $x
    }
    set port_x($net) $x
}

foreach net {PIN D SUG X} {track_run $net $lower($net) $lower_x($net)}
foreach net {ENB X SUG ENI} {track_run $net $upper($net) $upper_x($net)}
foreach net $channel_nets {
    set span($net) [track_run $net $track($net) $reach_x($net)]
}

check_spacing

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------

set label_at(VDD) [list m1 1.0 $rail_y(VDD)]
set label_at(VSS) [list m1 1.0 $rail_y(VSS)]
foreach net [lrange $ports 2 end] {
    set label_at($net) [list m3 $port_x($net) [expr {$cell_top - 0.3}]]
}
foreach net {D T PIN} {
    set label_at($net) [list m2 [expr {[lindex $span($net) 0] + 0.05}] $track($net)]
}
set label_at(PCB) [list m1 [expr {[lindex $pcb_bar(main) 0] + 0.8}] $casc_pad]

foreach net [concat $ports $probes] {
    name_at $net {*}$label_at($net)
    if {$net in $ports} {port make}
}

finish
quit -noprompt
