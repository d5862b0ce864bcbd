# ------------------------------------------------------------------------------
# ztc_core.tcl  Layout of the ZTC core, Magic batch script
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes in um, every device one finger. Left and right are the two diffusion
# strips of a device, top and bottom the two heads of a resistor.

set low_tap      10
set low_count    1
set string_count 20
set string_l     23.65
set rf_segments  6
set rf_l         19.1

#            name    model  w     l     left   gate   right
set devices {
             xmhi    nfet   1.2   16    VSS    T      D
             xmlo    nfet   1.2   16    VSS    TAP    D
             xmf     nfet   1.2   4.5   PIN    D      SF
             xmfb    nfet   1.2   4.5   PCB    D      SFB
             xcd1    nfet   16    20    VSS    D      VSS
             xcd2    nfet   16    20    VSS    D      VSS
             xmpi    pfet   72    0.35  PXI    PIN    PSI
             xmci    pfet   8     1     PXI    PCB    PIN
             xmpb    pfet   2     3     PCB    PCB    PSCB
             xmpd    pfet   72    0.35  PXD    PIN    PSD
             xmcd    pfet   8     1     PXD    PCB    D
             xmpc    pfet   72    0.35  PXC    PIN    PSC
             xmcc    pfet   8     1     PXC    PCB    ICASC
             xmsn    nfet   1.2   4.5   X      D      SSN
             xmsp    pfet   0.42  12    X      ENB    VDD
             xmsd    nfet   0.42  0.5   X      ENB    VSS
             xmip    pfet   1     0.5   SUG    X      VDD
             xmin    nfet   0.5   0.5   SUG    X      VSS
             xmsu    pfet   1.26  2     D      SUG    VDD
             xmepg   pfet   0.42  0.15  PIN    ENI    VDD
             xmend   nfet   0.42  0.15  D      ENB    VSS
             xmpt1   pfet   72    0.35  PXT1   PIN    PST1
             xmct1   pfet   8     1     PXT1   PCB    T
             xmpt2   pfet   72    0.35  PXT2   PIN    PST2
             xmct2   pfet   8     1     PXT2   PCB    T
             xmpt3   pfet   72    0.35  PXT3   PIN    PST3
             xmct3   pfet   8     1     PXT3   PCB    T
             xmpt4   pfet   72    0.35  PXT4   PIN    PST4
             xmct4   pfet   8     1     PXT4   PCB    T
             xmpb1   pfet   72    0.35  PXB1   PIN    PSB1
             xmcb1   pfet   8     1     PXB1   PCB    IBASE
             xmpb2   pfet   72    0.35  PXB2   PIN    PSB2
             xmcb2   pfet   8     1     PXB2   PCB    ISEG0
             xmpb3   pfet   72    0.35  PXB3   PIN    PSB3
             xmcb3   pfet   8     1     PXB3   PCB    ISEG1
             xmpb4   pfet   72    0.35  PXB4   PIN    PSB4
             xmcb4   pfet   8     1     PXB4   PCB    IBASE
             xmpb5   pfet   72    0.35  PXB5   PIN    PSB5
             xmcb5   pfet   8     1     PXB5   PCB    ISEG2
             xmpb6   pfet   72    0.35  PXB6   PIN    PSB6
             xmcb6   pfet   8     1     PXB6   PCB    ISEG3
             dmirror pfet   72    0.35  VDD    VDD    VDD
             dcasc   pfet   8     1     VDD    VDD    VDD
             dztc    nfet   1.2   16    VSS    VSS    VSS
}
foreach {name model w l left gate right} $devices {
    set device($name) [list $model $w $l $left $gate $right]
}

