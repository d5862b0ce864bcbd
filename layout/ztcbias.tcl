# ------------------------------------------------------------------------------
# ztcbias.tcl  Layout of the whole macro, Magic batch script
# ------------------------------------------------------------------------------

set top ztcbias
source [file join [file dirname [info script]] draw.tcl]

foreach block {ztc_core out_bank trim_dac ready_det en_buf} {
    gds read build/layout/$block.gds
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The bank lies along the bottom with its outputs at the right edge, the core
# above it, and the DAC and ready detector on top. The DAC is flipped so that
# its TRIM latches face the top edge, where the TRIM pins leave on m4 over a
# part of the DAC that has no m4 of its own. The ready detector takes the
# top right corner, so its lag resistor and RG (its left end) lie 17 um or
# more from ENI's column, the nearest wire that swings. EN, ENI and ENB
# reach the detector at the right edge, beside its switching end.
#
# Between the core and the top row lies one channel: m3 tracks along x and
# m4 drops along y. Three m4 columns at the left edge carry NGATE, XREF and
# NCASC down to the bank's left ends, and two at the right edge carry ENI
# and ENB. Power is on m5: a VSS column at the left edge and a VDD column at
# the right edge, each with fingers across the macro to stacks on the
# blocks' own rails. No block draws on m5.

set width       127.4
set bank_gap    0.5
set channel     9.0
set top_margin  1.3

set core_left   4.0
set dac_left    3.0
set ready_right 124.8
set enable_right 124.0

# block outlines in their own um, from their GDS
proc bounds {cell} {
    load $cell
    select top cell
    set found [lmap value [box values] {expr {$value * $::unit}}]
    select clear
    return $found
}
foreach block {ztc_core out_bank trim_dac ready_det en_buf} {
    set outline($block) [bounds $block]
}
load $top

# Places BLOCK as instance NAME with its outline's lower left at X Y.
# With FLIP the block is mirrored top to bottom.
proc put {block name x y {flip 0}} {
    lassign $::outline($block) x0 y0 x1 y1
    set dx [expr {$x - $x0}]
    if {$flip} {
        set dy [expr {$y + $y1}]
        box 0 0 0 0
        getcell $block v child 0 0 parent [on_grid $dx]um [on_grid $dy]um
        identify $name
    } else {
        set dy [expr {$y - $y0}]
        place $block $name $dx $dy
    }
    set ::frame($name) [list $dx $dy $flip]
    set ::top_of($name) [expr {$y + $y1 - $y0}]
}

# a point of instance NAME in the macro's um
proc at {name x y} {
    lassign $::frame($name) dx dy flip
    return [list [expr {$x + $dx}] [expr {$flip ? $dy - $y : $y + $dy}]]
}

# A stack that passes m3 gets a pad there, since the vias' own m3 is under
# the layer's minimum area.
proc climb {x y from to {long y}} {
    stack $x $y $from $to $long
    set levels {li m1 m2 m3 m4 m5}
    if {[lsearch $levels $from] < 3 && [lsearch $levels $to] > 3} {
        square m3 $x $y 0.5
    }
}

proc hline {layer x0 x1 y {w 0.4}} {
    rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
}

proc vline {layer x y0 y1 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

put out_bank xbank 0 0
set core_y [expr {$top_of(xbank) + $bank_gap}]
put ztc_core xcore $core_left $core_y
set channel_y [expr {$top_of(xcore) + $channel}]
put trim_dac xdac $dac_left $channel_y 1

lassign $outline(ready_det) x0 y0 x1 y1
put ready_det xready [expr {$ready_right - ($x1 - $x0)}] [expr {$top_of(xdac) - ($y1 - $y0)}]
lassign $outline(en_buf) x0 y0 x1 y1
put en_buf xbuf [expr {$enable_right - ($x1 - $x0)}] [expr {$channel_y + 0.6}]
set height [expr {$top_of(xdac) + $top_margin}]

# ------------------------------------------------------------------------------
# Right edge
# ------------------------------------------------------------------------------
# Outputs, READY and EN run straight out to the edge on their own metal.

set eni_x 125.3
set enb_x 126.3

foreach net {IOUT0 IOUT1 IOUT2 IOUT3} y {0.25 1.65 3.05 4.45} {
    lassign [at xbank 120.89 $y] x y
    hline m3 $x $width $y
    set pin($net) [list m3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]]
}

lassign [at xready 48.14 12.95] x y
hline m2 [expr {$x - 0.3}] $width $y 0.32
set pin(READY) [list m2 [expr {$width - 0.4}] [expr {$y - 0.16}] $width [expr {$y + 0.16}]]

lassign [at xbuf 8.25 4.54] x y
hline m3 [expr {$x - 0.3}] $width $y
set pin(EN) [list m3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]]

