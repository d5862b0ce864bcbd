# ------------------------------------------------------------------------------
# trim_dac.tcl  Layout of the trim DAC, Magic batch script
# ------------------------------------------------------------------------------

set top trim_dac
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Fine divider, top row first, each column's finger and drain net. Bit 4
# alternates with the other bits down each column, and the right column is
# the left one turned end for end, so every group of two or more fingers has
# its centroid at the middle of the array. A dummy closes each column.
set fingers {
             dummy  -      dummy  -
             xmf00  F4     xmf31  FT
             xmf16  F3     xmf01  F4
             xmf02  F4     xmf17  F3
             xmf24  F2     xmf03  F4
             xmf04  F4     xmf25  F2
             xmf18  F3     xmf05  F4
             xmf06  F4     xmf19  F3
             xmf28  F1     xmf07  F4
             xmf08  F4     xmf29  F1
             xmf20  F3     xmf09  F4
             xmf10  F4     xmf21  F3
             xmf26  F2     xmf11  F4
             xmf12  F4     xmf27  F2
             xmf22  F3     xmf13  F4
             xmf14  F4     xmf23  F3
             xmf30  F0     xmf15  F4
             dummy  -      dummy  -
}

# Switches, all pfet_lvt with l = 0.5, in their order along the row. The
# fine pairs and the dumped finger's switch come first, then the segments.
#            name   w  left   gate  right
set switches {
             xmo0   6  NGATE  QB0   F0
             xmd0   6  F0     Q0    DMP
             xmo1   6  NGATE  QB1   F1
             xmd1   6  F1     Q1    DMP
             xmo2   6  NGATE  QB2   F2
             xmd2   6  F2     Q2    DMP
             xmo3   6  NGATE  QB3   F3
             xmd3   6  F3     Q3    DMP
             xmo4   6  NGATE  QB4   F4
             xmd4   6  F4     Q4    DMP
             xmdt   6  FT     VSS   DMP
             xms2d  2  ISEG2  QB6   DMP
             xms1o  2  ISEG1  Q6    NGATE
             xms0f  2  ISEG0  N1    LIN
             xms1d  2  ISEG1  N1    DMP
             xms3d  2  ISEG3  P4    DMP
             xms0o  2  ISEG0  P1    NGATE
             xms2o  2  ISEG2  N4    NGATE
             xms3f  2  ISEG3  N4    LIN
             xms1f  2  ISEG1  N2    LIN
             xms2f  2  ISEG2  N3    LIN
}

# Logic in columns of four rows, P1 N1 N2 P2, each with its device's name,
# left, gate and right. P rows hold pfets of 0.84/1, N rows nfets of 0.42/1.
proc latch {k} {
    return [list \
        [list xml${k}b TRIM$k OPENB M$k  xml${k}a TRIM$k OPEN M$k  xml${k}f QB$k M$k VSS  xml${k}e QB$k M$k VDD] \
        [list xml${k}d Q$k OPEN M$k      xml${k}c Q$k OPENB M$k    xml${k}h Q$k QB$k VSS  xml${k}g Q$k QB$k VDD]]
}
proc nand {i upper lower} {
    return [list xmd${i}a N$i $upper VDD  xmd${i}c N$i $upper D$i  xmd${i}d VSS $lower D$i  xmd${i}b N$i $lower VDD]
}
set logic {}
for {set k 0} {$k <= 6} {incr k} {lappend logic {*}[latch $k]}
lappend logic [nand 1 Q6 QB5] \
    {xmd5a P1 N1 VDD  xmd5b P1 N1 VSS  xmd6b P4 N4 VSS  xmd6a P4 N4 VDD} \
    [nand 4 QB6 Q5] [nand 2 Q6 Q5] [nand 3 QB6 QB5] \
    {xmgp1 OPEN ENI VDD  xmgn1 OPEN ENI OPENS  xmgn2 VSS SUG OPENS  xmgp2 OPEN SUG VDD} \
    {xmgbp OPENB OPEN VDD  xmgbn OPENB OPEN VSS  -  -  -  -  -  -  -  -}

