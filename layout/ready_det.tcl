# ------------------------------------------------------------------------------
# ready_det.tcl  Layout of the ready detector, Magic batch script
# ------------------------------------------------------------------------------

set top ready_det
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

#            name    model  w     l     left   gate   right  gate_side
set devices {
             xclag   nfet   6.5   13    VSS    RG     VSS    top
             xmreps  nfet   7.9   8.6   VSS    RG     XR     top
             xmths   nfet   7.9   8.6   VSS    NGATE  XT     bottom
             xmthc   nfet   2.8   1     XT     NCASC  TD     top
             xmrepc  nfet   2.8   1     XR     NCASC  CMP    bottom
             xmrst   nfet   0.7   1.0   RG     ENB    VSS    bottom
             xmtd    pfet   20    2     VDD    TD     TD     bottom
             xmto    pfet   18    2     VDD    TD     CMP    bottom
             xmtu    pfet   0.42  0.5   TD     ENI    VDD    bottom
             xmpre   pfet   0.7   0.5   CMP    ENI    VDD    top
             xmp1    pfet   1.5   0.5   VDD    CMP    SP     bottom
             xmp2    pfet   1.5   0.5   READY  CMP    SP     top
             xmp3    pfet   0.7   0.5   VSS    READY  SP     bottom
             xmn3    nfet   0.7   0.5   VDD    READY  SN     top
             xmn2    nfet   0.7   0.5   READY  CMP    SN     bottom
             xmn1    nfet   0.7   0.5   VSS    CMP    SN     top
}

# lag resistor, 32 segments of 15 um in series (480 um)
set lag_segments 32
set lag_length   15

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# Each device cell is probed once more for the middle of its strips, which
# sits off the cell's centre by the gate pad.

foreach {name model w l left gate right side} $devices {
    set cell [mos_cell $model $w $l $side]
    set device_cell($name) $cell
    set gate_side($name) $side
    if {![info exists strip_span($cell)]} {
        load $cell
        lassign [dict get $geometry($cell) bounds] x0 y0 x1 y1
        set x [dict get $geometry($cell) left]
        lassign [extent m1 [expr {$x - 0.01}] $y0 [expr {$x + 0.01}] $y1] -> low -> high
        set strip_span($cell) [list $low $high]
    }
}
set lag_cell [res_cell 0p35 0.35 $lag_length $lag_segments]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Three zones from left to right, so that RG sits at the quiet end:
#  - the lag resistor, turned so that both of its ends face the next zone,
#    RG at the top and NGATE at the bottom;
#  - the RG zone: xclag along the top under RG's end, the replica sink
#    below it, the threshold sink at the bottom under NGATE's end, and the
#    cascodes and xmrst in a column at their right;
#  - the swinging zone: the threshold pfets, then the enable pull-ups and the
#    Schmitt inverter stacked in one column, gates facing where they share
#    a net.

set ring_gap   0.2
set res_gap    0.3
set well_gap   0.6
set pfet_gap   0.2
set column_gap 0.4
set port_reach 1.55