# ENB from the buffer to the detector and down to the bank's enable at its
# bottom right corner, where it turns to m2 under the output tracks
lassign [at xbuf 8.645 -0.7] x y
hline m3 [expr {$x - 0.3}] [expr {$enb_x + 0.3}] $y
via3 $enb_x $y
lassign [at xready 47.98 15.455] x y
hline m3 [expr {$x - 0.3}] [expr {$enb_x + 0.3}] $y
via3 $enb_x $y
set enb_high $y
lassign [at xbank 120.89 0.775] x y
rect m1 [expr {$x - 0.1}] [expr {$y - 0.115}] [expr {$enb_x + 0.3}] [expr {$y + 0.115}]
via1 $enb_x $y y
vline m2 $enb_x $y 6.0 0.3
climb $enb_x 6.0 m2 m4
vline m4 $enb_x 6.0 $enb_high

# ENI from the buffer up to the detector; it reaches the channel below
lassign [at xbuf 11.505 -1.5] x y
hline m3 [expr {$x - 0.3}] [expr {$eni_x + 0.3}] $y
via3 $eni_x $y
lassign [at xready 47.98 25.71] x y
hline m2 [expr {$x - 0.3}] [expr {$eni_x + 0.2}] $y 0.32
climb $eni_x $y m2 m4
set eni_high $y

# ------------------------------------------------------------------------------
# TRIM pins
# ------------------------------------------------------------------------------
# The latch inputs are m3 stubs in one row, turned toward the top edge by the
# flip. Above them the DAC has only its DMP strap on m4, between TRIM2 and
# TRIM3.

foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6} x {-0.445 4.415 9.275 14.135 18.995 23.855 28.715} {
    lassign [at xdac $x 7.795] x y
    via3 $x $y
    vline m4 $x $y $height
    set pin($net) [list m4 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height]
}

# ------------------------------------------------------------------------------
# Left edge columns
# ------------------------------------------------------------------------------
# NGATE and XREF leave the DAC's left edge on m4 and drop onto the bank's
# left stubs. NCASC drops from the channel to the bank's m2 stub.

set ngate_x 0.5
set xref_x  1.5
set ncasc_x 2.5

lassign [at xdac -0.84 12.565] x y
hline m4 $ngate_x [expr {$x + 0.3}] $y 0.6
set ngate_high $y
lassign [at xdac 3.52 37.56] x y
hline m4 $xref_x [expr {$x + 0.3}] $y 0.6
lassign [at xbank -4.16 8.82] x low
via3 $xref_x $low
vline m4 $xref_x $low $y
lassign [at xbank -4.16 14.015] x ngate_low
via3 $ngate_x $ngate_low
vline m4 $ngate_x $ngate_low $ngate_high
lassign [at xbank -4.16 0.775] x ncasc_low
climb $ncasc_x $ncasc_low m2 m4

# ------------------------------------------------------------------------------
# DAC right side
# ------------------------------------------------------------------------------
# The ISEG lines run on from their ends out of the DAC's right edge and
# turn down in a staircase, the lowest first, so that no turn crosses
# another line. ENI and SUG leave their stubs above them and drop further
# right.

