# ------------------------------------------------------------------------------
# draw.tcl  Kit devices, vias and labels for the block scripts
# ------------------------------------------------------------------------------

# A block script sets ::top to its cell's name and sources this file. Places
# are in um. A device cell is generated once for each size and probed for
# the places that its terminals land on, which go in ::geometry(CELL).

set grid       0.005
set via1_size  0.26
set via2_size  0.28
set via3_size  0.32
set via4_size  1.18
set m3_width   0.4
set m5_width   1.6

# ------------------------------------------------------------------------------
# Rectangles
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc area {x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# centres go on the grid first, so that a rounded via keeps its size
proc square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A port is labelled on its metal and made a port in the order given.
proc labelled {net layer x0 y0 x1 y1 {port 0}} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    if {$port} {port make}
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

proc mcon {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.17
}

# The m1 pad is stretched along LONG, so the via meets m1's end-of-line enclosure.
proc via1 {x y long} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$::via1_size / 2.0}]
    set extra [expr {$half + 0.03}]
    if {$long eq "y"} {
        rect m1 [expr {$x - $half}] [expr {$y - $extra}] [expr {$x + $half}] [expr {$y + $extra}]
    } else {
        rect m1 [expr {$x - $extra}] [expr {$y - $half}] [expr {$x + $extra}] [expr {$y + $half}]
    }
    rect m2 [expr {$x - $half}] [expr {$y - $extra}] [expr {$x + $half}] [expr {$y + $extra}]
    square via1 $x $y $::via1_size
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$::via2_size / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - $half - 0.06}] [expr {$x + $half}] [expr {$y + $half + 0.06}]
    square m3 $x $y $::m3_width
    square via2 $x $y $::via2_size
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$::via3_size / 2.0}]
    rect m3 [expr {$x - $half - 0.06}] [expr {$y - $half}] [expr {$x + $half + 0.06}] [expr {$y + $half}]
    square m4 $x $y 0.6
    square via3 $x $y $::via3_size
}

proc via4 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    square m5 $x $y $::m5_width
    square via4 $x $y $::via4_size
}

# Stack from li (a contact on li) or m1 up to m2, m3, m4 or m5.
proc stack {x y from to {long y}} {
    set levels {li m1 m2 m3 m4 m5}
    set start [lsearch $levels $from]
    set stop [lsearch $levels $to]
    if {$start < 0 || $stop <= $start} {error "no stack from $from to $to"}
    if {$start == 0} {mcon $x $y}
    if {$start <= 1 && $stop >= 2} {via1 $x $y $long}
    if {$start <= 2 && $stop >= 3} {via2 $x $y}
    if {$start <= 3 && $stop >= 4} {via3 $x $y}
    if {$stop >= 5} {via4 $x $y}
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

box 0 0 1um 1um
set unit [expr {1.0 / [lindex [box values] 2]}]

# bounding box of LAYER inside the given area, in um
proc extent {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] == [lindex $found 2]} {
        error "no $layer in [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]"
    }
    return [lmap value $found {expr {$value * $::unit}}]
}

proc generate {generator parameters} {
    load $::top
    set before [cellname list children $::top]
    box 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$parameters
    set after [cellname list children $::top]
    select cell scratch
    delete
    foreach cell $after {
        if {$cell ni $before} {
            load $cell
            select top cell
            set bounds [lmap value [box values] {expr {$value * $::unit}}]
            return [list $cell $bounds]
        }
    }
    error "$generator drew no new cell"
}

# MODEL is nfet, pfet, nfet_lvt or pfet_lvt.
proc kit_mos {model} {
    lassign [split $model _] type flavour
    return [expr {$flavour eq "" ? "sky130_fd_pr__${type}_01v8" : "sky130_fd_pr__${type}_01v8_$flavour"}]
}