# dump
#            name   left  gate  right
set dump {
             xmdp0  VSS   DMP   DMP
             xmdp1  DMP   DMP   VSS
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# a kit cell, with the height of its strips probed too
proc cell {model w l side} {
    set cell [mos_cell $model $w $l $side]
    if {![dict exists $::geometry($cell) strip]} {
        load $cell
        lassign [dict get $::geometry($cell) bounds] x0 y0 x1 y1
        set x [dict get $::geometry($cell) right]
        lassign [extent m1 [expr {$x - 0.01}] $y0 [expr {$x + 0.01}] $y1] sx0 low sx1 high
        dict set ::geometry($cell) strip [list $low $high]
        dict set ::geometry($cell) side $side
    }
    return $cell
}

set finger_cell [cell pfet_lvt 1 20 top]
set fine_cell   [cell pfet_lvt 6 0.5 bottom]
set seg_cell    [cell pfet_lvt 2 0.5 bottom]
set dump_cell   [cell nfet 7.9 8.6 top]
array set row_cell [list \
    P1 [cell pfet 0.84 1 bottom] N1 [cell nfet 0.42 1 top] \
    N2 [cell nfet 0.42 1 bottom] P2 [cell pfet 0.84 1 top]]

proc shape {cell key} {return [dict get $::geometry($cell) $key]}

load $top

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Vertical wires are m2 lanes and horizontal ones m3 tracks, except the
# switches' strip nets and the divider's joins, which run in m4. Every lane is
# kept for the spacing check at the end.

proc device {name cell x y} {
    place $cell $name $x $y
    lassign [shape $cell strip] low high
    set ::pin($name) [dict create cell $cell x $x y $y \
        left [expr {$x + [shape $cell left]}] right [expr {$x + [shape $cell right]}] \
        pad [expr {$y + [shape $cell pad]}] \
        low [expr {$y + $low}] high [expr {$y + $high}] strip [expr {$y + ($low + $high) / 2}]]
}

proc pin {name key} {return [dict get $::pin($name) $key]}

# a strip (left or right) or the gate pad tied to the ring in li
proc tie {name what} {
    set cell [pin $name cell]
    set gate [expr {$what eq "gate"}]
    set ring [expr {([shape $cell side] eq "top") == $gate ? "ring_top" : "ring_bottom"}]
    set x [pin $name [expr {$gate ? "x" : $what}]]
    set y [pin $name [expr {$gate ? "pad" : "strip"}]]
    rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {[pin $name y] + [shape $cell $ring]}]
}

# m2 lane at X through via1s at TERMINALS (strips, or pads when LONG is x)
# and via2s onto the tracks at TRACKS, reaching past them to SPAN.
proc lane {net x terminals tracks {long y} {span {}}} {
    set ys [concat $terminals $tracks $span]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    foreach y $terminals {via1 $x $y $long}
    foreach y $tracks {
        via2 $x $y
        lappend ::reach3($y,$net) $x
    }
    lappend ::lanes [list $net [on_grid $x] [expr {$low - 0.2}] [expr {$high + 0.2}]]
}

# from m1 or m2 up to an m4 track
proc rise {net x y from} {
    stack $x $y $from m4
    square m3 $x $y 0.5
    lappend ::reach4($y,$net) $x
}

