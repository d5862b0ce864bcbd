# ------------------------------------------------------------------------------
# out_bank.tcl  Layout of the output bank, Magic batch script
# ------------------------------------------------------------------------------

set top out_bank
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

#            name    model  w     l     drain  gate   source
set devices {
             xmrs0   nfet   7.9   8.6   XREF   NGATE  VSS
             xmrs1   nfet   7.9   8.6   XREF   NGATE  VSS
             xmrs2   nfet   7.9   8.6   XREF   NGATE  VSS
             xmrs3   nfet   7.9   8.6   XREF   NGATE  VSS
             xms00   nfet   7.9   8.6   X0     NGATE  VSS
             xms01   nfet   7.9   8.6   X0     NGATE  VSS
             xms02   nfet   7.9   8.6   X0     NGATE  VSS
             xms03   nfet   7.9   8.6   X0     NGATE  VSS
             xms10   nfet   7.9   8.6   X1     NGATE  VSS
             xms11   nfet   7.9   8.6   X1     NGATE  VSS
             xms12   nfet   7.9   8.6   X1     NGATE  VSS
             xms13   nfet   7.9   8.6   X1     NGATE  VSS
             xms20   nfet   7.9   8.6   X2     NGATE  VSS
             xms21   nfet   7.9   8.6   X2     NGATE  VSS
             xms22   nfet   7.9   8.6   X2     NGATE  VSS
             xms23   nfet   7.9   8.6   X2     NGATE  VSS
             xms30   nfet   7.9   8.6   X3     NGATE  VSS
             xms31   nfet   7.9   8.6   X3     NGATE  VSS
             xms32   nfet   7.9   8.6   X3     NGATE  VSS
             xms33   nfet   7.9   8.6   X3     NGATE  VSS
             xmrc0   nfet   2.8   1     NGATE  NCASC  XREF
             xmrc1   nfet   2.8   1     NGATE  NCASC  XREF
             xmrc2   nfet   2.8   1     NGATE  NCASC  XREF
             xmrc3   nfet   2.8   1     NGATE  NCASC  XREF
             xmc00   nfet   2.8   1     IOUT0  NCASC  X0
             xmc01   nfet   2.8   1     IOUT0  NCASC  X0
             xmc02   nfet   2.8   1     IOUT0  NCASC  X0
             xmc03   nfet   2.8   1     IOUT0  NCASC  X0
             xmc10   nfet   2.8   1     IOUT1  NCASC  X1
             xmc11   nfet   2.8   1     IOUT1  NCASC  X1
             xmc12   nfet   2.8   1     IOUT1  NCASC  X1
             xmc13   nfet   2.8   1     IOUT1  NCASC  X1
             xmc20   nfet   2.8   1     IOUT2  NCASC  X2
             xmc21   nfet   2.8   1     IOUT2  NCASC  X2
             xmc22   nfet   2.8   1     IOUT2  NCASC  X2
             xmc23   nfet   2.8   1     IOUT2  NCASC  X2
             xmc30   nfet   2.8   1     IOUT3  NCASC  X3
             xmc31   nfet   2.8   1     IOUT3  NCASC  X3
             xmc32   nfet   2.8   1     IOUT3  NCASC  X3
             xmc33   nfet   2.8   1     IOUT3  NCASC  X3
             xmcb    nfet   1.6   10    NCASC  NCASC  VSS
             xmoffc  nfet   0.7   0.5   NCASC  ENB    VSS
             xmoffg  nfet   0.7   0.5   NGATE  ENB    VSS
             dsink   nfet   7.9   8.6   VSS    VSS    VSS
             dcasc   nfet   2.8   1     VSS    VSS    VSS
}
foreach {name model w l drain gate source} $devices {
    set device($name) [list $model $w $l $drain $gate $source]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The sinks form one array of two rows that share their middle guard ring,
# gates towards it, so that a single m1 bar between the rows takes NGATE.
# Each row reads the same from both ends and the reference holds the same
# columns in both, so every branch has its centroid at the array's centre.
# Outputs 0 and 3 take the outer places of one row and the inner ones of
# the other, and likewise 1 and 2.
#
# The cascodes sit in one row under the sinks. Each stands under its own
# sink with its source strip in line with the sink's drain strip, so one
# straight m2 column joins the pair. The upper row is mirrored, drains on
# the left, so that its columns pass the lower row over source strips. A
# lower-row cascode and the upper-row one of the next column then share a
# ring, so the cascode row keeps the array's order in pairs, with a dummy
# at each end. Rings of cells of another size only abut, since their
# contacts would not coincide.
#
# The cascode-bias diode and the two power-down switches fill the cascode
# row's ends. All three have their gate pads on the line of the cascodes'
# NCASC bar.

#               columns, left to right
set lower_row  {dsink xms00 xms10 xmrs0 xms20 xms30 xms31 xms21 xmrs1 xms11 xms01 dsink}
set upper_row  {dsink xms32 xms22 xmrs2 xms12 xms02 xms03 xms13 xmrs3 xms23 xms33 dsink}

set cascode_of [dict create]
foreach name [concat $lower_row $upper_row] {
    dict set cascode_of $name [expr {$name eq "dsink" ? "dcasc" : [string map {xms xmc xmrs xmrc} $name]}]
}

# tracks in m3 from the bottom, the outputs apart with VSS between them
set output_tracks {IOUT0 VSS IOUT1 VSS IOUT2 VSS IOUT3}
set inner_tracks  {X0 X1 X2 X3 XREF}

set output_pitch 0.7
set inner_pitch  0.8
set strip_margin 0.19

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc cell_of {name gate_side} {
    lassign $::device($name) model w l
    return [mos_cell $model $w $l $gate_side]
}

proc shape_of {name gate_side} {
    return $::geometry([cell_of $name $gate_side])
}

# strip ends from the centre; a gate pad pushes the strip away by 0.155
proc strip_span {name gate_side} {
    set w [lindex $::device($name) 1]
    set shift [expr {$gate_side eq "top" ? -0.155 : 0.155}]
    return [list [expr {$shift - $w / 2.0}] [expr {$shift + $w / 2.0}]]
}

# every cell is generated here, before the top cell is loaded
set sink_low  [shape_of xms00 top]
set sink_high [shape_of xms00 bottom]
set casc      [shape_of xmc00 bottom]
set bias      [shape_of xmcb bottom]
set switch    [shape_of xmoffc bottom]

# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------
# x = 0 at the sink array's left edge, y = 0 at the cascode row's bottom.

set sink_pitch [expr {-2 * [dict get $sink_low ring_left]}]
set casc_pitch [expr {-2 * [dict get $casc ring_left]}]
set sink_left  [dict get $sink_low left]
set sink_right [dict get $sink_low right]
set casc_strip [dict get $casc right]
set columns    [llength $lower_row]

for {set k 0} {$k < $columns} {incr k} {
    set cx($k) [expr {-[lindex [dict get $sink_low bounds] 0] + $k * $sink_pitch}]
    set drain_low($k)  [expr {$cx($k) + $sink_right}]
    set drain_high($k) [expr {$cx($k) + $sink_left}]
}
set array_right [expr {$cx([expr {$columns - 1}]) + [lindex [dict get $sink_low bounds] 2]}]

# a lower cascode and the next upper one must share their ring column
if {abs(($drain_high(1) + $casc_strip) - ($drain_low(0) - $casc_strip) - $casc_pitch) > 0.001} {
    error "cascode pair does not close on one ring"
}

set cy_casc          [expr {-[lindex [dict get $casc bounds] 1]}]
set ring_casc_bottom [expr {$cy_casc + [dict get $casc ring_bottom]}]
set ring_casc_top    [expr {$cy_casc + [dict get $casc ring_top]}]
set pad_line         [expr {$cy_casc + [dict get $casc pad]}]
set cy_low           [expr {$cy_casc + [lindex [dict get $casc bounds] 3] - [lindex [dict get $sink_low bounds] 1]}]
set ring_sink_bottom [expr {$cy_low + [dict get $sink_low ring_bottom]}]
set ring_middle      [expr {$cy_low + [dict get $sink_low ring_top]}]
set cy_high          [expr {$ring_middle - [dict get $sink_high ring_bottom]}]
set ring_sink_top    [expr {$cy_high + [dict get $sink_high ring_top]}]

# bias diode and switches on the cascodes' bottom ring, abutting the end
# cascodes
set cy_bias    [expr {$ring_casc_bottom - [dict get $bias ring_bottom]}]
set cy_switch  [expr {$ring_casc_bottom - [dict get $switch ring_bottom]}]
set casc_first [expr {$drain_low(0) - $casc_strip}]
set casc_last  [expr {$drain_high([expr {$columns - 1}]) + $casc_strip}]
set cx_bias    [expr {$casc_first + [lindex [dict get $casc bounds] 0] - [lindex [dict get $bias bounds] 2]}]
set cx_offc    [expr {$casc_last + [lindex [dict get $casc bounds] 2] - [lindex [dict get $switch bounds] 0]}]
set cx_offg    [expr {$cx_offc - 2 * [dict get $switch ring_left]}]
set cell_left  [expr {$cx_bias + [lindex [dict get $bias bounds] 0]}]
set cell_right $array_right

# ------------------------------------------------------------------------------
# Devices placed
# ------------------------------------------------------------------------------

load $top

for {set k 0} {$k < $columns} {incr k} {
    set low  [lindex $lower_row $k]
    set high [lindex $upper_row $k]
    set id [expr {$low eq "dsink" ? "dsink_l$k" : $low}]
    place [cell_of $low top] $id $cx($k) $cy_low
    set id [expr {$high eq "dsink" ? "dsink_h$k" : $high}]
    place [cell_of $high bottom] $id $cx($k) $cy_high

    # a lower cascode has its source on the right, an upper one on the left
    set casc_low($k)  [expr {$drain_low($k) - $casc_strip}]
    set casc_high($k) [expr {$drain_high($k) + $casc_strip}]
    if {$k < $columns - 1} {
        set name [dict get $cascode_of $low]
        set id [expr {$name eq "dcasc" ? "dcasc_l$k" : $name}]
        place [cell_of $name bottom] $id $casc_low($k) $cy_casc
    }
    if {$k > 0} {
        set name [dict get $cascode_of $high]
        set id [expr {$name eq "dcasc" ? "dcasc_h$k" : $name}]
        place [cell_of $name bottom] $id $casc_high($k) $cy_casc
    }
}
place [cell_of xmcb bottom] xmcb $cx_bias $cy_bias
place [cell_of xmoffc bottom] xmoffc $cx_offc $cy_switch
place [cell_of xmoffg bottom] xmoffg $cx_offg $cy_switch

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# The sources reach VSS through m1 rails on the rings that they face, and
# the rails are joined round the array's ends. Through the rings' li alone
# the sources would sit millivolts apart across the array, which the sinks
# would read as offset.

set low_span  [strip_span xms00 top]
set high_span [strip_span xms00 bottom]
set casc_span [strip_span xmc00 bottom]
set bias_span [strip_span xmcb bottom]
set sw_span   [strip_span xmoffc bottom]
set ring_x0   [expr {$cx(0) + [dict get $sink_low ring_left]}]
set ring_x1   [expr {$cx([expr {$columns - 1}]) - [dict get $sink_low ring_left]}]
set cell_top  [expr {$cy_high + [lindex [dict get $sink_high bounds] 3]}]

proc tie {x y0 y1} {
    rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc jumper {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

set rail_low  [list [expr {$ring_casc_top - 0.15}] [expr {$ring_sink_bottom + 0.25}]]
set rail_high [list [expr {$ring_sink_top - 0.25}] $cell_top]
rect m1 [expr {$ring_x0 - 0.15}] [lindex $rail_low 0] [expr {$ring_x1 + 0.15}] [lindex $rail_low 1]
rect m1 [expr {$ring_x0 - 0.15}] [lindex $rail_high 0] [expr {$ring_x1 + 0.15}] [lindex $rail_high 1]
set ring_rows [list $ring_sink_bottom [expr {($ring_sink_bottom + $ring_middle) / 2}] \
    $ring_middle [expr {($ring_middle + $ring_sink_top) / 2}] $ring_sink_top]
foreach x [list $ring_x0 $ring_x1] {
    rect m1 [expr {$x - 0.15}] $ring_sink_bottom [expr {$x + 0.15}] $ring_sink_top
    foreach y $ring_rows {mcon $x $y}
}
for {set k 0} {$k < $columns} {incr k} {
    foreach x [list [expr {$cx($k) - $sink_pitch / 2}] $cx($k)] {
        mcon $x $ring_sink_bottom
        mcon $x $ring_sink_top
    }
}

# cascode rings, each pair's ends and shared column
for {set k 0} {$k < $columns - 1} {incr k} {
    set left  [expr {$casc_low($k) + [dict get $casc ring_left]}]
    set right [expr {$casc_high([expr {$k + 1}]) - [dict get $casc ring_left]}]
    foreach x [list $left [expr {($left + $right) / 2}] $right] {mcon $x $ring_casc_top}
}

# ------------------------------------------------------------------------------
# Sinks
# ------------------------------------------------------------------------------

set low_strip0  [expr {$cy_low + [lindex $low_span 0]}]
set high_strip1 [expr {$cy_high + [lindex $high_span 1]}]
set casc_top    [expr {$cy_casc + [lindex $casc_span 1] - $strip_margin}]
set casc_bottom [expr {$cy_casc + [lindex $casc_span 0] + $strip_margin}]
set high_via    [expr {$cy_high + [lindex $high_span 0] + $strip_margin}]

# IOUT1 and IOUT2 land on the cascode strips and IOUT0 lies below them, so
# only IOUT3's columns cross a track, and that one a shield.
set k 0
foreach net $output_tracks {
    set track_y($net,$k) [expr {$m3_width / 2 + 0.05 + $k * $output_pitch}]
    if {$net ne "VSS"} {set track_y($net) $track_y($net,$k)}
    incr k
}
set k 0
foreach net $inner_tracks {
    set track_y($net) [expr {$low_strip0 + $strip_margin + 0.1 + $k * $inner_pitch}]
    incr k
}
foreach net {IOUT1 IOUT2} {
    if {$track_y($net) < $casc_bottom || $track_y($net) > $casc_top} {error "$net misses the cascode strips"}
}

# NGATE bar over the middle ring, from the first active pad to the last
set pad_low  [expr {$cy_low + [dict get $sink_low pad]}]
set pad_high [expr {$cy_high + [dict get $sink_high pad]}]
set pad_half [expr {[lindex $device(xms00) 2] / 2.0 - 0.02}]
set bus_x0   [expr {$cx(1) - $pad_half}]
set bus_x1   [expr {$cx([expr {$columns - 2}]) + $pad_half}]
set bus_y    [expr {($pad_low + $pad_high) / 2}]
rect m1 $bus_x0 [expr {$pad_low - 0.115}] $bus_x1 [expr {$pad_high + 0.115}]

for {set k 0} {$k < $columns} {incr k} {
    set low  [lindex $lower_row $k]
    set high [lindex $upper_row $k]
    set source_low  [expr {$cx($k) + $sink_left}]
    set source_high [expr {$cx($k) + $sink_right}]

    # sources to the outer rails
    foreach x [list $source_low {*}[expr {$low eq "dsink" ? $drain_low($k) : ""}]] {
        tie $x $ring_sink_bottom $cy_low
        jumper $x $ring_sink_bottom [expr {$low_strip0 + 0.1}]
    }
    foreach x [list $source_high {*}[expr {$high eq "dsink" ? $drain_high($k) : ""}]] {
        tie $x $cy_high $ring_sink_top
        jumper $x [expr {$high_strip1 - 0.1}] $ring_sink_top
    }
    # dummy gates to the middle ring
    if {$low eq "dsink"} {
        rect locali [expr {$cx($k) - 0.3}] $pad_low [expr {$cx($k) + 0.3}] $ring_middle
        rect locali [expr {$cx($k) - 0.3}] $ring_middle [expr {$cx($k) + 0.3}] $pad_high
        continue
    }

    # drain columns, sink to cascode
    foreach sink [list $low $high] x [list $drain_low($k) $drain_high($k)] {
        set net [lindex $device($sink) 3]
        set y $track_y($net)
        set end [expr {$sink eq $low ? $y : $high_via}]
        via1 $x $casc_top y
        rect m2 [expr {$x - $via1_size / 2}] $casc_top [expr {$x + $via1_size / 2}] $end
        via1 $x $end y
        via2 $x $y
        lappend reach($net) $x
    }
}

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

set casc_pad_half [expr {[lindex $device(xmc00) 2] / 2.0 - 0.02}]

for {set k 0} {$k < $columns} {incr k} {
    foreach row {low high} side {-1 1} {
        if {($row eq "low" && $k == $columns - 1) || ($row eq "high" && $k == 0)} continue
        set sink [lindex [expr {$row eq "low" ? $lower_row : $upper_row}] $k]
        set centre [set casc_$row\($k)]
        set name [dict get $cascode_of $sink]

        # dummies tied to the rings
        if {$name eq "dcasc"} {
            foreach x [list [expr {$centre - $casc_strip}] [expr {$centre + $casc_strip}]] {
                tie $x $cy_casc $ring_casc_top
                jumper $x [expr {$cy_casc + [lindex $casc_span 1] - 0.1}] $ring_casc_top
            }
            rect locali [expr {$centre - 0.3}] $ring_casc_bottom [expr {$centre + 0.3}] $pad_line
            continue
        }

        # drain column, to its output track or up to the NGATE bar
        set x [expr {$centre + $side * $casc_strip}]
        set net [lindex $device($name) 3]
        if {$net eq "NGATE"} {
            via1 $x $casc_top y
            rect m2 [expr {$x - $via1_size / 2}] $casc_top [expr {$x + $via1_size / 2}] $bus_y
            via1 $x $bus_y y
            continue
        }
        set y $track_y($net)
        set via [expr {min(max($y, $casc_bottom), $casc_top)}]
        via1 $x $via y
        rect m2 [expr {$x - $via1_size / 2}] $via [expr {$x + $via1_size / 2}] $y
        via2 $x $y
        lappend reach($net) $x
    }
}

# NCASC bar on the active pads
set ncasc_x0 [expr {$casc_high(1) - $casc_pad_half}]
set ncasc_x1 [expr {$casc_low([expr {$columns - 2}]) + $casc_pad_half}]
rect m1 $ncasc_x0 [expr {$pad_line - 0.115}] $ncasc_x1 [expr {$pad_line + 0.115}]

# ------------------------------------------------------------------------------
# Bias diode and switches
# ------------------------------------------------------------------------------

# diode: drain strip joined to its pad, source strip up to the rail
set bias_pad_half [expr {[lindex $device(xmcb) 2] / 2.0 - 0.02}]
set drain [expr {$cx_bias - [dict get $bias right]}]
set source [expr {$cx_bias + [dict get $bias right]}]
rect m1 [expr {$drain - 0.115}] [expr {$pad_line - 0.115}] [expr {$cx_bias - $bias_pad_half + 0.3}] \
    [expr {$cy_bias + [lindex $bias_span 0] + 0.2}]
set bias_ring [expr {$cy_bias + [dict get $bias ring_top]}]
tie $source $cy_bias $bias_ring
jumper $source [expr {$cy_bias + [lindex $bias_span 1] - 0.1}] [lindex $rail_low 0]
mcon $source $bias_ring

# NCASC from the cascode bar past the dummy to the diode and the left edge
set x [expr {$casc_high(1) - 0.2}]
via1 $x $pad_line x
via1 [expr {$cx_bias + $bias_pad_half - 0.3}] $pad_line x
rect m2 $cell_left [expr {$pad_line - 0.13}] $x [expr {$pad_line + 0.13}]
set port_at(NCASC) [list m2 $cell_left $pad_line]

# switches: sources up to the rail, gates on one ENB bar to the right edge
set switch_ring [expr {$cy_switch + [dict get $switch ring_top]}]
set switch_via  [expr {$cy_switch + [lindex $sw_span 1] - $strip_margin}]
set switch_half [dict get $switch right]
foreach x [list [expr {$cx_offc + $switch_half}] [expr {$cx_offg - $switch_half}]] {
    tie $x $cy_switch $switch_ring
    jumper $x [expr {$cy_switch + [lindex $sw_span 1] - 0.1}] [lindex $rail_low 0]
    mcon $x $switch_ring
}
set gate_half [expr {[lindex $device(xmoffc) 2] / 2.0 - 0.02}]
rect m1 [expr {$cx_offc - $gate_half}] [expr {$pad_line - 0.115}] $cell_right [expr {$pad_line + 0.115}]
set port_at(ENB) [list m1 $cell_right $pad_line]

# NCASC switch, from the bar's right end past the dummy
set x0 [expr {$casc_low([expr {$columns - 2}]) + 0.2}]
set x1 [expr {$cx_offc - $switch_half}]
via1 $x0 $pad_line x
via1 $x1 $switch_via y
rect m2 [expr {$x0 - 0.13}] [expr {$pad_line - 0.13}] [expr {$x1 + 0.13}] [expr {$pad_line + 0.13}]
rect m2 [expr {$x1 - 0.13}] [expr {$pad_line - 0.13}] [expr {$x1 + 0.13}] $switch_via

# NGATE switch, up beside the dummies and over to the bar's right end
set x0 [expr {$bus_x1 - 0.3}]
set x1 [expr {$cx_offg + $switch_half}]
via1 $x1 $switch_via y
via1 $x0 $bus_y x
rect m2 [expr {$x1 - 0.13}] $switch_via [expr {$x1 + 0.13}] [expr {$bus_y + 0.13}]
rect m2 [expr {$x0 - 0.13}] [expr {$bus_y - 0.13}] [expr {$x1 + 0.13}] [expr {$bus_y + 0.13}]

# NGATE to the left edge in m3, since the upper row's columns cross m2 there
set x [expr {$bus_x0 + 0.6}]
stack $x $bus_y m1 m3 x
rect m3 $cell_left [expr {$bus_y - $m3_width / 2}] $x [expr {$bus_y + $m3_width / 2}]
set port_at(NGATE) [list m3 $cell_left $bus_y]

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# VSS shields tied down to the lower rail in the cascode pairs' gaps
set shields {}
foreach key [array names track_y VSS,*] {lappend shields $track_y($key)}
set rail_mid [expr {([lindex $rail_low 0] + [lindex $rail_low 1]) / 2}]
set low  [tcl::mathfunc::min {*}$shields $rail_mid]
set high [tcl::mathfunc::max {*}$shields $rail_mid]
for {set k 1} {$k < $columns - 1} {incr k} {
    set x $cx($k)
    rect m2 [expr {$x - 0.13}] [expr {$low - 0.2}] [expr {$x + 0.13}] [expr {$high + 0.2}]
    via1 $x $rail_mid y
    foreach y $shields {via2 $x $y}
}
foreach y $shields {
    rect m3 [expr {$cx(1) - 0.3}] [expr {$y - $m3_width / 2}] $cell_right [expr {$y + $m3_width / 2}]
}

# outputs run to the right edge, the others over their columns
foreach net {IOUT0 IOUT1 IOUT2 IOUT3 X0 X1 X2 X3 XREF} {
    set y $track_y($net)
    set x0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {[string match IOUT* $net]} {set x1 $cell_right}
    if {$net eq "XREF"} {set x0 $cell_left}
    rect m3 $x0 [expr {$y - $m3_width / 2}] $x1 [expr {$y + $m3_width / 2}]
    set port_at($net) [list m3 [expr {[string match IOUT* $net] ? $x1 : $x0}] $y]
}

# VDD has no device here, so its port is a short stub at the top edge
set y [expr {$cell_top - $m3_width / 2}]
rect m3 $ring_x0 [expr {$y - $m3_width / 2}] [expr {$ring_x0 + 1.0}] [expr {$y + $m3_width / 2}]
set port_at(VDD) [list m3 $ring_x0 $y]
set port_at(VSS) [list m1 $ring_x0 [expr {([lindex $rail_high 0] + [lindex $rail_high 1]) / 2}]]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {VDD VSS ENB NGATE NCASC XREF IOUT0 IOUT1 IOUT2 IOUT3} {
    lassign $port_at($net) layer x y
    set x [expr {$x == $cell_right ? $x - 0.2 : $x + 0.2}]
    area $x $y $x $y
    label $net c $layer
    port make
}

finish
quit -noprompt