# degeneration of the pfet mirror, one segment each
#            name    model  w     l      top    bottom
set resistors {
             xrpi    0p69   0.69  50     VDD    PSI
             xrpd    0p69   0.69  50     VDD    PSD
             xrpc    0p69   0.69  50     VDD    PSC
             xrcb    0p69   0.69  50     VDD    PSCB
             xrpt1   0p69   0.69  50     VDD    PST1
             xrpt2   0p69   0.69  50     VDD    PST2
             xrpt3   0p69   0.69  50     VDD    PST3
             xrpt4   0p69   0.69  50     VDD    PST4
             xrpb1   0p69   0.69  50     VDD    PSB1
             xrpb2   0p69   0.69  50     VDD    PSB2
             xrpb3   0p69   0.69  50     VDD    PSB3
             xrpb4   0p69   0.69  50     VDD    PSB4
             xrpb5   0p69   0.69  50     VDD    PSB5
             xrpb6   0p69   0.69  50     VDD    PSB6
}
foreach {name model w l top bottom} $resistors {
    set resistor($name) [list $model $w $l $top $bottom]
}

# low ZTC devices, gates on the chosen string tap
for {set k 1} {$k <= $low_count} {incr k} {
    set device(xmlo$k) [lreplace $device(xmlo) 4 4 S$low_tap]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the top. A row's diffusion strips connect on its side (down or up),
# its gates on the other. The cascode row keeps the mirror's order, but its
# 1 um units sit on a wider pitch than the 0.35 um mirror units, so the
# columns do not line up and the nets between them take tracks in the
# channel.
#
# The string and bank units alternate about the input and D load, so both
# four-unit branches share the row's centroid and its gradients cancel.
# A dummy at each end gives every unit the same neighbours, and the ZTC pair
# sits between dummies for the same reason.
#
# The source resistors form one array in the order of their units, so a
# gradient along the row moves a unit and its resistor alike and both
# centroids hold. Like the string array, it carries a dummy segment at each
# end. xrcb only biases the cascode gates and takes the spare place at the
# right end.
#
# The upper trim segments xmpb5 and xmpb6 stand apart at the right end, with
# their own resistor array and cascodes. Their match to the other units only
# sets the top of the trim range, which the trim search takes up.
# The start-up devices stay together beside them. With the injector, its
# pull-up and inverter moved to the string row, the wire on X and SUG
# delayed the injector's release, and the extracted wake-up overshot by 5%
# at ff_hot instead of 1.3%.

set mirror {dmirror xmpc xmpt1 xmpb1 xmpt2 xmpb2 xmpi xmpd xmpb3 xmpt3 xmpb4 xmpt4 dmirror | xmpb5 xmpb6}
set degeneration {xrpc xrpt1 xrpb1 xrpt2 xrpb2 xrpi xrpd xrpb3 xrpt3 xrpb4 xrpt4 xrcb}
set cascode {dcasc xmcc xmct1 xmcb1 xmct2 xmcb2 xmci xmcd xmcb3 xmct3 xmcb4 xmct4 dcasc | xmcb5 xmcb6}
set ztc {dztc xmhi}
for {set k 1} {$k <= $low_count} {incr k} {lappend ztc xmlo$k}
lappend ztc dztc

set rows [list \
    down [list [list group $mirror] [list bank {xrpb5 xrpb6} 1] [list bank $degeneration 1] \
               xmsp xmip xmsu xmepg xmsn xmsd xmin xmend] \
    up   [list [list group $cascode] xmpb xcd1 xcd2] \
    down [list [list group $ztc] xmf xmfb] \
    up   [list string [list rf SF] [list rf SFB] [list rf SSN]]]

set ports  {VDD VSS ENI ENB IBASE ISEG0 ISEG1 ISEG2 ISEG3 ICASC SUG}
set probes {D T PIN PCB}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

set top ztc_core
source [file join [file dirname [info script]] draw.tcl]

set item_gap     1.4
set track_pitch  0.8
set track_width  0.4
set channel_edge 0.7
set channel_min  1.8
set trunk_pitch  0.8

# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------
# An item is built in its own frame: x from its left edge, y from the edge of
# its row on the strip side. A terminal is {net x y direction kind}.

proc opposite {direction} {
    return [expr {$direction eq "down" ? "up" : "down"}]
}

proc aligned {bounds side} {
    lassign $bounds x0 y0 x1 y1
    return [expr {$side eq "down" ? -$y0 : -$y1}]
}

proc add_mos {var name cx side ring} {
    upvar $var item
    lassign $::device($name) model w l left gate right
    set gate_side [expr {$side eq "down" ? "top" : "bottom"}]
    set cell [mos_cell $model $w $l $gate_side]
    set shape $::geometry($cell)
    set cy [aligned [dict get $shape bounds] $side]
    set bulk [expr {$model eq "pfet" ? "VDD" : "VSS"}]
    set ring_strip [expr {$cy + [dict get $shape [expr {$side eq "down" ? "ring_bottom" : "ring_top"}]]}]
    set ring_gate [expr {$cy + [dict get $shape [expr {$side eq "down" ? "ring_top" : "ring_bottom"}]]}]
    set strip_y [expr {$cy + ($side eq "down" ? -1 : 1) * ($w / 2.0 + 0.1)}]
    dict lappend item instances [list $cell $name $cx $cy]

    # strips and gate, tied in li where they meet the body
    foreach strip {left right} net [list $left $right] {
        set x [expr {$cx + [dict get $shape $strip]}]
        if {$net eq $bulk} {
            dict lappend item paint [list locali [expr {$x - 0.085}] $cy [expr {$x + 0.085}] $ring_strip]
        } else {
            dict lappend item terms [list $net $x $strip_y $side y]
        }
    }
    set pad [expr {$cy + [dict get $shape pad]}]
    if {$gate eq $bulk} {
        dict lappend item paint [list locali [expr {$cx - 0.085}] $pad [expr {$cx + 0.085}] $ring_gate]

        # The contact's own m1 on a short gate is under the minimum area, so
        # it gets the pad that a via would give it.
        dict lappend item paint [list m1 [expr {$cx - 0.16}] [expr {$pad - 0.13}] [expr {$cx + 0.16}] [expr {$pad + 0.13}]]
    } else {
        dict lappend item terms [list $gate $cx $pad [opposite $side] x]
    }
    if {$ring} {
        set x [expr {$cx + [dict get $shape ring_left]}]
        dict lappend item terms [list $bulk $x $ring_strip $side ring]
    }
    lassign [dict get $shape bounds] x0 y0 x1 y1
    dict set item height [expr {max([dict get $item height], $y1 - $y0)}]
    return $shape
}

proc mos_item {names side} {
    set item [dict create height 0 instances {} paint {} terms {} labels {}]
    set gate_side [expr {$side eq "down" ? "top" : "bottom"}]
    set cx ""
    set gap 0
    foreach name $names {
        if {$name eq "|"} {
            set gap 1
            continue
        }
        lassign $::device($name) model w l
        set shape $::geometry([mos_cell $model $w $l $gate_side])
        lassign [dict get $shape bounds] x0 y0 x1 y1
        set first [expr {$cx eq "" || $gap}]
        if {$cx eq ""} {set cx [expr {-$x0}]}
        if {$gap} {set cx [expr {$right + $::item_gap - $x0}]}
        set gap 0
        add_mos item $name $cx $side $first
        set right [expr {$cx + $x1}]

        # rings of a group overlap, so the units share their taps
        set cx [expr {$cx - 2 * ([dict get $shape ring_left])}]
    }
    dict set item width $right
    return $item
}

# Series resistor array. Node 0 is at the top of the first segment, node k
# joins segments k and k + 1 at the bottom for odd k, at the top for even k.
proc res_item {model w l nets dummies side} {
    set count [expr {[llength $nets] - 1}]
    set cell [res_cell $model $w $l [expr {$count + 2 * $dummies}]]
    set shape $::geometry($cell)
    lassign [dict get $shape bounds] x0 y0 x1 y1
    set cx [expr {-$x0}]
    set cy [aligned [dict get $shape bounds] $side]
    set item [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        instances [list [list $cell [lindex $nets 0] $cx $cy]] paint {} terms {} labels {}]
    foreach end {top bottom} {
        lassign [dict get $shape head_$end] low high
        set head($end) [list [expr {$cy + $low}] [expr {$cy + $high}]]
        set ring($end) [expr {$cy + [dict get $shape ring_$end]}]
    }
    for {set j 0} {$j < $count + 2 * $dummies} {incr j} {
        set x($j) [expr {$cx + [dict get $shape first] + $j * [dict get $shape pitch]}]
    }

    # nodes
    for {set k 0} {$k <= $count} {incr k} {
        set net [lindex $nets $k]
        set end [expr {$k % 2 ? "bottom" : "top"}]
        set here [expr {$k == 0 ? $x($dummies) : $x([expr {$k + $dummies - 1}])}]
        lassign $head($end) low high
        set y [expr {($low + $high) / 2}]
        if {$k > 0 && ($k < $count || $dummies)} {
            set there $x([expr {$k + $dummies}])
            dict lappend item paint [list m1 $here $low $there $high]
            if {$net ne "VSS"} {dict lappend item labels [list $net m1 $here $y]}
            set here [expr {($here + $there) / 2}]
        } elseif {$k == $count} {
            dict lappend item paint [list locali [expr {$here - 0.085}] $y [expr {$here + 0.085}] $ring($end)]
        }
        if {$net ne "VSS" && ($k == 0 || $net in $::gate_nets)} {
            dict lappend item terms [list $net $here $y [expr {$end eq "top" ? "up" : "down"}] y]
        }
    }

    # dummy segments tied to the ring at both ends
    if {$dummies} {
        foreach j [list 0 [expr {$count + 1}]] {
            foreach end {top bottom} {
                lassign $head($end) low high
                dict lappend item paint [list locali [expr {$x($j) - 0.085}] $low [expr {$x($j) + 0.085}] $ring($end)]
            }
        }
    }
    set ring_x [expr {$cx + [dict get $shape ring_left]}]
    dict lappend item terms [list VSS $ring_x $ring(top) up ring]
    return $item
}

# Parallel resistor array, one device a segment in the given order. A run of
# neighbours on one net is joined in m1 at that end and reached once.
proc bank_item {names dummies side} {
    lassign $::resistor([lindex $names 0]) model w l
    foreach name $names {
        if {[lrange $::resistor($name) 0 2] ne [list $model $w $l]} {
            error "$name differs from the other segments of its array"
        }
    }
    set count [llength $names]
    set total [expr {$count + 2 * $dummies}]
    set cell [res_cell $model $w $l $total]
    set shape $::geometry($cell)
    lassign [dict get $shape bounds] x0 y0 x1 y1
    set cx [expr {-$x0}]
    set cy [aligned [dict get $shape bounds] $side]
    set item [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        instances [list [list $cell [lindex $names 0] $cx $cy]] paint {} terms {} labels {}]
    foreach end {top bottom} {
        lassign [dict get $shape head_$end] low high
        set head($end) [list [expr {$cy + $low}] [expr {$cy + $high}]]
        set ring($end) [expr {$cy + [dict get $shape ring_$end]}]
    }
    for {set j 0} {$j < $total} {incr j} {
        set x($j) [expr {$cx + [dict get $shape first] + $j * [dict get $shape pitch]}]
    }

    # heads
    foreach end {top bottom} column {3 4} {
        lassign $head($end) low high
        set y [expr {($low + $high) / 2}]
        set direction [expr {$end eq "top" ? "up" : "down"}]
        set nets [lmap name $names {lindex $::resistor($name) $column}]
        set start 0
        for {set k 1} {$k <= $count} {incr k} {
            if {$k < $count && [lindex $nets $k] eq [lindex $nets $start]} continue
            set first $x([expr {$start + $dummies}])
            set last $x([expr {$k - 1 + $dummies}])
            if {$last > $first} {dict lappend item paint [list m1 $first $low $last $high]}
            set middle $x([expr {($start + $k - 1) / 2 + $dummies}])
            dict lappend item terms [list [lindex $nets $start] $middle $y $direction y]
            set start $k
        }
    }

    # dummy segments tied to the ring at both ends
    if {$dummies} {
        foreach j [list 0 [expr {$total - 1}]] {
            foreach end {top bottom} {
                lassign $head($end) low high
                dict lappend item paint [list locali [expr {$x($j) - 0.085}] $low [expr {$x($j) + 0.085}] $ring($end)]
            }
        }
    }
    set ring_x [expr {$cx + [dict get $shape ring_left]}]
    dict lappend item terms [list VSS $ring_x $ring(top) up ring]
    return $item
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set gate_nets {}
foreach name [array names device] {lappend gate_nets [lindex $device($name) 4]}

set string_nets T
for {set k [expr {$string_count - 1}]} {$k >= 1} {incr k -1} {lappend string_nets S$k}
lappend string_nets VSS

set row_count [expr {[llength $rows] / 2}]
set row 0
foreach {side specs} $rows {
    set row_side($row) $side
    set row_items($row) {}
    set row_height($row) 0
    set x 0
    foreach spec $specs {
        switch [lindex $spec 0] {
            group   {set item [mos_item [lindex $spec 1] $side]}
            bank    {set item [bank_item [lindex $spec 1] [lindex $spec 2] $side]}
            string  {set item [res_item 1p41 1.41 $string_l $string_nets 1 $side]}
            rf      {
                set net [lindex $spec 1]
                set nets $net
                for {set k 1} {$k < $rf_segments} {incr k} {lappend nets $net$k}
                set item [res_item 0p35 0.35 $rf_l [lappend nets VSS] 0 $side]
            }
            default {set item [mos_item [list $spec] $side]}
        }
        lappend row_items($row) [list $x $item]
        set row_height($row) [expr {max($row_height($row), [dict get $item height])}]
        foreach term [dict get $item terms] {
            lassign $term net tx ty direction kind
            set channel [expr {$direction eq "up" ? $row : $row + 1}]
            lappend channel_terms($channel) [list $net [expr {$x + $tx}] $row $ty $direction $kind]
            lappend net_channels($net) $channel
        }
        set x [expr {$x + [dict get $item width] + $item_gap}]
    }
    incr row
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# A channel holds, from the bottom, the tracks of nets reached from below only,
# of nets reached from both sides, and of nets reached from above only. A net
# whose terminals all lie in one channel on one x is joined straight.

for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lower {}
    set upper {}
    set direct($channel) {}
    if {![info exists channel_terms($channel)]} {set channel_terms($channel) {}}
    foreach term $channel_terms($channel) {
        lassign $term net x row y direction
        set xs [lmap other $channel_terms($channel) {
            if {[lindex $other 0] ne $net} continue
            on_grid [lindex $other 1]
        }]
        if {[llength [lsort -unique $net_channels($net)]] == 1 && [llength $xs] > 1
            && [llength [lsort -unique $xs]] == 1} {
            lappend direct($channel) $net
        } elseif {$direction eq "up"} {
            lappend lower $net
        } else {
            lappend upper $net
        }
    }
    set lower [lsort -unique $lower]
    set upper [lsort -unique $upper]
    set shared [lmap net $lower {if {$net ni $upper} continue; set net}]

    # A shared net that comes down near the stub of another from below takes
    # the higher track, so that the two stubs never overlap.
    set below {}
    foreach high $channel_terms($channel) {
        lassign $high net_high x_high row_high y_high direction_high
        if {$direction_high ne "down" || $net_high ni $shared} continue
        foreach low $channel_terms($channel) {
            lassign $low net_low x_low row_low y_low direction_low
            if {$direction_low eq "up" && $net_low in $shared && $net_low ne $net_high
                && abs($x_high - $x_low) < 0.41} {
                lappend below [list $net_high $net_low]
            }
        }
    }
    set order {}
    while {[llength $shared]} {
        set next ""
        foreach net $shared {
            set free 1
            foreach pair $below {
                if {[lindex $pair 0] eq $net && [lindex $pair 1] in $shared} {set free 0; break}
            }
            if {$free} {set next $net; break}
        }
        if {$next eq ""} {error "stubs of [join $shared {, }] cross in channel $channel"}
        lappend order $next
        set shared [lsearch -all -inline -not -exact $shared $next]
    }
    set shared $order
    set tracks($channel) [concat \
        [lmap net $lower {if {$net in $shared} continue; set net}] $shared \
        [lmap net $upper {if {$net in $shared} continue; set net}]]
    set count [llength $tracks($channel)]
    set channel_height($channel) [expr {max($channel_min, 2 * $channel_edge + ($count - 1) * $track_pitch)}]
}

# heights from the bottom
set y 0
for {set channel $row_count} {$channel >= 0} {incr channel -1} {
    set channel_bottom($channel) $y
    set y [expr {$y + $channel_height($channel)}]
    if {$channel > 0} {
        set row [expr {$channel - 1}]
        set row_origin($row) [expr {$row_side($row) eq "down" ? $y : $y + $row_height($row)}]
        set y [expr {$y + $row_height($row)}]
    }
}

# tracks and trunks
set trunks {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set k 0
    foreach net $tracks($channel) {
        set track_y($channel,$net) [expr {$channel_bottom($channel) + $channel_edge + $k * $track_pitch}]
        lappend net_tracks($net) $channel
        if {[llength $net_tracks($net)] == 2} {lappend trunks $net}
        incr k
    }
}
set k 0
foreach net $trunks {
    set trunk_x($net) [expr {-1.0 - $k * $trunk_pitch}]
    incr k
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

load ztc_core
set placed {}
for {set row 0} {$row < $row_count} {incr row} {
    foreach entry $row_items($row) {
        lassign $entry x item
        set y $row_origin($row)
        foreach instance [dict get $item instances] {
            lassign $instance cell name cx cy
            set id $name
            for {set n 2} {$id in $placed} {incr n} {set id ${name}_$n}
            lappend placed $id
            place $cell $id [expr {$x + $cx}] [expr {$y + $cy}]
        }
        foreach shape [dict get $item paint] {
            lassign $shape layer x0 y0 x1 y1
            rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
        }
        foreach label [dict get $item labels] {
            lassign $label text layer lx ly
            area [expr {$x + $lx}] [expr {$y + $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
            label $text c $layer
        }
    }
}

# stubs, tracks and trunks
set verticals {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach term $channel_terms($channel) {
        lassign $term net x row ty direction kind
        set y [expr {$row_origin($row) + $ty}]
        if {$kind eq "ring"} {mcon $x $y}
        via1 $x $y [expr {$kind eq "x" ? "x" : "y"}]
        if {$net in $direct($channel)} {
            lappend span($net) $y
            set column($net) $x
            continue
        }
        set end $track_y($channel,$net)
        rect m2 [expr {$x - $via1_size / 2}] $y [expr {$x + $via1_size / 2}] $end
        via2 $x $end
        lappend verticals [list $net $x $y $end]
        lappend reach($channel,$net) $x
    }
    foreach net $direct($channel) {
        set low [tcl::mathfunc::min {*}$span($net)]
        set high [tcl::mathfunc::max {*}$span($net)]
        rect m2 [expr {$column($net) - $via1_size / 2}] $low [expr {$column($net) + $via1_size / 2}] $high
        lappend verticals [list $net $column($net) $low $high]
    }
    foreach net $tracks($channel) {
        set y $track_y($channel,$net)
        set xs $reach($channel,$net)
        if {[info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 1.0)}]
        set half [expr {$track_width / 2}]
        rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        if {![info exists label_at($net)]} {set label_at($net) [list m3 [expr {$x0 + 0.05}] $y]}
    }
}
foreach net $trunks {
    set ys [lmap channel $net_tracks($net) {set track_y($channel,$net)}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$trunk_x($net) - 0.15}] $low [expr {$trunk_x($net) + 0.15}] $high
    foreach y $ys {via2 $trunk_x($net) $y}
    lappend verticals [list $net $trunk_x($net) $low $high]
}

# two different nets on m2 closer than the rule
foreach a $verticals {
    foreach b $verticals {
        lassign $a net_a xa a0 a1
        lassign $b net_b xb b0 b1
        if {$net_a ne $net_b && abs($xa - $xb) < 0.41 && $xa <= $xb
            && min(max($a0, $a1), max($b0, $b1)) > max(min($a0, $a1), min($b0, $b1))} {
            error "m2 of $net_a at [on_grid $xa] and of $net_b at [on_grid $xb] are too close"
        }
    }
}

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

foreach net [concat $ports $probes] {
    if {![info exists label_at($net)]} {error "net $net has no track to label"}
    lassign $label_at($net) layer x y
    area $x $y $x $y
    label $net c $layer
    if {$net in $ports} {
        port make
    }
}

finish
quit -noprompt