# the tracks of one metal, over what reached them
proc tracks {layer width} {
    upvar #0 reach[string index $layer end] reach
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] y net
        set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
        set x1 [expr {max([tcl::mathfunc::max {*}$reach($key)] + 0.3, $x0 + 1.0)}]
        rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
        set ::at($net) [list $layer [expr {$x0 + 0.1}] $y]
        lappend spans([on_grid $y]) [list $net $x0 $x1]
    }
    foreach y [array names spans] {
        foreach a $spans($y) {
            foreach b $spans($y) {
                lassign $a net_a a0 a1
                lassign $b net_b b0 b1
                if {$net_a ne $net_b && $a0 <= $b0 && $b0 < $a1 + 0.3} {
                    error "$layer tracks of $net_a and $net_b meet at y $y"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# Four rows, P1 over N1 and N2 over P2, the two nfet rows sharing a ring row.
# The gates of each pair face each other, so one m2 lane joins the strips or
# the gates of a column, and short m3 tracks join the lanes. A latch takes
# two columns and a NAND gate one. The latches of bits 0 to 4 stand under
# their fine switches, and the decoder under the segment switches.

set pitch [expr {-2 * [shape $row_cell(P1) ring_left]}]
set gap   0.4

lassign [shape $row_cell(P2) bounds] x0 y0 x1 y1
set row_y(P2) [expr {-$y0}]
set row_y(N2) [expr {$row_y(P2) + $y1 + $gap - [lindex [shape $row_cell(N2) bounds] 1]}]
set row_y(N1) [expr {$row_y(N2) + [shape $row_cell(N2) ring_top] - [shape $row_cell(N1) ring_bottom]}]
set row_y(P1) [expr {$row_y(N1) + [lindex [shape $row_cell(N1) bounds] 3] + $gap
                     - [lindex [shape $row_cell(P1) bounds] 1]}]
set logic_top [expr {$row_y(P1) + [lindex [shape $row_cell(P1) bounds] 3]}]
set p1_rail [expr {$row_y(P1) + [shape $row_cell(P1) ring_top]}]
set vss_rail [expr {$row_y(N1) + [shape $row_cell(N1) ring_bottom]}]
set p2_rail [expr {$row_y(P2) + [shape $row_cell(P2) ring_bottom]}]

# Track levels, 0.7 apart: B under P2, TQ between N2 and P2, TM over N2,
# T3 and T4 over N1, U between N1 and P1, T1 and T2 over P1, and the jogs J
# above the logic. The two columns of a latch take OPEN and OPENB on
# opposite rows, so each net has a track over P1 and one over N1, and every
# gate leaves its pad away from the other.
set level(B2) [expr {$row_y(P2) - 1.2}]
set level(B1) [expr {$row_y(P2) - 0.5}]
set level(TQ) [expr {$row_y(N2) - 1.1}]
set level(TM) [expr {$row_y(N2) + 0.11}]
set level(T4) [expr {$level(TM) + 0.7}]
set level(T3) [expr {$level(T4) + 0.7}]
set level(U1) [expr {$level(T3) + 0.7}]
set level(U2) [expr {$level(U1) + 0.7}]
set level(U3) [expr {$level(U2) + 0.7}]
set level(T2) [expr {$level(U3) + 0.7}]
set level(T1) [expr {$level(T2) + 0.7}]
set level(J1) [expr {$level(T1) + 0.7}]
set level(J2) [expr {$level(J1) + 0.7}]

set c 0
foreach column $logic {
    set x [expr {$c * $pitch}]
    foreach row {P1 N1 N2 P2} {name left gate right} $column {
        if {$name eq "-"} continue
        device $name $row_cell($row) $x $row_y($row)
        set side_net($c,$row,L) $left
        set side_net($c,$row,G) $gate
        set side_net($c,$row,R) $right
        set bulk [expr {[string index $row 0] eq "P" ? "VDD" : "VSS"}]
        if {$left eq $bulk} {tie $name left}
        if {$right eq $bulk} {tie $name right}
        set at_row($c,$row) $name
    }
    incr c
}
set columns $c

# The terminals on one side (L, G or R) of the given rows of column C, joined
# by a lane to the given levels; the net comes from the table.
proc wire {c side rows levels} {
    set net $::side_net($c,[lindex $rows 0],$side)
    set ys {}
    foreach row $rows {
        if {$::side_net($c,$row,$side) ne $net} {error "column $c side $side mixes nets"}
        set device $::at_row($c,$row)
        lappend ys [pin $device [expr {$side eq "G" ? "pad" : "strip"}]]
    }
    set x [expr {$c * $::pitch + [dict get {L -1 G 0 R 1} $side] * [shape $::row_cell(P1) right]}]
    lane $net $x $ys [lmap name $levels {set ::level($name)}] [expr {$side eq "G" ? "x" : "y"}]
    return [list $net $x [tcl::mathfunc::max {*}$ys]]
}

# between columns C and C + 1
proc between {c} {return [expr {($c + 0.5) * $::pitch}]}

# a lane that goes on up to the switches: its x and its top so far
proc outlet {net x top} {set ::outlet($net) [list $x $top]}

# latches: TRIM's pad on U3, M on TM, QB on TQ and the whole of column b on Q
for {set k 0} {$k <= 6} {incr k} {
    set a [expr {2 * $k}]
    set b [expr {$a + 1}]
    wire $a L {P1 N1} U3
    wire $a L {N2 P2} TQ
    wire $a G P1 T1
    wire $a G N1 T3
    wire $a G {N2 P2} TM
    wire $a R {P1 N1} TM
    wire $b G P1 T2
    wire $b G N1 T4
    wire $b G {N2 P2} TQ
    wire $b R {P1 N1} TM
    # bit 5 feeds the decoder only, bit 6 the decoder and two segments
    switch $k {
        5 {
            wire $b L {P1 N1 N2 P2} B1
            lane QB$k [between $a] {} [list $level(TQ) $level(B2)]
        }
        6 {
            outlet {*}[wire $b L {P1 N1 N2 P2} U1]
            lane QB$k [between $a] {} [list $level(TQ) $level(U2)]
            outlet QB$k [between $a] $level(U2)
        }
        default {
            outlet {*}[wire $b L {P1 N1 N2 P2} {}]
            lane QB$k [between $a] {} $level(TQ)
            outlet QB$k [between $a] $level(TQ)
        }
    }
}

# decoder: NAND1, the inverters, NAND4, NAND2, NAND3
foreach c {14 16 17 18} output {U3 TM {} {}} upper {U1 U2 U1 U2} lower {B2 B1 B1 B2} {
    outlet {*}[wire $c L {P1 N1 P2} $output]
    wire $c R {N1 N2} {}
    wire $c G {P1 N1} $upper
    wire $c G {N2 P2} $lower
}
outlet {*}[wire 15 L {P1 N1} {}]
wire 15 L {N2 P2} TQ
wire 15 G {P1 N1} U3
wire 15 G {N2 P2} TM
lane P4 [between 14] {} $level(TQ)
outlet P4 [between 14] $level(TQ)

# latch control
wire 19 L {P1 N1 P2} {T2 T3}
wire 19 R {N1 N2} {}
wire 19 G {P1 N1} U3
wire 19 G {N2 P2} TQ
wire 20 L {P1 N1} {T1 T4}
wire 20 G {P1 N1} T3

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# One row over the logic, gates down. Each bit's dump switch stands on its
# latch's Q lane with the NGATE switch beside it, and the segment switches
# from xms0f on N1's lane, so the other gates jog on two tracks. Strips rise
# to m4 tracks over the row, and the divider's buses come down onto the fine
# strips.

set switch_pitch [expr {-2 * [shape $fine_cell ring_left]}]
set pad_y        [expr {$level(J2) + 0.35}]
set switch_cell(6) $fine_cell
set switch_cell(2) $seg_cell
set switch_bottom [expr {$pad_y - [shape $fine_cell pad] + [lindex [shape $fine_cell bounds] 1]}]
set switch_top    [expr {$pad_y - [shape $fine_cell pad] + [lindex [shape $fine_cell bounds] 3]}]

foreach k {0 1 2 3 4} {
    set x_of(xmd$k) [lindex $outlet(Q$k) 0]
    set x_of(xmo$k) [expr {$x_of(xmd$k) - $switch_pitch}]
}
set x_of(xmdt) [expr {$x_of(xmd4) + $switch_pitch}]
set segments [lmap {name w left gate right} $switches {if {$w != 2} continue; set name}]
set x [expr {[lindex $outlet(N1) 0] - [lsearch $segments xms0f] * $switch_pitch}]
foreach name $segments {
    set x_of($name) $x
    set x [expr {$x + $switch_pitch}]
}

# m4 tracks of the strips, above the row's bottom
array set strip_level {DMP 1.4 NGATE 2.4 ISEG0 3.4 ISEG1 4.4 ISEG2 5.4 ISEG3 6.4 LIN 7.4}
foreach net [array names strip_level] {
    set strip_level($net) [expr {$switch_bottom + $strip_level($net)}]
}

# gate jogs
array set jog {QB0 J1 QB1 J1 QB2 J1 QB3 J1 QB4 J1 QB6 J1 P4 J1 N4 J1 N3 J1 Q6 J2 P1 J2 N2 J2}

set previous ""
set previous_gate ""
foreach {name w left gate right} $switches {
    set x $x_of($name)
    device $name $switch_cell($w) $x [expr {$pad_y - [shape $switch_cell($w) pad]}]
    set pad [pin $name pad]
    if {$gate eq "VSS"} {
        lane VSS $x [list $pad $vss_rail] {} x
    } elseif {$gate eq $previous_gate} {
        # same gate as its neighbour, joined under the shared ring
        rect m1 [pin $previous x] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    } elseif {abs([lindex $outlet($gate) 0] - $x) < 0.01} {
        lane $gate $x [list $pad] {} x [lindex $outlet($gate) 1]
    } else {
        set track $level($jog($gate))
        lane $gate $x [list $pad] [list $track] x
        lassign $outlet($gate) out end
        lane $gate $out {} [list $track] y $end
    }
    set previous $name
    set previous_gate $gate
    foreach side {left right} net [list $left $right] {
        set xs [pin $name $side]
        if {[string match F* $net]} {
            lappend f_strips($net) $xs
            continue
        }
        set level4 $strip_level($net)
        set y [expr {min(max($level4, [pin $name low] + 0.2), [pin $name high] - 0.2)}]
        lane $net $xs [list $y] {} y $level4
        rise $net $xs $level4 m2
        if {$net eq "LIN"} {lappend lin_strips $xs}
    }
}

# fine strips of a pair joined in m1, the bus landing on the right one
set y [expr {($switch_bottom + $switch_top) / 2}]
set land [expr {[pin xmd0 high] - 0.3}]
foreach net [array names f_strips] {
    set xs [lsort -real $f_strips($net)]
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.115}] [expr {$y + 0.15}]
    set bus_x($net) [lindex $xs end]
    stack $bus_x($net) $land m1 m3
    lappend lanes [list $net [on_grid $bus_x($net)] [expr {$land - 0.2}] [expr {$land + 0.2}]]
}

# ------------------------------------------------------------------------------
# Fine divider
# ------------------------------------------------------------------------------
# Two columns that share their middle ring column and every ring row. LIN
# takes the outer strips, XREF the gate bars, and each drain runs in m1 along
# its finger to the bit's m3 bus. The left column's buses stand over the fine
# switches and go down to them. The right column's join them in m4 across
# the middle of the array, except FT's, which goes down to its switch.

set finger_pitch [expr {[shape $finger_cell ring_top] - [shape $finger_cell ring_bottom]}]
set column_pitch [expr {-2 * [shape $finger_cell ring_left]}]
set rows [expr {[llength $fingers] / 4}]
lassign [shape $finger_cell bounds] x0 y0 x1 y1
set array_bottom $switch_top
set array_top [expr {$array_bottom + $y1 - $y0 + ($rows - 1) * $finger_pitch}]
set column_x(0) [expr {$bus_x(F4) + 0.3 - [shape $finger_cell right]}]
set column_x(1) [expr {$column_x(0) + $column_pitch}]
set outer(0) [expr {$column_x(0) + [shape $finger_cell left]}]
set outer(1) [expr {$column_x(1) + [shape $finger_cell right]}]
set inner(0) [expr {$column_x(0) + [shape $finger_cell right]}]
set inner(1) [expr {$column_x(1) + [shape $finger_cell left]}]

# right column buses, FT's over its switch
set bus(1,FT) $bus_x(FT)
foreach net {F4 F3 F2 F1} step {1 2 3 4} {
    set bus(1,$net) [expr {$bus_x(FT) + 1.5 * $step}]
}
foreach net {F0 F1 F2 F3 F4} {set bus(0,$net) $bus_x($net)}
set gate_x(0) [expr {($bus(0,F0) + $bus(0,F1)) / 2}]
set gate_x(1) [expr {$bus(1,F1) + 3.0}]

# m4 joiners across the middle of the array
set middle [expr {($array_bottom + $array_top) / 2}]
foreach net {LIN XREF F1 F2 F3 F4} step {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set join($net) [expr {$middle + $step}]
}

set row 0
foreach {finger_name(0) drain_net(0) finger_name(1) drain_net(1)} $fingers {
    set y [expr {$array_top - $y1 - $row * $finger_pitch}]
    foreach column {0 1} {
        set finger $finger_name($column)
        if {$finger eq "dummy"} {
            set finger dummy${row}_$column
            device $finger $finger_cell $column_x($column) $y
            foreach what {left right gate} {tie $finger $what}
            continue
        }
        device $finger $finger_cell $column_x($column) $y
        set strip [pin $finger strip]
        lappend lin_ys($column) $strip
        lappend gate_ys($column) [pin $finger pad]
        set drain $drain_net($column)
        set x $bus($column,$drain)
        rect m1 $inner($column) [expr {$strip - 0.16}] $x [expr {$strip + 0.16}]
        stack $x $strip m1 m3
        lappend lanes [list $drain [on_grid $x] [expr {$strip - 0.2}] [expr {$strip + 0.2}]]
        lappend bus_ys($column,$drain) $strip
    }
    incr row
}

foreach column {0 1} {
    lane LIN $outer($column) $lin_ys($column) {} y $join(LIN)
    rise LIN $outer($column) $join(LIN) m2
    lane XREF $gate_x($column) $gate_ys($column) {} x $join(XREF)
    rise XREF $gate_x($column) $join(XREF) m2
}
foreach key [array names bus_ys] {
    lassign [split $key ,] column net
    set x $bus($column,$net)
    set ys $bus_ys($key)
    if {[info exists bus_x($net)] && $x == $bus_x($net)} {lappend ys $land}
    if {[info exists join($net)]} {
        lappend ys $join($net)
        via3 $x $join($net)
        lappend reach4($join($net),$net) $x
    }
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# LIN down onto the nearest segment switch's LIN strip
set x [lindex [lsort -real -command {apply {{a b} {
    expr {abs($a - $::outer(1)) < abs($b - $::outer(1)) ? -1 : 1}}}} $lin_strips] 0]
rect m4 [expr {$x - 0.2}] $strip_level(LIN) [expr {$x + 0.2}] $join(LIN)
lappend reach4($join(LIN),LIN) $x

# ------------------------------------------------------------------------------
# Dump
# ------------------------------------------------------------------------------
# Under the logic. DMP comes down from the switches in m4 onto the m1 that
# joins both drains across the shared ring column.

set dump_pitch [expr {-2 * [shape $dump_cell ring_left]}]
set drop_x [pin xmd2 right]
lassign [shape $dump_cell bounds] x0 y0 x1 y1
set dump_y [expr {-$gap - $y1}]
set x [expr {$drop_x - $dump_pitch / 2}]
foreach {name left gate right} $dump {
    device $name $dump_cell $x $dump_y
    foreach side {left right} net [list $left $right] {
        if {$net eq "VSS"} {
            tie $name $side
        } else {
            # drain strip onto the gate bar
            set xs [pin $name $side]
            set inward [expr {$side eq "left" ? 1 : -1}]
            rect m1 [expr {$xs + $inward * 0.4}] [expr {[pin $name high] - 0.2}] \
                [expr {$xs - $inward * 0.115}] [expr {[pin $name pad] + 0.115}]
            lappend dump_strips $xs
        }
    }
    set x [expr {$x + $dump_pitch}]
}
set y [pin xmdp0 strip]
rect m1 [expr {[lindex $dump_strips 0] - 0.115}] [expr {$y - 0.15}] [expr {[lindex $dump_strips 1] + 0.115}] [expr {$y + 0.15}]
stack $drop_x $y m1 m4
square m3 $drop_x $y 0.5
rect m4 [expr {$drop_x - 0.2}] $y [expr {$drop_x + 0.2}] $strip_level(DMP)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# m1 rails on the ring rows, joined by m2 lanes between latches

proc rail {y x0 x1 step} {
    rect m1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
    for {set x $x0} {$x <= $x1 + 0.01} {set x [expr {$x + $step}]} {mcon $x $y}
}

set ring_x0 [shape $row_cell(P1) ring_left]
set ring_x1 [expr {($columns - 1) * $pitch - $ring_x0}]
rail $p1_rail $ring_x0 $ring_x1 $pitch
rail $vss_rail $ring_x0 $ring_x1 $pitch
rail $p2_rail $ring_x0 [expr {$ring_x1 - $pitch}] $pitch

set switch_rail [expr {$switch_bottom - [lindex [shape $fine_cell bounds] 1] + [shape $fine_cell ring_bottom]}]
set ring [shape $fine_cell ring_left]
set xs [lmap {name w left gate right} $switches {set x_of($name)}]
rect m1 [expr {[lindex $xs 0] + $ring - 0.145}] [expr {$switch_rail - 0.115}] \
    [expr {[lindex $xs end] - $ring + 0.145}] [expr {$switch_rail + 0.115}]
foreach x $xs {
    mcon [expr {$x + $ring}] $switch_rail
    mcon [expr {$x - $ring}] $switch_rail
}

set array_rail [expr {$array_bottom - [lindex [shape $finger_cell bounds] 1] + [shape $finger_cell ring_bottom]}]
rail $array_rail [expr {$column_x(0) + [shape $finger_cell ring_left]}] \
    [expr {$column_x(1) - [shape $finger_cell ring_left]}] [expr {$column_pitch / 8}]

lane VDD [between 3] [list $p2_rail $p1_rail $switch_rail $array_rail] {}
stack [between 1] [expr {$dump_y + [shape $dump_cell ring_top]}] li m2
lane VSS [between 1] [list $vss_rail] {} y [expr {$dump_y + [shape $dump_cell ring_top]}]

# one well from the logic's P1 row to the top of the array, closing the gaps
# between the rows and the fine pairs
lassign [shape $row_cell(P1) bounds] x0 y0 x1 y1
set well_x0 [tcl::mathfunc::min $x0 [expr {$x_of(xmo0) + [lindex [shape $fine_cell bounds] 0]}] [expr {$outer(0) - 1}]]
set well_x1 [tcl::mathfunc::max [expr {($columns - 1) * $pitch + $x1}] [expr {$outer(1) + 1}]]
rect nwell $well_x0 [expr {$row_y(P1) + $y0}] $well_x1 $array_top

# ------------------------------------------------------------------------------
# Tracks, checks and labels
# ------------------------------------------------------------------------------

tracks m3 $m3_width
tracks m4 0.4

# two nets' m2 lanes closer than the rule
foreach a $lanes {
    foreach b $lanes {
        lassign $a net_a xa a0 a1
        lassign $b net_b xb b0 b1
        if {$net_a ne $net_b && $xa <= $xb && $xb - $xa < 0.42 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
            error "m2 of $net_a at $xa and $net_b at $xb meet"
        }
    }
}

foreach net {VDD VSS ENI SUG XREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ISEG0 ISEG1 ISEG2 ISEG3 NGATE} {
    switch $net {
        VDD     {set place [list m1 [between 3] $switch_rail]}
        VSS     {set place [list m1 [between 3] $vss_rail]}
        default {set place $at($net)}
    }
    lassign $place layer x y
    area $x $y $x $y
    label $net c $layer
    port make
}
foreach net {OPEN LIN DMP Q5 Q6} {
    lassign $at($net) layer x y
    area $x $y $x $y
    label $net c $layer
}
foreach k {0 1 2 3 4} {
    set x [lindex $outlet(Q$k) 0]
    set y [pin xml${k}c strip]
    area $x $y $x $y
    label Q$k c m2
}

finish
quit -noprompt