proc size {cell} {
    lassign [dict get $::geometry($cell) bounds] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# NAME's lower left corner at X Y
proc put {name x y} {
    lassign [dict get $::geometry($::device_cell($name)) bounds] x0 y0
    set ::centre($name) [list [expr {$x - $x0}] [expr {$y - $y0}]]
}

# absolute places of a placed device
proc at {name what} {
    lassign $::centre($name) cx cy
    set cell $::device_cell($name)
    set shape $::geometry($cell)
    lassign [dict get $shape bounds] x0 y0 x1 y1
    switch $what {
        x           {return $cx}
        y           {return $cy}
        x0          {return [expr {$cx + $x0}]}
        x1          {return [expr {$cx + $x1}]}
        y0          {return [expr {$cy + $y0}]}
        y1          {return [expr {$cy + $y1}]}
        left        {return [expr {$cx + [dict get $shape left]}]}
        right       {return [expr {$cx + [dict get $shape right]}]}
        pad         {return [expr {$cy + [dict get $shape pad]}]}
        strip       {return [expr {$cy + ([tcl::mathop::+ {*}$::strip_span($cell)]) / 2}]}
        strip_low   {return [expr {$cy + [lindex $::strip_span($cell) 0]}]}
        strip_high  {return [expr {$cy + [lindex $::strip_span($cell) 1]}]}
        ring_top    {return [expr {$cy + [dict get $shape ring_top]}]}
        ring_bottom {return [expr {$cy + [dict get $shape ring_bottom]}]}
        ring_left   {return [expr {$cx + [dict get $shape ring_left]}]}
        ring_right  {return [expr {$cx - [dict get $shape ring_left]}]}
    }
    error "no place $what"
}

# the resistor cell is turned by a quarter
lassign [size $lag_cell] lag_height lag_width
lassign [size $device_cell(xmreps)] sink_width sink_height
lassign [size $device_cell(xmrepc)] casc_width casc_height

# RG zone from the bottom, sinks and cascodes as the bank's unit cells
set zone [expr {$lag_width + $res_gap}]
put xmths  $zone 0
put xmreps $zone [expr {$sink_height + $ring_gap}]
put xclag  $zone [expr {2 * ($sink_height + $ring_gap)}]
set height [at xclag y1]

# cascodes beside their sinks, so that XT and XR run straight across
set column [expr {$zone + $sink_width + $ring_gap}]
put xmthc  $column [expr {$sink_height - $casc_height}]
put xmrepc $column [at xmreps y0]
put xmrst  $column [expr {[at xmrepc y1] + $ring_gap}]

# lag resistor, top aligned with xclag, so that RG's end meets its gate pad
set lag_x [expr {$lag_width / 2}]
set lag_y [expr {$height - $lag_height / 2}]

# threshold pfets, top aligned, so that their gate pads meet xmthc's drain
set x [expr {[at xclag x1] + $well_gap}]
lassign [size $device_cell(xmtd)] pfet_width tall_height
put xmtd $x [expr {$height - $tall_height}]
put xmto [expr {[at xmtd x1] + $pfet_gap}] [at xmtd y0]

# the stacked column, pfets from the top, nfets under the well's gap
set x [expr {[at xmto x1] + $column_gap}]
set y $height
foreach name {xmtu xmpre xmp1 xmp2 xmp3} {
    lassign [size $device_cell($name)] w h
    set y [expr {$y - $h}]
    put $name $x $y
    set y [expr {$y - $pfet_gap}]
}
set y [expr {$y + $pfet_gap - $well_gap}]
foreach name {xmn3 xmn2 xmn1} {
    lassign [size $device_cell($name)] w h
    set y [expr {$y - $h}]
    put $name $x $y
    set y [expr {$y - $ring_gap}]
}

load $top
foreach {name model w l left gate right side} $devices {
    place $device_cell($name) $name {*}$centre($name)
}
box 0 0 0 0
getcell $lag_cell 90 child 0 0 parent [on_grid $lag_x]um [on_grid $lag_y]um
identify xrlag

# one well over the pfets
rect nwell [at xmtd x0] [at xmtd y0] [at xmto x1] $height
rect nwell [at xmto x1] [at xmp3 y0] [at xmtu x1] $height

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

proc hbar {layer x0 x1 y {half 0.13}} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vbar {layer x y0 y1 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# strip to its ring row in li, on the side away from the gate
proc tie {name strip} {
    set ring [at $name [expr {$::gate_side($name) eq "top" ? "ring_bottom" : "ring_top"}]]
    set x [at $name $strip]
    rect locali [expr {$x - 0.085}] $ring [expr {$x + 0.085}] [at $name y]
}

# m1 strap between two ring rows at X, with a contact on each
proc strap {x y0 y1} {
    vbar m1 $x $y0 $y1 0.145
    mcon $x $y0
    mcon $x $y1
}

foreach {name model w l left gate right side} $devices {
    set bulk [expr {$model eq "pfet" ? "VDD" : "VSS"}]
    if {$left eq $bulk} {tie $name left}
    if {$right eq $bulk} {tie $name right}
}

# lag resistor heads
# Node k joins segments k - 1 and k, on the left for odd k and on the right
# for even k. Node 0 is RG and node 32 NGATE, both on the right.
set shape $geometry($lag_cell)
lassign [dict get $shape head_top] head_in head_out
set pitch [dict get $shape pitch]
set first_y [expr {$lag_y - [dict get $shape first]}]
for {set k 1} {$k < $lag_segments} {incr k} {
    set sign [expr {$k % 2 ? -1 : 1}]
    set y0 [expr {$first_y - ($k - 1) * $pitch}]
    set y1 [expr {$first_y - $k * $pitch}]
    rect m1 [expr {$lag_x + $sign * $head_in}] $y0 [expr {$lag_x + $sign * $head_out}] $y1
}
set lag_ring_x [expr {$lag_x + [dict get $shape ring_top]}]
set lag_end [expr {$lag_x + $head_out - 0.15}]

# RG and NGATE from the resistor's ends to the sink and xclag gate pads,
# jogging in the gap, past the end of the nearest strip
set jog [expr {($lag_width + [at xmths ring_left]) / 2}]
foreach {net name y} [list RG xclag $first_y \
                          NGATE xmths [expr {$first_y - ($lag_segments - 1) * $pitch}]] {
    set pad [at $name pad]
    hbar m1 $lag_end [expr {$jog + 0.15}] $y 0.125
    vbar m1 $jog [expr {min($y, $pad) - 0.115}] [expr {max($y, $pad) + 0.115}] 0.15
    hbar m1 [expr {$jog - 0.15}] [at $name x] $pad 0.115
}

# RG from xclag's pad down to the replica's gate, and across to xmrst's drain
# above the end of the replica's drain strip
vbar m1 [at xmreps x] [at xmreps pad] [at xclag pad] 0.15
set x [at xmrst left]
hbar m1 [at xmreps x] [expr {$x + 0.15}] [at xmreps pad] 0.115
vbar m1 $x [at xmrst strip] [at xmreps pad] 0.15

# XT and XR across the ring columns
foreach {sink cascode} {xmths xmthc xmreps xmrepc} {
    set y [at $cascode strip]
    hbar m1 [at $sink right] [at $cascode left] $y 0.145
}

# NCASC between the cascode gates, then down to its port
set x [at xmthc x]
vbar m1 $x [expr {[at xmthc pad] - 0.115}] [expr {[at xmrepc pad] + 0.115}] 0.15
set y [expr {([at xmthc pad] + [at xmrepc pad]) / 2}]
via1 $x $y y
vbar m2 $x 0 $y
set port_at(NCASC) [list m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5]

# TD along the threshold pfets' gates, from xmthc's drain
set y [at xmtd pad]
via1 [at xmthc right] $y y
via1 [at xmtd x] $y x
via1 [at xmto x] $y x
hbar m2 [at xmthc right] [at xmto x] $y
set low_end [expr {[at xmtd strip_low] + 0.16}]
via1 [at xmtd right] $low_end y
vbar m2 [at xmtd right] $y $low_end

# TD up to xmtu in m3, across the top of the threshold pfets
set y [at xmtu strip]
stack [at xmtu left] $y m1 m3
stack [at xmtd right] $y m1 m3
hbar m3 [at xmtd right] [at xmtu left] $y 0.2

# CMP in m3 from the replica cascode over the pfets to the column
set column_x [at xmtu x]
set y [at xmrepc strip]
stack [at xmrepc right] $y m1 m3
stack [at xmto right] $y m1 m3
via2 $column_x $y
hbar m3 [at xmrepc right] $column_x $y 0.2

# ENB in m3 from xmrst's gate to its port
set y [at xmrst pad]
via1 [at xmrst x] $y x
via2 [at xmrst x] $y
set port_x [expr {$column_x + $port_reach}]
hbar m3 [at xmrst x] $port_x $y 0.2
set port_at(ENB) [list m3 [expr {$port_x - 0.4}] [expr {$y - 0.2}] $port_x [expr {$y + 0.2}]]

# ------------------------------------------------------------------------------
# Column wires
# ------------------------------------------------------------------------------
# Strips leave the column sideways in m1. CMP runs down the middle in m2,
# SP and SN down the right ring column, READY beside the left one.

set inner_left  [at xmtu ring_left]
set inner_right [at xmtu ring_right]
set ready_x     [expr {$column_x - 1.45}]

# gates that face each other
foreach {upper lower} {xmtu xmpre xmp1 xmp2 xmp3 xmn3 xmn2 xmn1} {
    vbar m1 $column_x [expr {[at $lower pad] - 0.115}] [expr {[at $upper pad] + 0.115}] 0.115
}

# CMP down the middle, into xmpre's drain at the top
set low [expr {([at xmn2 pad] + [at xmn1 pad]) / 2}]
set high [at xmpre strip]
via1 $column_x $low y
via1 $column_x [expr {([at xmp1 pad] + [at xmp2 pad]) / 2}] y
via1 [at xmpre left] $high y
vbar m2 $column_x $low $high
rect m2 [expr {[at xmpre left] - 0.13}] [expr {$high - 0.16}] [expr {$column_x + 0.13}] [expr {$high + 0.16}]

# SP and SN
foreach {net names} {SP {xmp1 xmp2 xmp3} SN {xmn3 xmn2 xmn1}} {
    set ys {}
    foreach name $names {
        set y [at $name strip]
        hbar m1 [at $name right] [expr {$inner_right + 0.16}] $y
        via1 $inner_right $y y
        lappend ys $y
    }
    vbar m2 $inner_right [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# READY from both drains, both gates and its port
set gap_y [expr {([at xmn3 y1] + [at xmp3 y0]) / 2}]
foreach name {xmp2 xmn2} {
    set y [at $name strip]
    hbar m1 [expr {$ready_x - 0.16}] [at $name left] $y
    via1 $ready_x $y y
}
vbar m2 $ready_x [at xmn2 strip] [at xmp2 strip]
hbar m1 [expr {$ready_x - 0.16}] [expr {$port_x + 0.16}] $gap_y
via1 $ready_x $gap_y x
via1 $port_x $gap_y x
set port_at(READY) [list m2 [expr {$port_x - 0.16}] [expr {$gap_y - 0.13}] [expr {$port_x + 0.16}] [expr {$gap_y + 0.13}]]

# ENI from the facing gates of xmtu and xmpre
set y [expr {([at xmtu pad] + [at xmpre pad]) / 2}]
via1 $column_x $y x
hbar m2 $column_x $port_x $y
set port_at(ENI) [list m2 [expr {$port_x - 0.4}] [expr {$y - 0.13}] $port_x [expr {$y + 0.13}]]

# xmp3's source down to xmn3's ring
set y [at xmp3 strip]
hbar m1 $inner_left [at xmp3 left] $y
via1 $inner_left $y y
vbar m2 $inner_left [at xmn3 ring_top] $y
stack $inner_left [at xmn3 ring_top] li m2

# xmn3's source and xmp1's across to xmto's ring
set ring_x [at xmto ring_right]
foreach name {xmn3 xmp1} {
    set y [at $name strip]
    hbar m1 $ring_x [at $name left] $y
    mcon $ring_x $y
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# rings stacked in a column, joined across each gap
foreach {upper lower x} [list \
        xclag xmreps [at xmreps ring_left] \
        xmreps xmths [at xmths ring_left] \
        xclag xmrst [at xmrst ring_right] \
        xmrst xmrepc [at xmrepc ring_right] \
        xmrepc xmthc [at xmthc ring_right] \
        xmtu xmpre $inner_left \
        xmpre xmp1 $inner_left \
        xmp1 xmp2 $inner_left \
        xmp2 xmp3 $inner_left \
        xmn3 xmn2 $inner_left \
        xmn2 xmn1 $inner_left] {
    strap $x [at $lower ring_top] [at $upper ring_bottom]
}
set y [at xmto y]
hbar m1 [at xmtd ring_right] [at xmto ring_left] $y 0.145
mcon [at xmtd ring_right] $y
mcon [at xmto ring_left] $y

# VSS along the top, over the resistor's and xclag's rings
set y [at xclag ring_top]
set x0 [expr {$lag_x - [dict get $shape ring_top]}]
hbar m1 [expr {$x0 - 0.145}] [expr {[at xclag ring_right] + 0.145}] $y 0.115
foreach x [list $x0 $lag_ring_x [at xclag ring_left] [at xclag ring_right]] {mcon $x $y}

# VSS along the bottom, from the threshold sink to the column's nfets
set y [at xmths ring_bottom]
hbar m1 [expr {[at xmths ring_left] - 0.145}] [expr {$inner_left + 0.145}] $y 0.115
mcon [at xmths ring_left] $y
mcon [at xmths ring_right] $y
vbar m1 $inner_left $y [at xmn1 ring_bottom] 0.145
mcon $inner_left [at xmn1 ring_bottom]
set port_at(VSS) [list m1 [expr {$inner_left - 2}] [expr {$y - 0.115}] [expr {$inner_left - 1}] [expr {$y + 0.115}]]

# VDD along the top, over the pfets' rings
set y [at xmtd ring_top]
hbar m1 [expr {[at xmtd ring_left] - 0.145}] [expr {$inner_right + 0.145}] $y 0.115
foreach x [list [at xmtd ring_left] [at xmtd ring_right] $inner_left $inner_right] {mcon $x $y}
set port_at(VDD) [list m1 [expr {$inner_right - 1}] [expr {$y - 0.115}] $inner_right [expr {$y + 0.115}]]

# NGATE on its gate pad
set y [at xmths pad]
set port_at(NGATE) [list m1 [expr {[at xmths x] - 1}] [expr {$y - 0.115}] [at xmths x] [expr {$y + 0.115}]]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {VDD VSS ENI ENB NGATE NCASC READY} {
    labelled $net {*}$port_at($net) 1
}

finish
quit -noprompt