# MOS of NF fingers (default one) in its own guard ring, gate contacts on
# GATE_SIDE (top or bottom). Probed: the ring's rows and left column, the
# gate pads' height and the centres of the outer strips, from the cell's
# origin. With more than one finger, pitch is the distance between strips.
proc mos_cell {model w l gate_side {nf 1}} {
    set key [list $model $w $l $gate_side]
    if {$nf != 1} {lappend key $nf}
    if {[info exists ::cell_of($key)]} {return $::cell_of($key)}
    set generator [kit_mos $model]
    set parameters [sky130::${generator}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters topc [expr {$gate_side eq "top"}]
    dict set parameters botc [expr {$gate_side eq "bottom"}]
    lassign [generate $generator $parameters] cell bounds
    lassign $bounds x0 y0 x1 y1
    set tap [expr {[string match pfet* $model] ? "nsc" : "psc"}]
    set top_ring [extent $tap -0.01 0 0.01 $y1]
    set bottom_ring [extent $tap -0.01 $y0 0.01 0]
    set side_ring [extent $tap $x0 -0.01 0 0.01]
    set ring_top [expr {([lindex $top_ring 1] + [lindex $top_ring 3]) / 2}]
    set ring_bottom [expr {([lindex $bottom_ring 1] + [lindex $bottom_ring 3]) / 2}]
    set ring_left [expr {([lindex $side_ring 0] + [lindex $side_ring 2]) / 2}]
    set span [expr {$nf == 1 ? 0.01 : $x1}]
    if {$gate_side eq "top"} {
        set pad [extent polycont -$span 0 $span $y1]
    } else {
        set pad [extent polycont -$span $y0 $span 0]
    }
    if {$nf == 1} {
        set left [extent m1 $x0 -0.01 -0.01 0.01]
        set right [extent m1 0.01 -0.01 $x1 0.01]
    } else {
        lassign [extent m1 [expr {$x0 + 0.3}] -0.01 [expr {$x1 - 0.3}] 0.01] low - high
        set left [list $low 0 [expr {$low + 0.23}] 0]
        set right [list [expr {$high - 0.23}] 0 $high 0]
    }
    set ::geometry($cell) [dict create bounds $bounds \
        ring_top $ring_top ring_bottom $ring_bottom ring_left $ring_left \
        pad [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}] \
        left [expr {([lindex $left 0] + [lindex $left 2]) / 2}] \
        right [expr {([lindex $right 0] + [lindex $right 2]) / 2}]]
    if {$nf != 1} {
        set outer [dict get $::geometry($cell) right]
        dict set ::geometry($cell) pitch [expr {2 * $outer / $nf}]
    }
    set ::cell_of($key) $cell
    return $cell
}

# res_high_po array of COUNT segments side by side, MODEL 0p35, 0p69 or
# 1p41 (width W). Probed: the segments' pitch and the first one's x, the
# ring's rows and left column, and the m1 heads' spans at top and bottom.
proc res_cell {model w l count} {
    set key [list $model $l $count]
    if {[info exists ::cell_of($key)]} {return $::cell_of($key)}
    set parameters [sky130::sky130_fd_pr__res_high_po_${model}_defaults]
    dict set parameters l $l
    dict set parameters nx $count
    lassign [generate sky130_fd_pr__res_high_po_$model $parameters] cell bounds
    lassign $bounds x0 y0 x1 y1
    set pitch [expr {$w + 0.48}]
    set first [expr {-($count - 1) * $pitch / 2.0}]
    set top_ring [extent psc [expr {$first - 0.01}] 0 [expr {$first + 0.01}] $y1]
    set bottom_ring [extent psc [expr {$first - 0.01}] $y0 [expr {$first + 0.01}] 0]
    set side_ring [extent psc $x0 -0.01 $first 0.01]
    set top_head [extent m1 [expr {$first - 0.01}] 0 [expr {$first + 0.01}] [expr {$y1 - 0.45}]]
    set bottom_head [extent m1 [expr {$first - 0.01}] [expr {$y0 + 0.45}] [expr {$first + 0.01}] 0]
    set ring_top [expr {([lindex $top_ring 1] + [lindex $top_ring 3]) / 2}]
    set ::geometry($cell) [dict create bounds $bounds pitch $pitch first $first \
        ring_top $ring_top \
        ring_bottom [expr {([lindex $bottom_ring 1] + [lindex $bottom_ring 3]) / 2}] \
        ring_left [expr {([lindex $side_ring 0] + [lindex $side_ring 2]) / 2}] \
        head_top [list [lindex $top_head 1] [lindex $top_head 3]] \
        head_bottom [list [lindex $bottom_head 1] [lindex $bottom_head 3]]]
    set ::cell_of($key) $cell
    return $cell
}

# Places CELL with its origin at X Y under the instance name NAME.
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# Checks the top cell, prints its size and writes build/layout/TOP.gds.
proc finish {} {
    load $::top
    select top cell
    drc check
    drc catchup
    set width [on_grid [expr {[box width] * $::unit}]]
    set height [on_grid [expr {[box height] * $::unit}]]
    puts "$::top: $width x $height um, Magic DRC errors [drc list count total]"
    file mkdir build/layout
    gds write build/layout/$::top.gds
}
