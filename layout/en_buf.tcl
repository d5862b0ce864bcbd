# ------------------------------------------------------------------------------
# en_buf.tcl  Layout of the enable buffer, Magic batch script
# ------------------------------------------------------------------------------

set top en_buf
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

#            name  model  w    l    left  gate  right
set devices {
             xmn1  nfet   0.5  0.5  VSS   EN    ENB
             xmn2  nfet   1.0  0.5  VSS   ENB   ENI
             xmp1  pfet   1.0  0.5  VDD   EN    ENB
             xmp2  pfet   2.0  0.5  VDD   ENB   ENI
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# One row, gates on top and strips below, bottoms in line. Every device
# keeps its own guard ring, since rings of two heights cannot share a
# column, and the pfets' wells are joined across their gap. The nfet and
# pfet rings stand 1.4 um apart for the well's spacing. EN and ENB run in two tracks above the row, ENB and ENI in
# two tracks below it, and ENB joins its two tracks at the left end.

set gap        1.4
set pair_gap   0.4
set edge       0.7
set pitch      0.8
set trunk_x   -1.0

foreach {name model w l left gate right} $devices {mos_cell $model $w $l top}

load $top
set previous ""
foreach {name model w l left gate right} $devices {
    set cell [mos_cell $model $w $l top]
    set shape $geometry($cell)
    lassign [dict get $shape bounds] x0 y0 x1 y1
    if {$previous eq ""} {
        set cx [expr {-$x0}]
    } elseif {$previous eq $model} {
        set cx [expr {$cx + $right_edge + $pair_gap - $x0}]
    } else {
        set cx [expr {$cx + $right_edge + $gap - $x0}]
    }
    set right_edge $x1
    set previous $model
    set cy [expr {-$y0}]
    place $cell $name $cx $cy
    set at($name) [list $cx $cy $shape]
    lappend span($model) [expr {$cx + $x0}] [expr {$cx + $x1}] [expr {$cy + $y1}]
    set row_top [expr {max([info exists row_top] ? $row_top : 0, $y1 - $y0)}]
}

lassign $span(pfet) left_x0 left_x1 left_y1 right_x0 right_x1 right_y1
rect nwell $left_x1 0 $right_x0 [expr {min($left_y1, $right_y1)}]

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

set below(ENB) [expr {-$edge}]
set below(ENI) [expr {-$edge - $pitch}]
set above(EN)  [expr {$row_top + $edge}]
set above(ENB) [expr {$row_top + $edge + $pitch}]

proc stub {net x y track} {
    rect m2 [expr {$x - $::via1_size / 2}] $y [expr {$x + $::via1_size / 2}] $track
    via2 $x $track
    lappend ::reach($net,$track) $x
}

foreach {name model w l left gate right} $devices {
    lassign $at($name) cx cy shape
    set bulk [expr {$model eq "pfet" ? "VDD" : "VSS"}]
    set ring [expr {$cy + [dict get $shape ring_bottom]}]
    set strip [expr {$cy - $w / 2.0 - 0.1}]

    # source strip tied to the ring in li
    set xs [expr {$cx + [dict get $shape left]}]
    rect locali [expr {$xs - 0.085}] $ring [expr {$xs + 0.085}] $cy

    # drain strip down to its track
    set xd [expr {$cx + [dict get $shape right]}]
    via1 $xd $strip y
    stub $right $xd $strip $below($right)

    # gate up to its track
    set pad [expr {$cy + [dict get $shape pad]}]
    via1 $cx $pad x
    stub $gate $cx $pad $above($gate)

    # ring corners for the supply rail
    foreach side {1 -1} {
        set xr [expr {$cx + $side * [dict get $shape ring_left]}]
        lappend rail($bulk) $xr
    }
    set rail_y($bulk) $ring
}

# supply rails in m1 along the rings' bottom rows, so that each pair's rings
# are joined by metal and not through the well or substrate alone
foreach net {VDD VSS} {
    set x0 [tcl::mathfunc::min {*}$rail($net)]
    set x1 [tcl::mathfunc::max {*}$rail($net)]
    set y $rail_y($net)
    rect m1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
    foreach x $rail($net) {mcon $x $y}
    set ring_at($net) [list [expr {($x0 + $x1) / 2}] $y]
}

# tracks in m3, ENB's two joined by a trunk in m2
lappend reach(ENB,$below(ENB)) $trunk_x
lappend reach(ENB,$above(ENB)) $trunk_x
rect m2 [expr {$trunk_x - 0.15}] $below(ENB) [expr {$trunk_x + 0.15}] $above(ENB)
via2 $trunk_x $below(ENB)
via2 $trunk_x $above(ENB)
foreach key [array names reach] {
    lassign [split $key ,] net y
    set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
    rect m3 $x0 [expr {$y - $m3_width / 2}] $x1 [expr {$y + $m3_width / 2}]
    set track($net) [list $x0 $y]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {VDD VSS} {
    lassign $ring_at($net) x y
    labelled $net m1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] 1
}
foreach net {EN ENI ENB} {
    lassign $track($net) x y
    area [expr {$x + 0.05}] $y [expr {$x + 0.05}] $y
    label $net c m3
    port make
}

finish
quit -noprompt