set dac_right [lindex [at xdac 50.08 0] 0]
set column [expr {$dac_right + 0.7}]
foreach net {ISEG3 ISEG2 ISEG1 ISEG0} y {16.565 15.565 14.565 13.565} end {42.93 46.79 44.86 39.07} {
    lassign [at xdac $end $y] x y
    hline m4 [expr {$x - 0.3}] [expr {$column + 0.3}] $y 0.6
    set drop($net) [list $column $y]
    set column [expr {$column + 1.0}]
}
foreach net {ENI SUG} y {7.795 3.085} {
    lassign [at xdac 46.37 $y] x y
    via3 $x $y
    hline m4 $x [expr {$column + 0.3}] $y 0.6
    set drop($net) [list $column $y]
    set column [expr {$column + 1.0}]
}
lassign [at xready 18.3 1.335] x y
set drop(NGATE) [list $x $y]
lassign [at xready 33.36 0.3] x y
set drop(NCASC) [list $x $y]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# The core's ports are m3 stubs at its top edge. Each rises on m4 to its
# net's track; every other block drops onto the track from above.

#              net    stub x in the core
set core_stubs {
               ISEG2  9.76
               ISEG3  14.74
               SUG    23.50
               ENI    28.48
               IBASE  31.61
               ISEG0  38.44
               ISEG1  41.57
               ENB    63.34
               ICASC  76.43
}
set core_net {IBASE NGATE ICASC NCASC}

# tracks from the core upward
set tracks {NCASC NGATE ISEG0 ISEG1 ISEG2 ISEG3 SUG ENI ENB}
set track_pitch 0.8

set core_top $top_of(xcore)
set k 0
foreach net $tracks {
    set track_y($net) [expr {$core_top + 0.8 + $k * $track_pitch}]
    set reach($net) {}
    incr k
}
set verticals {}

foreach {stub x} $core_stubs {
    set net [expr {[dict exists $core_net $stub] ? [dict get $core_net $stub] : $stub}]
    lassign [at xcore $x 0] x -
    via3 $x [expr {$core_top - 0.2}]
    vline m4 $x [expr {$core_top - 0.2}] $track_y($net)
    lappend reach($net) $x
    lappend verticals [list $net $x [expr {$core_top - 0.2}] $track_y($net)]
}

foreach net [array names drop] {
    lassign $drop($net) x y
    if {$net in {NGATE NCASC}} {
        # from the detector's bottom edge: m2 down out of the cell, then m4
        lassign [at xready 0 0] - edge
        if {$net eq "NGATE"} {
            via1 $x $y x
        }
        vline m2 $x [expr {$edge - 0.6}] $y 0.26
        set y [expr {$edge - 0.6}]
        climb $x $y m2 m4
    }
    vline m4 $x $track_y($net) $y
    lappend reach($net) $x
    lappend verticals [list $net $x $track_y($net) $y]
}

# columns at the edges
lappend reach(NGATE) $ngate_x
lappend reach(NCASC) $ncasc_x
vline m4 $ncasc_x $ncasc_low $track_y(NCASC)
lappend verticals [list NCASC $ncasc_x $ncasc_low $track_y(NCASC)]
lappend verticals [list NGATE $ngate_x $ngate_low $ngate_high]
lappend reach(ENI) $eni_x
vline m4 $eni_x $track_y(ENI) $eni_high
lappend verticals [list ENI $eni_x $track_y(ENI) $eni_high]
lappend reach(ENB) $enb_x

foreach net $tracks {
    set xs $reach($net)
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    hline m3 $x0 $x1 $track_y($net)
    foreach x $xs {via3 $x $track_y($net)}
}

# two different nets on m4 closer than the rule
foreach a $verticals {
    foreach b $verticals {
        lassign $a net_a xa a0 a1
        lassign $b net_b xb b0 b1
        if {$net_a ne $net_b && abs($xa - $xb) < 0.91 && $xa <= $xb
            && min(max($a0, $a1), max($b0, $b1)) > max(min($a0, $a1), min($b0, $b1)) - 0.6} {
            error "m4 of $net_a at [on_grid $xa] and of $net_b at [on_grid $xb] are too close"
        }
    }
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# VSS fingers leave the left column and stop short of the right one, VDD
# fingers the other way round. Every stack lands on a block's own rail.

set finger_end [expr {$width - 2 * $m5_width}]

proc finger {x0 x1 y} {
    rect m5 $x0 [expr {$y - $::m5_width / 2}] $x1 [expr {$y + $::m5_width / 2}]
}

# bank's top VSS ring row and the core's VSS rail, under one finger
lassign [at xbank 0 23.18] - bank_vss
lassign [at xcore 0 0.55] - core_vss
lassign [at xcore 0 85.09] - core_vdd
finger 0 $finger_end [expr {($bank_vss + $core_vss) / 2}]
foreach x {15 45 75 105} {
    climb $x $bank_vss m1 m5
}
foreach x {26 56 86} {
    lassign [at xcore $x 0] x -
    climb $x $core_vss m1 m5
}
finger [expr {2 * $m5_width}] $width $core_vdd
foreach x {5 50 70 95} {
    lassign [at xcore $x 0] x -
    climb $x $core_vdd m1 m5
}

# the bank's VDD stub has no device, so it only follows the core's rail
lassign [at xbank 0.765 23.24] x y
via3 $x $y
vline m4 $x $y $core_vdd
via4 $x $core_vdd

# DAC: VSS at its left end, VDD at its right end
lassign [at xdac -1.36 5.025] x y
rect m1 0.5 [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
climb 0.8 $y m1 m5
set dac_vss $y
lassign [at xdac 49.96 9.785] x y
set x1 [expr {$x + 1.0}]
rect m1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
climb $x1 $y m1 m5
rect m5 [expr {$x1 - 0.8}] $y [expr {$x1 + 0.8}] $height

# detector: VSS along its bottom, VDD along its top
lassign [at xready 25.0 0.265] x ready_vss
finger 0 $finger_end $ready_vss
climb $x $ready_vss m1 m5
lassign [at xready 42.0 27.805] x y
set vdd_top [expr {$height - $m5_width / 2}]
rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.9}]
climb $x [expr {$y + 0.75}] m1 m4
vline m4 $x [expr {$y + 0.75}] $vdd_top 0.6
finger [expr {2 * $m5_width}] $width $vdd_top
via4 $x $vdd_top

# buffer: both rails at its bottom, VSS up to the detector's finger and
# VDD down to the core's
lassign [at xbuf 2.9 0.265] x y
climb $x $y m1 m5
rect m5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $ready_vss
lassign [at xbuf 9.2 0.265] x y
climb $x $y m1 m5
rect m5 [expr {$x - 0.8}] $core_vdd [expr {$x + 0.8}] $y

# columns
rect m5 0 0 $m5_width [expr {max($ready_vss, $dac_vss) + $m5_width / 2}]
rect m5 [expr {$width - $m5_width}] [expr {$core_vdd - $m5_width / 2}] $width $height
set pin(VSS) [list m5 0 0 $m5_width $m5_width]
set pin(VDD) [list m5 [expr {$width - $m5_width}] [expr {$height - $m5_width}] $width $height]

# ------------------------------------------------------------------------------
# Pins and abstract
# ------------------------------------------------------------------------------

#            net     class   use
set pins {
             VDD     inout   power
             VSS     inout   ground
             EN      input   signal
             READY   output  signal
             IOUT0   inout   signal
             IOUT1   inout   signal
             IOUT2   inout   signal
             IOUT3   inout   signal
             TRIM6   input   signal
             TRIM5   input   signal
             TRIM4   input   signal
             TRIM3   input   signal
             TRIM2   input   signal
             TRIM1   input   signal
             TRIM0   input   signal
}
foreach {net class use} $pins {
    labelled $net {*}$pin($net) 1
    port class $class
    port use $use
}

finish
lef write build/layout/$top.lef -hide
quit -noprompt
