.. ----------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the ZTC bias current macro
.. ----------------------------------------------------------------------------

=============
1 Description
=============

The macro ``ztcbias`` sinks four 10 uA currents on SKY130 from a 1.6 to
2.0 V supply over -40 to 125 C. The current is set by ZTC cancellation
instead of a bandgap. Two nfet_01v8 devices have their gates on taps of a
res_high_po string, one above and one below the zero-temperature-coefficient
(ZTC) point of their drain current, so that the falling drift of the upper
device cancels the rising drift of the lower one. A self-biased loop sets the
string's current from the pair's summed current, and a cascoded pfet_01v8
mirror copies the loop current to the string, the trim DAC and the output
bank. The bank copies its reference into four cascoded sinks. EN low turns
every branch off, and READY is asserted once the outputs have settled.

A seven-bit trim (pins TRIM6 to TRIM0) scales the bank's reference from
0.50 to 1.49 of the untrimmed current in steps of 1/128, downstream of the
ZTC loop, so the loop and its drift are the same at every code. Code 0 is
the untrimmed macro. A part trimmed once at 27 C and 1.8 V holds every
output within 9.5 to 10.5 uA over -40 to 125 C and the supply range
(section 5).

1.1 Block diagram
=================

The macro contains the five blocks shown below, each a hand-written SPICE
subcircuit with its own layout (section 1.7). The core's IBASE and ICASC outputs feed the bank's diodes
directly, so those nets carry the names of the gates that they set (NGATE and
NCASC). The core's four segment units ISEG0 to ISEG3 enter the trim DAC,
which passes the code's share of them to NGATE. SUG is the core's start-up
drive, which also holds the DAC's latches open, and XREF, the drain of the
bank's reference diode, biases the DAC's fine divider.

::

                   ┌──────────┐  ENI, ENB to every block
     EN ──────────►│  en_buf  ├──────────────────────────────────────────┐
                   └──────────┘                                          │
                   ┌──────────────────┐  IBASE, ICASC                ┌───┴────────┐
                   │     ztc_core     ├─────────────────────────────►│            │
                   │  ZTC pair, M_F,  │  ISEG0..3  ┌────────────┐    │  out_bank  ├──► IOUT0..3
                   │  pfet mirror,    ├───────────►│  trim_dac  │    │            │
                   │  string,         │  SUG       │  latches,  ├───►│ NGATE      │
                   │  start-up        ├───────────►│  segments, │    │            │
                   └──────────────────┘            │  divider   │◄───┤ XREF       │
                                                   └─────▲──────┘    └──┬──────┬──┘
                                     TRIM6..TRIM0 ───────┘       NGATE  │      │  NCASC
                                                                     ┌──▼──────▼──┐
                                                                     │  ready_det ├──► READY
                                                                     └────────────┘
                   VDD and VSS reach every block.

1.2 Core loop
=============

The ZTC devices M_HI and M_LO are two copies of one unit (W = 1.2 um,
L = 16 um). M_HI has its gate on the string top T, above the ZTC point, where
its current falls with temperature. M_LO has its gate on S10, the middle tap
of the string, below the ZTC point, where its current rises. Their drains
join at node D, from which they sink the summed current I_Z.

Node D drives the gate of the feedback device M_F, whose drain current I_F is
the input of the pfet mirror. The mirror returns one unit of I_F into D and
four units into the string top, so the taps sit at 4·I_F·R and 2·I_F·R, where
R is the string's resistance. The loop rests where the pair sinks the one
unit that is sourced into D. A rise of D raises I_F and both tap voltages,
and the pair's steep current then grows by more than the unit sourced into
D, which pulls D back down. The balance at D is therefore negative feedback.
The source of M_F carries a res_high_po degeneration of about 120 kOhm, six
segments in series. It keeps M_F's current from growing much as D rises,
which keeps the loop out of a second operating point with the string top at
the rail (design failures 1.2 and 1.9). The same drop sets D about as high
as the string top. When the supply falls below its range, the D load and the
string units then lose headroom together, and the loop holds its working
point instead of raising its current to lift the string top (design
failure 1.25).

At rest the current equals V*/R, where V* is the tap voltage at which the
pair's composite current meets the string's line. The string's resistance
rises with temperature (tc1 of 514 ppm/K in the kit's model). The taps are
placed slightly above the pair's composite ZTC point, where V* rises with
temperature at about the same rate, so the current is flat to first order and
bows over temperature by the residual. The ZTC units are long so that the
movement of D over temperature changes their current very little.

Node D carries the loop's dominant pole, set by two nfet MOS capacitors of
16 um by 20 um. The larger degeneration lowers the loop's gain, which slows
the wake-up and raises the phase margin, so a third unit was removed to keep
the wake-up inside its limit. The mirror's units are cascoded. Their cascode
gate is set by a pfet diode fed by a copy of M_F with its own degeneration.

Each mirror unit, the input included, is a wide and short pfet (72/0.35)
with its own res_high_po source resistor, 0.69 um wide and 50 um long. The
unit runs in weak inversion, where a threshold error moves its current by
gm/I, near 20 /V. The resistor's drop of about 0.06 V divides that share by
1 + gm·R, near 2, and the unit's width and short channel give the same drop
back in source-gate voltage, so the mirror input keeps its headroom. The
resistor is half the length first drawn, which divided by near 3, because at
slow devices, low resistors and 125 C the string top sits near 1.29 V, and
the full length's drop of 0.13 V there left the string cascodes in triode
below 1.6 V (design failure 1.25). The absolute current rests on the ratios of the string's, the
D load's and the bank's units, while a threshold error of the input unit
moves every output unit alike and cancels. Section 7.1 gives the contributions to the current's
sigma.

1.3 Start-up
============

While EN is low, D is held at VSS and the mirror input at VDD, so the loop
rests at zero current. At wake-up a pfet injector pulls D up, because pulling
the string up would turn the pair on and drive D low. The injector is driven
through an inverter from node X, which a weak pfet pulls high once EN rises
and a sensing copy of M_F, with its own degeneration, pulls low as M_F starts
to conduct. The pull-up is sized below M_F's final current at every corner,
so the injector lets go while D is still below its working point, and the
loop closes from below. The sensing copy then holds the injector off while
the loop runs. While EN is low, X is held low and the injector is off. The
injector's drive SUG is low while the injector is on, and it also holds the
trim DAC's latches open (section 5.2).

1.4 Output bank
===============

The bank's reference current IBANK enters NGATE. It is the core's two base
mirror units (IBASE) and the trim DAC's share of the four segment units,
two units at code 0, so IBANK is four mirror units at code 0 and 2 to 5.97
units over the trim range. IBANK enters the bank's reference branch, a diode
of four sink units (7.9/8.6) under four cascode units, and sets NGATE. The
sink unit is twice the area that output-to-output matching needs, because
the error of the diode-to-output ratio is common to every output and adds to
the core's in the absolute current. ICASC (one mirror unit) enters a long
diode that sets the cascode gate NCASC just high enough to hold each sink's
drain above its saturation voltage at every corner. Each output is four sink
units under four cascode units, a 1:1 copy of the reference branch, and
holds its current from 0.5 V to VDD. Two switches pull NGATE and NCASC to
VSS while EN is low. The drain of the reference diode, XREF, biases the
gates of the trim DAC's fine divider.

1.5 Ready detector
==================

The detector compares a lagged replica of one bank sink unit with 0.90 of
an unlagged copy of the same unit. The copy, one sink unit under one cascode
unit with its gate on NGATE, feeds a pfet diode of 20/2 um, and a pfet of
18/2 um in the same bin mirrors 0.90 of its current (ITHR) into the
comparison node. The replica, one sink unit under one cascode unit on NCASC,
sinks current from that node. Its sink gate RG reaches NGATE through a lag
resistor of res_high_po, 0.35 um wide and 480 um long, into a 0.7 pF MOS
capacitor and the replica's gate, with a time constant near 0.5 us at tt.
The resistor is drawn as 32 segments of 15 um, whose heads bring it to
508 kOhm at tt against 479 kOhm for one device of the same length, so READY
comes 50 to 95 ns later than with the schematic's single device. Once the
replica's current exceeds ITHR, the comparison node falls, and a
six-transistor Schmitt inverter drives READY high.

ITHR and the replica's final current both come from NGATE, so their ratio
is 0.90 at every trim code, and the comparison does not measure the
current's value. It tells that the lagged replica has come within 10% of
the current it will settle to, and the lag delays that point until the core
and the bank have stopped moving. While EN is low, a pfet holds the
comparison node at VDD, which keeps READY low, another holds the copy's
diode off, and a switch discharges RG, so every wake-up starts the lag from
zero.

1.6 Enable buffer
=================

The enable buffer ``en_buf`` is two inverters with 0.5 um channels. It
presents one inverter input to the pin EN and drives ENB (EN inverted) and
ENI (EN buffered) to the other blocks.

1.7 Drawn blocks
================

Every block is drawn by its own Magic script in layout/, from the kit's
device generators, with the device, via and label procedures shared in
layout/draw.tcl. The top cell ``ztcbias`` places the five blocks from their
GDS and wires them (section 1.7.5). Every row of signoff/ztcbias.toml is
simulated from the extracted netlists of the five blocks, and the row
macro_function from the whole macro extracted as one cell, both with the
wire capacitance that the extraction gives. No block is simulated as a
schematic. Wire resistance is not extracted.

Each block has its own configuration in signoff/, which checks DRC and LVS
of the drawn blocks, holds the block's area row and holds its locked row, a
figure of the whole macro simulated with every block extracted. The blocks are listed
below, with their drawn sizes, the areas of their bounding boxes and the
worst figure of each locked row over the five corners, from the release runs
of section 10.5. The core's row core_drift is simulated on the core alone.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 12 22 24

   * - Block
     - Size (um)
     - Area (um²)
     - Area limit (um²)
     - Locked row, limit
     - Worst figure
   * - ztc_core
     - 103.27 by 85.69
     - 8,849.2
     - 12,000
     - core_drift, ≤ 6%
     - 4.31% at ff_rhigh (core alone)
   * - out_bank
     - 125.25 by 23.44
     - 2,929.6
     - 4,500
     - bank_regulation, ≤ 1.5%
     - 0.28% at ss_cold
   * - trim_dac
     - 51.56 by 70.205
     - 3,616.9
     - 4,500
     - dac_drift at code 0, ≤ 6%
     - 4.29% at ff_rhigh
   * - ready_det
     - 48.14 by 28.07
     - 1,349.7
     - 1,600
     - ready_det_early, ≤ 5%
     - 0.20% at ff_hot
   * - en_buf
     - 13.34 by 7.24
     - 96.6
     - 150
     - en_buf_powerdown at ff_hot, ≤ 500 nA
     - 3.11 nA
   * - ztcbias
     - 127.4 by 190.035
     - 24,210
     - 26,000
     - macro_function, ≥ 2 cycles
     - 2 at every corner (whole macro extracted)

1.7.1 Core
----------

The drawn core occupies 103.27 um by 85.69 um (8,849 um²) and holds 93
devices, with their dummies beside them. It is shown below.

.. figure:: ztc_core_layout.png
   :width: 600px
   :alt: Layout of the drawn ZTC core

   Drawn core, 103.27 um by 85.69 um.

Each 72/0.35 mirror unit is drawn as six fingers of 12 um, so that every
finger stays in the kit's model bin of the whole device (w from 7 to
100 um at l = 0.35 um), and LVS merges the fingers into the schematic's one
device. The bands of the core, from the top, are listed below.

- The VDD rail, the row of mirror units with a dummy at each end, and
  under it the row of cascodes, each under its own unit. The two upper trim
  segments ISEG2 and ISEG3 stand apart at the left end.
- The source resistors, upright beside the rows, one 50 um segment a unit
  in the units' order with a dummy segment at each end, and their VDD heads
  under the rail. ISEG2's and ISEG3's pair stands at the left edge. Each
  unit's source climbs its own segment in m1 and crosses the row on its own
  m2 track.
- One channel of m2 tracks, then the ZTC pair between dummies.
- The start-up and enable devices together in one row, with the sense
  device beside M_F and its copy.
- The string with a dummy segment at each end, the degeneration resistors
  of M_F, its copy and the sense device, and the two D capacitors, on the
  VSS rail.

The string units and the four units of the untrimmed reference alternate
about the mirror input and the D load, so both four-unit branches share one
centroid, and their source resistors stand in the same order so that a
gradient moves a unit and its resistor alike. Of the reference's units the
outer pair is IBASE and the inner pair ISEG0 and ISEG1, so each pair also
stands about the array's centre. ISEG2 and ISEG3 reach NGATE only at codes
above 0 and above +32, where their match to the other units sets only the
top of the trim range, which the trim search takes up. The ports leave as
m3 stubs at the top edge, and IBASE and ICASC also at the bottom edge. The
core was 19,574 um² with one-finger units and a channel router, and
10,103 um² before the mirror's source resistors were added (design
failures 1.14 and 1.27).

1.7.2 Output bank
-----------------

The bank's 16 output sink units and 4 reference sink units stand in two
rows of 12, with a dummy at each end of each row. Each row reads the same
from both ends. The reference takes the third and eighth of the ten units
in both rows, outputs 0 and 3 take the outer places of one row and the
inner places of the other, and outputs 1 and 2 likewise, so every branch
has the centroid of the array. The cascodes stand in a row of their own
under their sinks, in the same order. Each output leaves on its own m3
track to the right edge, with a VSS shield track between neighbours, and
the largest extracted coupling from one output to another is 0.25 fF. The
bank's VDD port is a labelled m3 stub at the block's edge with no device,
which the top cell straps to the core's VDD rail.

1.7.3 Trim DAC
--------------

The 32 divider fingers stand in two columns of 16, with a dummy at each end
of each column. Bit 4 alternates with the other bits down each column, and
the right column is the left one turned end for end, so bits 4 to 1 share
the array's centroid. The steering switches stand in one row under the
array, the latches and the decoder in four rows below, and the two dump
diodes side by side.

1.7.4 Ready detector and enable buffer
--------------------------------------

The ready detector keeps the lag resistor and RG at one end and every
swinging net (READY, ENI, ENB, CMP and TD) at the other. RG's extracted
coupling to swinging nets is about 0.11 fF in all, against the 2.5 fF that
would move the replica by 4% (design review, row 28). The lag resistor is
32 segments of 15 um (section 1.5). The enable buffer's four devices stand
in one row.

The four blocks are shown below.

.. figure:: blocks_layout.png
   :width: 640px
   :alt: Layout of the output bank, trim DAC, ready detector and enable buffer

   From left to right, the output bank, the trim DAC, the ready detector and
   the enable buffer, at one scale.

1.7.5 Whole macro
-----------------

The top cell ``ztcbias`` measures 127.4 um by 190.035 um (24,210 um²) and
is drawn by layout/ztcbias.tcl, which places the five blocks from their GDS
and writes the LEF abstract build/layout/ztcbias.lef in the same Magic run.
The output bank lies along the bottom, with its outputs at the right edge,
and the core above it. The DAC and the ready detector form the top row. The
DAC is flipped top to bottom, so that its TRIM latches face the top edge,
and the ready detector takes the top right corner with its lag resistor and
RG at its left end, 17 um or more from ENI's column, the nearest wire that
swings. EN, ENI and ENB reach the detector at the right edge beside its
switching end, and each
output leaves the bank on its own m3 track. One channel between the core
and the top row carries the segment currents, SUG, ENI, ENB, NGATE and
NCASC on m3 tracks with m4 drops. NGATE, XREF and NCASC run down the left
edge on m4 to the bank, and ENI and ENB down the right edge. VSS is an m5
column at the left edge and VDD one at the right edge, each with m5
fingers across the macro to via stacks on the blocks' own rails. No block
draws on m5, and only the DAC draws on m4. The macro is shown below with its
pins.

.. figure:: macro_layout.png
   :width: 600px
   :alt: Layout of the whole macro with its pins

   Whole macro, 127.4 um by 190.035 um, with the labels of its pins.

The pins are listed below with their metal and place. Places are in um from
the macro's lower left corner, and every pin reaches the boundary.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - Pin
     - Metal
     - Edge
     - Place
   * - VDD
     - met5
     - right
     - column x 125.8 to 127.4, y 108.18 to 190.035
   * - VSS
     - met5
     - left
     - column x 0 to 1.6, y 0 to 173.08
   * - EN
     - met3
     - right
     - y 125.22 to 125.62
   * - READY
     - met2
     - right
     - y 173.455 to 173.775
   * - IOUT0 to IOUT3
     - met3
     - right
     - y 0 to 0.4, 1.4 to 1.8, 2.8 to 3.2 and 4.2 to 4.6
   * - TRIM0 to TRIM6
     - met4
     - top
     - x 3.835 to 4.235 for TRIM0, each next bit 4.86 further right, to
       32.995 to 33.395 for TRIM6

The area of each block and of the whole macro is listed below against the
open SKY130 all-CMOS voltage reference with a four-bit trim,
sky130_ak_ip__cmos_vref, which measures about 62 by 97 um (about
6,000 um²) from the placements in its Magic layout. The comparison is by
area alone. That reference delivers a voltage, and the ZTC core does a
reference's job and also delivers its current.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Part
     - Area (um²)
     - Share of the macro
     - Against the reference
   * - ztc_core
     - 8,849
     - 36.6%
     - 1.5 times
   * - out_bank
     - 2,930
     - 12.1%
     -
   * - trim_dac
     - 3,617
     - 14.9%
     -
   * - ready_det
     - 1,350
     - 5.6%
     -
   * - en_buf
     - 97
     - 0.4%
     -
   * - wiring, straps and free space
     - 7,368
     - 30.4%
     -
   * - ztcbias, whole macro
     - 24,210
     - 100%
     - 4.0 times

signoff/macro.toml extracts the whole macro as one cell, checks its DRC,
LVS and LEF and holds macro_function at every corner and macro_area, 24,210
against 26,000 um². The free space is chiefly beside the ready detector and
under it, where the DAC's height sets the top row.

=======
2 Ports
=======

The ports of the top cell ``ztcbias`` are listed below, in the subcircuit's
order (VDD VSS EN READY IOUT0 IOUT1 IOUT2 IOUT3 TRIM6 TRIM5 TRIM4 TRIM3
TRIM2 TRIM1 TRIM0).

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - Supply, 1.6 to 2.0 V.
   * - VSS
     - supply
     - Ground, and the body of every nfet.
   * - EN
     - input
     - High to run, low to power down. CMOS input at VDD levels, with no
       internal pull-up or pull-down.
   * - READY
     - output
     - CMOS output at VDD levels. Asserted high once every output is within
       5% of its final value, and low while EN is low.
   * - IOUT0..IOUT3
     - output
     - Current sinks, 10 uA nominal each, compliant from 0.5 V to VDD. They
       sink only leakage while EN is low.
   * - TRIM6..TRIM0
     - input
     - Trim code, two's complement from -64 to +63 with TRIM6 the sign.
       Static CMOS inputs at VDD levels, with no internal pull-up or
       pull-down. All low (code 0) is the untrimmed macro. The code is
       loaded while EN is low and at power-up (section 5.2).

=======================
3 Operating conditions
=======================

The macro is specified under the conditions listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply VDD
     - 1.6 to 2.0 V
   * - Temperature
     - -40 to 125 C
   * - Output pin voltage
     - 0.5 V to VDD
   * - Output load
     - 2 pF to VSS on each pin, pin held at 0.9 V through 1 kOhm
   * - EN
     - driven to VSS or VDD, through 1 kOhm with 2 ns edges in verification
   * - READY load
     - one inverter of kit devices (pfet 1/0.15 um, nfet 0.65/0.15 um)
   * - EN during the supply ramp
     - held low until VDD is inside 1.6 to 2.0 V
   * - TRIM6..TRIM0
     - static at VSS or VDD, written while EN is low (a write while EN is
       high waits for the next EN cycle), through 1 kOhm with 2 ns edges in
       verification

The outputs are specified into the load that the testbenches use. Each pin
sees 2 pF to VSS and is held at 0.9 V through 1 kOhm, and the regulation row
moves the held voltage from 0.5 V to VDD. An output pin below 0.5 V is
outside the specified compliance.

The specified supply range is 1.6 to 2.0 V, and the figures of section 7
hold only inside it. Below the range the macro keeps its working point
without a second state, down to the supplies listed below. Each limit is
held by a project row at every corner and at -40, 27 and 125 C, and at the
eleven crossing cases (section 10.3), and the worst figures are from the
release run of section 10.5.

.. list-table::
   :header-rows: 1
   :widths: 34 12 34 20

   * - Lowest supply
     - VDD
     - Row and limit
     - Worst figure
   * - at which the working point holds (no second state)
     - 1.5 V
     - headroom_state, every output within 5% of its value at 1.6 V as
       VDD falls from 1.6 to 1.5 V, pin at 0.9 V
     - 1.33% at ss_rlow, -40 C
   * - at which the regulation of 1.5% holds
     - 1.55 V
     - headroom, output change within 1.5% over VDD 1.55 to 2.0 V and pin
       0.5 V to VDD
     - 0.68% at ss_rlow, 125 C

Nothing is specified below 1.5 V. READY is not a supply monitor (section
4.2) and is not deasserted by a dip below the range.

EN must be held low while VDD ramps, until VDD is inside 1.6 to 2.0 V. READY
compares two currents that come from the same core, and neither is defined
while the supply ramps, so READY has no meaning then. With EN low every block
is held in its power-down state, and the rising edge of EN starts the wake-up
of section 4 from that state, which is the sequence that the testbenches run. The
core does start on its own when EN is tied to a slowly ramping supply (the
startup row, a 50 us ramp from zero), but READY is not specified in that case.

EN is a CMOS input referred to VDD and VSS. It has no internal pull-up or
pull-down, so it must be driven at all times. Its load is one inverter input
of the enable buffer (pfet 1.0/0.5 um, nfet 0.5/0.5 um). Verification drives
it through 1 kOhm with 2 ns edges, and slower edges were not simulated.

The TRIM pins are CMOS inputs referred to VDD and VSS, with no internal
pull-up or pull-down, and must be driven at all times. Each pin's load is
the transmission gate of one latch (nfet 0.42/1 um, pfet 0.84/1 um). A pin
left between the rails while its latch is open puts that level on the
latch's inverter, so the code is undefined. The pins must follow the supply
from the start of its ramp, because with EN tied high the latches load them
until the loop has started (section 5.2).

The figures of section 7 were simulated under these conditions, at the
corners listed there.

================================
4 Wake-up, READY and power-down
================================

4.1 Wake-up
===========

The sequence that follows the rising edge of EN is listed below.

#. The enable buffer releases the power-down switches (the core's on D and on
   the mirror input, the bank's on NGATE and NCASC, the ready detector's on
   RG and on the comparison node), and turns on the pull-up of the start-up's
   node X. The trim latches, open while EN was low, stay open while the
   injector is on.
#. The injector charges D until the sensing copy of M_F turns it off, below
   D's working point.
#. The loop closes from below and settles with its dominant pole at D. The
   mirror feeds the string, IBASE, the trim DAC's segments and the cascode
   bias as soon as M_F conducts. The injector's release closes the trim
   latches, which then hold the code.
#. IBANK and ICASC charge NGATE and NCASC. The bank follows the core much
   faster than the core settles, so the outputs settle with the loop.
#. RG follows NGATE through the lag. Once the replica's current exceeds
   ITHR, which is 0.90 of the unlagged copy, the comparison node falls and
   READY is asserted.

The specification limits the wake-up, from EN to every output within 1% of
its final value into the load of section 3, to 5 us at the slow corner,
1.6 V and -40 C. The lowest current charges the core slowest, so the project
holds the wake-up to 5 us at every corner and in every sample of a mismatch
run at typical, the wake-up's overshoot to 10% of the final value at every
corner, and the delay from EN to READY to 15 us. Two stretch rows of the
project aim at 2 us for the wake-up and 5 us for READY at every corner.
READY is held back by the lag for several of its time constants, so it is
not the earliest point at which the outputs can be used.

The wake-up and the delay to READY at each corner are listed below, from the
release run of section 10.5.

.. include:: corners.rst

Most of the wake-up is spent before the outputs move. At ss_cold the
injector lifts D in about 0.7 us, and M_F then discharges the mirror's gate
from VDD to its working point in about 0.8 us. The loop then settles with its
dominant pole (design failure 1.15).

The wakeup testbench also cuts a wake-up short with a 1 us pulse of EN, and
re-enables the macro after 0.3 us with EN low. READY's promise below is
checked in each of those on-phases.

4.2 What READY promises
=======================

Once READY is high, every output is within 5% of its final value. This is
the specification's wake-up row, held at every corner and in every sample of
a 30-sample mismatch run at typical, with the outputs loaded as in section 3
and VDD inside its range.

READY does not promise the points listed below.

- It is not a supply monitor. It is not deasserted when VDD leaves 1.6 to
  2.0 V, and it says nothing while VDD is outside that range, during the
  supply ramp included.
- It is not a 1% settling flag. The outputs can still be moving inside 5%
  when READY rises. The 1% settling is given by the wake-up time.
- It does not check the current's value. ITHR and the replica both follow
  NGATE at every trim code, so READY rises at the same point of settling
  whatever the absolute current, and does not tell whether the limits of
  7.0 to 13.0 uA are met.
- It does not watch the output pins. The replica is internal, so a pin that
  is open or held below 0.5 V does not hold READY low.
- It is specified for the wake-up only. A change of the core's current after
  READY has risen is not specified to deassert it.

4.3 Power-down
==============

When EN falls, ENB rises and ENI falls, and the switches listed below turn
every branch off.

- In the core, the mirror input is pulled to VDD, which turns off every pfet
  output (D load, string, IBASE, ISEG0 to ISEG3 and ICASC). D is pulled to
  VSS, which turns M_F off, and node X is held low, which holds the
  injector off.
- In the bank, NGATE and NCASC are pulled to VSS, which turns the outputs
  off.
- In the ready detector, the comparison node and the threshold's diode are
  pulled to VDD, so READY is driven low, and RG is discharged.
- In the trim DAC, the latches open and follow the TRIM pins. The DAC's
  logic is static CMOS of 1 um devices and draws only leakage.

No bias current then flows. The outputs sink only leakage, under the 0.1 uA
that the function row allows after each enable cycle, and READY is driven
low. The enable buffer stays powered and draws only leakage while EN is
static. The specification limits the supply current with EN low to 500 nA at
the fast corner, 2.0 V and 125 C. Section 7 gives the measured figure.

=======
5 Trim
=======

5.1 Design
==========

The trim scales the bank's reference current downstream of the ZTC loop.
The core's mirror supplies its two base units (IBASE) and four segment units
(ISEG0 to ISEG3) at every code, each a copy of the loop current, and the
trim DAC ``trim_dac`` (137 devices) steers the segments at their drains. The
loop's gate load, its balance and its drift are therefore the same at every
code, and so are the core's phase margin and start-up.

The code is written as u = code + 64 = 32 t + f, with t from 0 to 3 and f
from 0 to 31. The base feeds NGATE directly. Segments below t go whole to
NGATE, segment t feeds the fine divider, and segments above t go to a dump.
The dump is two bank sink units as a diode, so it sits near NGATE's voltage
and a segment sees about the same drain voltage wherever it is steered. The
divider is 32 equal low-threshold pfet fingers (1/20 um) on one source node,
with their gates on XREF. Groups of 16, 8, 4, 2 and 1 fingers pass bits 4 to
0 to NGATE, and the last finger is always dumped. With Iu the current of one
mirror unit, the reference is

::

   IBANK = (2 + t + f/32) Iu = (1 + code/128) IBANK(0),   IBANK(0) = 4 Iu

which runs from 0.50 to 1.49 of the code-0 current in steps of 1/128
(0.78%). The segment that feeds the divider is the next one to go whole to
NGATE, so at each carry of t the divider's 31 fingers give way to the same
segment whole, and every step, the carries included, is one finger of 32
whatever the segments' mismatch.

Three choices of the DAC come from its design failures. The fingers divide
by count in parallel, because series stacks and an M-2M ladder missed their
fractions by up to 25% in the kit's models (design failure 1.18). The fine
current enters NGATE, not XREF, because current that enters below the
reference cascode is partly lost (design failure 1.19). The fingers' gates
sit on XREF, a low-impedance node of the bank, because on the core's
cascode gate they slowed the mirror's wake-up and the outputs overshot by
up to 35% at ff_hot (design failure 1.20).

The steering switches are low-threshold pfets at the drain of each segment
and each finger group, driven by the latches' outputs and by a decoder of
four NAND gates and two inverters. The logic devices are 1 um long, which
keeps the leakage of about a hundred gates far below the power-down budget.
The four segments draw one code-0 reference current (4 Iu) from the supply
at every code, whether steered or dumped, and the logic draws only leakage.
The drawn DAC occupies 3,616.9 um² against its area row's 4,500 um²
(section 1.7).

5.2 Interface and timing
========================

The code is two's complement on TRIM6 to TRIM0, from -64 to +63, with TRIM6
the sign. Code 0, every pin low, is the untrimmed macro, and every binding
row of the specification is judged there. The pins are static CMOS inputs at
VDD levels (section 3). Seven transparent latches hold the code. They are
open while EN is low or while the core's start-up injector is on (SUG low),
and closed otherwise. The cases below follow.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Code at the DAC
   * - EN low
     - The latches follow the pins, and the outputs are off.
   * - EN rising
     - The code on the pins is loaded, and held from the injector's release,
       at 21 to 60% of M_F's final current, before the outputs settle.
   * - TRIM written while EN is high
     - The latches are closed, so the outputs do not move and READY stays
       high. The new code is loaded at the next EN cycle.
   * - Supply ramp with EN tied high
     - The injector is on until the loop starts, so the latches load the
       pins during the ramp, provided that the pins follow the supply.

The rows that hold these cases are listed below, with their worst figures
from the release run of section 10.5.

.. list-table::
   :header-rows: 1
   :widths: 22 48 14 16

   * - Row
     - Case
     - Limit
     - Worst
   * - trim_write
     - largest output move after a TRIM write while EN is high, every
       corner
     - 0.1%
     - 0.0065% at ss_cold
   * - trim_reload
     - held code after the next EN cycle against the code written, every
       corner
     - 0
     - 0 at every corner
   * - startup_code
     - held code after a supply ramp with EN high against the code applied,
       at codes -64, 0 and +63 and every corner
     - 0
     - 0 at every corner and code
   * - startup_code_mismatch
     - the same at code 0 in 30 samples at tt
     - 0
     - 0 in every sample

5.3 Trim procedure
==================

Every part is trimmed once, at 27 C and 1.8 V. The mean of the four outputs
is measured at each code, or at enough codes to find the nearest, and the
code whose mean is nearest the aim of 10.1 uA is applied to the pins from
then on. The aim is the same for every part. It sits above 10.0 uA because
the current falls with temperature above 27 C, most at ff_rhigh, where the
trimmed current falls by 4.2% from the search to 125 C at the corner's own
supply (section 5.4). An aim of 10.0 uA left the trimmed window at 9.46 uA
there (design review, row 21).

The trim bench (benches/trim.sp) follows that procedure at every corner's
process and passives. It steps every code as a staircase in a transient, one
code every 4 us, each read 1 us before the next, with the latches' enable
held open, so that the code reaches the DAC from the pins (design failure
1.22). It then sweeps the trimmed part from -40 to 125 C in 15 C steps at
the found code and the corner's own supply, and the ratio I(code)/I(0) at
codes -64 and +63. benches/trim_post.py checks that the latches followed
every code and gives the figures below.

5.4 Trimmed figures
===================

The transfer at 27 C and 1.8 V is shown below at tt and at the two corners
that move the untrimmed current furthest, with the aim and each corner's
found code. It is drawn by doc/plots.py from the trim bench's records of the
release run of section 10.5, as are the window plot and the table below.

.. figure:: trim_transfer.png
   :width: 640px
   :alt: Mean output current against the trim code at tt, ff_rhigh and ss_rlow

Every output over temperature at the found code and the corner's supply is
shown below at the five corners, with the limits of 9.5 and 10.5 uA.

.. figure:: trim_window.png
   :width: 640px
   :alt: Trimmed outputs over temperature at the five corners

The trim figures at each corner are listed below. For tt, ff_rhigh and
ss_rlow a second line gives the range of the code-0 current and of the
found code over 30 mismatch samples, and the worst of every other figure,
each from its own sample. The code-0 current is the mean of the four
outputs at 27 C and 1.8 V. The steps are in % of the code-0 current, the
error in % of the aim, the margin in codes from the nearer end of the
range, and the ratio drift is the peak-to-peak of I(code)/I(0) over
temperature at codes -64 and +63, in % of its mean.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 8 9 9 9 16 9

   * - Corner
     - Code-0 current (uA)
     - Found code
     - Error (%)
     - Margin (codes)
     - Largest step (%)
     - Smallest step (%)
     - Window (uA)
     - Ratio drift (%)
   * - tt
     - 9.576
     - +7
     - 0.002
     - 56
     - 0.791
     - 0.763
     - 9.881 to 10.099
     - 0.008
   * - ss_cold
     - 8.451
     - +25
     - 0.016
     - 38
     - 0.791
     - 0.762
     - 9.836 to 10.106
     - 0.018
   * - ff_hot
     - 11.315
     - -14
     - 0.219
     - 50
     - 0.798
     - 0.757
     - 9.914 to 10.083
     - 0.005
   * - ff_rhigh
     - 7.660
     - +41
     - 0.118
     - 22
     - 0.801
     - 0.754
     - 9.688 to 10.157
     - 0.048
   * - ss_rlow
     - 12.517
     - -25
     - 0.270
     - 39
     - 0.791
     - 0.766
     - 9.824 to 10.117
     - 0.007
   * - tt, 30 samples
     - 9.403 to 9.752
     - +5 to +9
     - 0.370
     - 54
     - 0.904
     - 0.571
     - 9.796 to 10.172
     - 0.157
   * - ff_rhigh, 30 samples
     - 7.522 to 7.800
     - +37 to +44
     - 0.268
     - 19
     - 0.907
     - 0.552
     - 9.602 to 10.217
     - 0.141
   * - ss_rlow, 30 samples
     - 12.289 to 12.747
     - -27 to -23
     - 0.512
     - 37
     - 0.893
     - 0.591
     - 9.753 to 10.230
     - 0.175
   * - Limit
     -
     -
     - ≤ 1
     - ≥ 2
     - ≤ 1.5
     - ≥ 0.01
     - 9.5 to 10.5
     - ≤ 0.5

Every trim row is met at every corner and in every sample. The found codes
run from -25 at ss_rlow to +41 at ff_rhigh, and from -27 to +44 over the
samples, so every part keeps at least 19 codes to the nearer end of the
range. The trimmed window of every output over -40 to 125 C and the
corner's supply is 9.69 to 10.16 uA over the five corners and 9.60 to
10.23 uA over the samples, against 9.5 to 10.5 uA. Its narrowest margin is
at the low end at ff_rhigh, 0.19 uA at the corner and 0.10 uA in its worst
sample, where the trimmed current falls to 9.69 uA at 125 C from 10.11 uA
at the search. Every step lies between 0.75% and 0.80% of the code-0
current at the corners, and between 0.55% and 0.91% over the samples,
where mismatch spreads it.
No step is negative, so the transfer at 27 C and 1.8 V is monotonic in
every sample.

The rows held at the two ends of the range, codes -64 and +63, are listed
below with their worst figures. Only the DAC's steering changes with the
code, so the loop's phase margin and start-up move by less than 0.01 deg
and 0.05% between the ends, while the wake-up at code -64 is the longest,
since only the two base units then charge NGATE (design failure 1.23).

.. list-table::
   :header-rows: 1
   :widths: 20 40 14 26

   * - Row
     - Figure
     - Limit
     - Worst
   * - stability_trim
     - phase margin of the core loop
     - ≥ 45 deg
     - 71.1 deg at ss_cold, code +63
   * - startup_trim
     - each output after a slow supply ramp with EN high, referred to code
       0 by (128 + code)/128
     - 7.0 to 13.0 uA
     - 7.36 uA at ff_rhigh, code -64
   * - wakeup_trim
     - EN to every output within 1% of final
     - ≤ 5 us
     - 3.86 us at ss_cold, code -64
   * - ready_early_trim
     - largest distance of an output from its final value while READY is
       high
     - ≤ 5%
     - 0.23% at ff_hot, code +63
   * - regulation_trim
     - output change over supply and pin voltage, tt
     - ≤ 1.5%
     - 0.50% at code +63
   * - quiescent_trim
     - supply current with EN high, outputs excluded, tt
     - ≤ 80 uA
     - 41.0 uA at code +63
   * - powerdown_trim
     - supply current with EN low and every TRIM pin high (code -1),
       ff_hot
     - ≤ 500 nA
     - 2.82 nA

================
6 Design notes
================

Every current ratio in the macro is a count of one unit device, never a
scaled W or L, because the kit's models are binned by size and a scaled copy
in another bin drifts against its reference over temperature. READY's
threshold alone is a ratio of widths, a pfet of 18/2 um against a diode of
20/2 um in the same bin, and the trim's fine divider splits one unit by a
count of equal fingers. The units and their counts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 24 14 40

   * - Unit
     - W/L (um)
     - Design current
     - Count
   * - pfet mirror unit
     - 72/0.35 on a 0.69 by 50 um res_high_po, under an 8/1 cascode
     - 2.5 uA
     - M_F input 1, D load 1, string 4, IBASE 2, ISEG0 to ISEG3 1 each,
       ICASC 1
   * - nfet sink unit
     - 7.9/8.6 under a 2.8/1 cascode
     - 2.5 uA
     - bank reference 4, each output 4, READY replica 1, READY threshold
       copy 1, trim dump 2 (no cascode)
   * - ZTC unit
     - 1.2/16
     - 2.5 uA for the pair
     - M_HI 1, M_LO 1
   * - trim finger, pfet_01v8_lvt
     - 1/20
     - 1/32 of a segment
     - bit 4 16, bit 3 8, bit 2 4, bit 1 2, bit 0 1, always dumped 1

The string is 20 equal res_high_po segments, 1.41 um wide and 23.65 um long,
about 5.7 kOhm each and 115 kOhm in all at 27 C with the kit's typical sheet.
M_HI's gate is on the top and M_LO's on S10, at half the top's voltage. The
width keeps the poly's width variation small against the sheet's own spread.
M_F's degeneration is six res_high_po segments 0.35 um wide and 19.1 um
long, about 120 kOhm at 27 C, and the two copies of M_F carry the same.

The injector (pfet 1.26/2 um) is released on M_F's current, sensed by a copy
of M_F, against a pull-up pfet of 0.42/12 um. Sensing M_F's current instead
of the string top lets the injector go before D passes its working point,
so the wake-up does not overshoot by the injector's charge (design
failure 1.6).

The specification's limits of 7.0 to 13.0 uA on the absolute current apply
at code 0, before trim, and the nominal 10 uA is held to 9.5 to 10.5 uA at
typical only. The current varies as the string's resistance to the power
-S, where S = n/(n-1) is somewhat above one and n is the logarithmic slope
of the pair's composite current at the balance. The kit's res_high_po sheet
corners (about 14% above and 15% below nominal) therefore take most of the
absolute spread. The shift of the ZTC voltage with the transistor corner
takes a smaller part and the drift over temperature the rest. No change of
the taps, counts or string length moves that sensitivity (design failure
1.8), so the trim of section 5 takes the spread up after the loop, where it
scales the current without touching the drift. Section 7 gives the current
at each corner.

The four outputs are copies of one reference branch, so they track each
other over temperature and process. The specification limits their
mismatch sigma to 1% at typical.

============================
7 Electrical characteristics
============================

The figures below come from ``signoff run --release`` on the seven
configurations in signoff/ at this revision (section 10.5). Every row of the
macro runs on the extracted netlists of all five drawn blocks, with the wire
capacitance that the extraction gives, and no block is simulated as a
schematic. The core's own row runs on the extracted core alone, and
macro_function and macro_area on the whole macro extracted as one cell. The rows
whose source is the model come from the Verilog-A model of section 9,
fitted in the same run. Each row is held at code 0 and at the five corners
listed below unless it names fewer corners or other conditions. The trim rows are held at each corner's found code,
searched at 27 C and 1.8 V, and the rows ending in _trim at codes -64 and
+63. The rows of a mismatch run are held in each of 30 fixed-seed samples
at tt, and the trim's also at ff_rhigh and ss_rlow.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - Reason
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - nominal
   * - ss_cold
     - ss
     - 1.6
     - -40
     - high
     - slowest wake-up
   * - ff_hot
     - ff
     - 2.0
     - 125
     - low
     - most leakage
   * - ff_rhigh
     - ff
     - 1.6
     - 125
     - high
     - lowest current
   * - ss_rlow
     - ss
     - 2.0
     - -40
     - low
     - highest current

The table below gives each row with its limit, the least figure, the figure
at tt, the worst figure and where the worst was found. Rows of the project
follow those of the specification, the trim's rows and those at the ends of
its range come next, and the core's own row (core_drift) comes last. The
place of the worst figure names the corner and any condition that the row
sets, a temperature (temp=27) or a code (code=-64). Typical is left empty
where a row has no single figure at tt, as in the sample rows of a mismatch
run and the rows held at several codes.

.. include:: characteristics.rst

Every binding row is met, and so is every row of the trim, both headroom
rows and the locked row and area row of each drawn block. The stretch row
drift_stretch is missed, with 4.29% at ff_rhigh against 3%, the stretch
row wakeup_fast with 3.37 us at ss_cold against 2 us, and the stretch row
supply_rejection with 9.74%/V at ss_cold against 1%/V. None gates
anything. Design failures 1.7 and 1.9 give the attempts to centre the
drift's vertex, 1.15 and 1.23 those to shorten the wake-up, 1.29 the
supply rejection's path, and the
crossing results (Crossing cases, section 3) show every binding row and
both headroom rows met at the eleven crossings of the specification's
ranges, with every block extracted (section 10.3).

The untrimmed current spans 7.37 uA at ff_rhigh to 12.57 uA at ss_rlow,
which uses most of the specification's window of 7.0 to 13.0 uA. The sheet
resistance of the string takes about three quarters of that spread (design
failure 1.8). Over the mismatch of a part the rows iout_low_mc and
iout_high_mc hold the mean less and plus three sigma of 30 samples,
7.18 uA at ff_rhigh and 12.97 uA at ss_rlow. The sigma of the current is
0.90% and 0.84% of its mean there, against 0.64% and 0.62% with the source
resistors at full length, since the halved resistors divide each mirror
unit's threshold error by about 2 instead of 3 (design failure 1.25). After
trim, every output of the 30 samples of the trim rows at tt, ff_rhigh and
ss_rlow lies within 9.60 to 10.23 uA over temperature (section 5.4).

7.1 Mismatch contributions
==========================

The sigma of the absolute current is common to the four outputs and comes
from the core's mirror and from the bank's reference branch. It was split by
device group with the kit's own mismatch model, switched on for one group at
a time. Every device outside the group carries a very large ``mult``, which
in the kit's models divides only the mismatch term, so the group keeps its
draws and the rest of the circuit stays nominal. The drift bench's
temperature sweep is then run for each of the sign-off's seeds 1 to 30
(``make contributions``, benches/contributions.py, outside CI). The table
below was made before the trim was added, on the extracted core with the
other blocks as schematic, when the core still had its ITHR unit and its
four bank units fed NGATE directly. Those four units are now IBASE, ISEG0
and ISEG1, which reach NGATE together at code 0, so the table is the split
of the untrimmed current. It has not been run again since, neither on the
trimmed macro nor with the mirror's source resistors halved, which raised
the sigma at ss_rlow from 0.62% to 0.84% (section 7).

.. include:: contributions.rst

The string's four mirror units weigh most, because their ratio to the D
load's unit sets the loop's balance and their ratio to the bank's units sets
IBANK, so their error enters with a weight of n/(n-1), about 1.3. The input
unit, the cascode-bias unit and the threshold unit contribute nothing,
because the loop sets the mirror's gate and the absolute current rests on
ratios of the other units. The groups' root sum of squares comes within 10%
of the ``all`` row, which is the scatter that 30 samples leave. The ``all``
row equalled the sigma of that release run's rows iout_high_mc and
iout_low_mc, since it draws the same samples. After trim the absolute
current's mismatch is taken up by the search, and what remains is the
residue of one step and the DAC's own mismatch over temperature, held by
the trim rows in 30 samples (section 5.4).

=================
8 Typical curves
=================

The curves below are drawn by doc/plots.py (``make plots``) from the records
of the release run of section 10.5, and each names its records in a footer.

The untrimmed output current (code 0) over temperature at the five corners
shows the bowed shape of the ZTC cancellation and the spread between the
resistor corners.

.. figure:: iout_temperature.png
   :width: 640px
   :alt: Output current over temperature at the five corners

The first wake-up at tt and code 0 is shown below with EN and READY. The
outputs come within 1% of final 2.43 us after EN, and READY rises at
3.49 us.

.. figure:: wakeup.png
   :width: 640px
   :alt: Wake-up of the four outputs with EN and READY

Output current over pin voltage at three supplies, at tt, is shown below.
The right axis gives the change from the current at 1.8 V and 0.9 V.

.. figure:: regulation.png
   :width: 640px
   :alt: Output current over pin voltage at 1.6, 1.8 and 2.0 V

The 30 samples of the mismatch run at tt are shown below, as output 0
against output 3 in % of their mean.

.. figure:: mismatch.png
   :width: 640px
   :alt: Mismatch of output 0 against output 3 in 30 samples

The core loop's gain and phase at the five corners, from Tian's method with
the loop broken at the gate of M_F, are shown below with each phase margin.

.. figure:: loop_gain.png
   :width: 640px
   :alt: Loop gain and phase of the core at the five corners

The model of section 9 is shown below against the transistors at tt, with
the error of each output.

.. figure:: model.png
   :width: 640px
   :alt: Model against the transistors over temperature at tt

The model's drift and current over supply and pin voltage, from
``make model-map`` (section 9.5), are shown below from its last run, made on
the untrimmed model before the trim was added.

.. figure:: model_drift_map.png
   :width: 640px
   :alt: Model drift and current over supply and pin voltage

The noise density of IOUT0 at tt, from ngspice's .noise with the sparse
solver on the extracted macro and the pin held at 0.9 V, is shown below
(benches/noise.sp). It is flicker noise up to about 10 kHz, 83.8 pA/√Hz at
10 Hz and 11.4 pA/√Hz at 1 kHz, and 3.9 pA/√Hz at 100 kHz. In a run made
before the core was compacted, the bank's sink and reference devices gave
about two thirds of the noise power at 1 kHz and the core's mirror units
about a fifth. Integrated from 10 Hz to 100 kHz it is 0.016% of the
output current at tt and at most 0.019% at ff_rhigh, against the stretch
row's 0.1%. The poly resistors' thermal noise is present in every run, 1.6
to 4.3% of the noise power at 1 kHz, most of it from the mirror's source
resistors, and the row resistor_noise holds it above 0.3%, the least that
the source resistors of the bank's four reference units must give
(benches/noise_post.py sums the resistors' parts and fails when none is
found).

.. figure:: noise.png
   :width: 640px
   :alt: Noise density of IOUT0 at tt

The change of IOUT0 for a small signal on VDD, with the pin at 0.9 V, is
shown below at tt and at ss_cold, the worst corner up to 100 kHz
(benches/rejection.sp). It is 0.02 to 0.11%/V below a few hundred hertz
and rises at 20 dB a decade from about 1 kHz, to 6.9%/V at 100 kHz at tt
and 9.7%/V at ss_cold, against the stretch row's 1%/V, which is missed at
every corner (design failure 1.29). At 10 MHz it is 172%/V at tt and
214%/V at ss_cold.
The supply reaches the bank's NGATE chiefly through the n-wells of the trim
DAC's fine divider. Since that row gates nothing, the row rejection_point
fails the run when the bench's outputs leave 7 to 13 uA at its operating
point or its sweep loses points.

.. figure:: rejection.png
   :width: 640px
   :alt: Supply rejection of IOUT0 at tt and ss_cold

The drawn blocks are shown in section 1.7, the whole macro in section
1.7.5, and the trim's transfer and trimmed window in section 5.4.

=================
9 Verilog-A model
=================

model/ztcbias.va is a behavioural model of the whole macro, written in
Verilog-A for OpenVAF and ngspice. It has the ports of section 2, in the same
order. The core's current is written from the design's own relations (the
ZTC pair on its two taps, the string and its temperature coefficients, and
the loop's balance at D), not as a polynomial in temperature, and its trim
law from the DAC's structure. The model holds one corner, the one at which
it was fitted, and has no mismatch.

9.1 Use
=======

The model is compiled by OpenVAF and loaded in ngspice as shown below. The
fitted parameters travel in a ``.model`` card, which the model bench writes
into its run folder as ztcbias_fit.model.

::

   openvaf model/ztcbias.va -o ztcbias.osdi

   .include ztcbias_fit.model
   N1 VDD VSS EN READY IOUT0 IOUT1 IOUT2 IOUT3
   + TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ztcbias_fit
   .control
   pre_osdi ztcbias.osdi
   .endc

9.2 Equations
=============

One ZTC unit in saturation is written in the EKV form, which covers M_HI in
strong inversion and M_LO in weak inversion with one set of parameters.

::

   I(Vg, T) = 2 n beta(T) Ut^2 ln^2(1 + exp((Vg - Vth(T)) / (2 n Ut)))
   beta(T)  = beta0 (T / Tnom)^(-m)
   Vth(T)   = vth0 - vth_tc (T - Tnom)
   Ut       = k T / q

The string top sits at IBANK times R(T), and M_LO's gate at tap_ratio of
the top. The loop rests where the pair sinks the D load's share of IBANK.

::

   R(T)  = string_r0 (1 + string_tc1 dT + string_tc2 dT^2),   dT = T - Tnom
   high_count I(IBANK R, T) + low_count I(tap_ratio IBANK R, T) = load_share IBANK

The balance is solved for IBANK by 60 bisections of ln IBANK between 10 nA
and 1 mA. The interval starts above the loop's zero-current state, which
plays the part of the start-up. IBANK is the untrimmed reference, four
mirror units at code 0.

Each TRIM pin is read against VDD/2 as a bit b0 to b6, through a tanh of
width enable_width. The trim law follows the DAC of section 5.1 in mirror
units. s0 to s3 mark the segment t that feeds the fine divider, the
segments below it reach NGATE whole, and the divider passes its share of
segment t.

::

   bk    = (1 + tanh((V(TRIMk) - VDD/2) / enable_width)) / 2
   s0    = b6 (1 - b5),   s1 = b6 b5,   s2 = (1 - b6)(1 - b5),   s3 = (1 - b6) b5
   share = b4 trim_finger4 + b3 trim_finger3 + b2 trim_finger2 + b1 trim_finger1
           + b0 trim_finger0
   units = trim_base + (s1 + s2 + s3) trim_segment0 + (s2 + s3) trim_segment1
           + s3 trim_segment2
           + share (s0 trim_segment0 + s1 trim_segment1 + s2 trim_segment2 + s3 trim_segment3)
   IREF  = IBANK units / (trim_base + trim_segment0 + trim_segment1)

At code 0 the law gives IREF = IBANK, and with the nominal weights (2, 1
for each segment, and 2^k/32 for bit k) it gives (1 + code/128) IBANK. Each
output is then written as below, where w is the wake-up state.

::

   IOUT = w IREF (1 + vdd_coefficient (VDD - vdd_nominal))
            bank_ratio (1 + bank_tc dT)
            (1 + pin_conductance (Vpin - pin_reference)) tanh(Vpin / knee_voltage)

EN is read against VDD/2 through a tanh of width enable_width. The wake-up
state w follows EN through two equal poles of wake_tau each, written with
``ddt`` on two inner nodes, and EN low discharges both with off_tau. A third
state, the replica lag L, follows w with ready_tau. READY compares the
lagged replica with ready_threshold of the unlagged copy, both on the
trimmed reference, so the threshold follows the code as it does in the
ready detector.

::

   replica = L IREF,   copy = max(w, 1e-6) IREF
   READY   = VDD (1 + tanh((replica / copy - ready_threshold) / ready_width)) / 2,   EN high

The copy is held above a millionth of its final current so that READY
stays low at the enable edge, where both are still zero. READY is driven
through ready_resistance, and to VSS while EN is low. The supply current is
supply_off plus w times supply_on. OpenVAF's discrete-time functions (cross,
timer, transition, absdelay) are not used, since they compile and are wrong.

9.3 Fit
=======

model/fit.py takes the parameters from simulations of each block alone at
the run's corner, made by the model bench (benches/model.py) through the
sign-off's netlist, so every block is its extracted layout. The fit never
sees the whole-macro sweep that the model is compared with. The block
simulations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Simulation
     - Parameters
   * - Core, with the enable buffer, into the whole bank with its pins at 0.9 V
     - .dc of temperature from -40 to 125 C in 5 C steps, with M_HI's and
       M_LO's drain currents, the string top and the tap
     - vth0, vth_tc, beta0, mobility_exponent and slope_factor by least
       squares on the log of both devices' currents. string_r0, string_tc1
       and string_tc2 by a parabola through the top over IBANK. tap_ratio,
       load_share, and the counts of M_HI and M_LO from the netlist
   * - Core, as above
     - .dc of VDD from 1.6 to 2.0 V at the corner's temperature
     - vdd_coefficient, a straight line
   * - Core, as above
     - .tran of an EN edge, by Gear's method
     - wake_tau from the 1% settling time of IBANK (6.64 time constants
       of two equal poles), supply_on and supply_off from the supply current
   * - Core and trim DAC, into the bank, with the latches held open
     - .dc of a code selector over the ten codes -64, -63, -62, -60, -56,
       -48, -32, 0, 32 and 48, with the base, the DAC's output and each
       segment read on its way into NGATE
     - trim_base, the base current over one mirror unit (the mean of the
       core's six outputs at code 0). trim_segment0 to trim_segment3 and
       trim_finger4 to trim_finger0 by least squares on the DAC's output in
       mirror units, since each of the ten codes brings in one more weight
   * - Bank, fed with the core's IBANK and ICASC at the corner's temperature
     - .dc of temperature with the pins at 0.9 V, and .dc of one pin from 0
       to VDD
     - bank_ratio and bank_tc, a straight line in temperature.
       pin_conductance, a straight line from 0.5 V to VDD, and knee_voltage,
       the tanh that divides the sweep below 0.5 V by that line
   * - Ready detector, with the bank fed with the core's IBANK and ICASC
     - .dc of a current that pulls the replica's gate below NGATE, from
       0.4% of IBANK to zero, and .tran of a step of both currents with EN
     - ready_threshold, the replica's current over the unlagged copy's at
       which READY rises. ready_tau, the first-order lag that reaches
       ready_threshold at READY's measured delay

The parameters of the release run at tt are listed below, the trim weights
among them. Those set by default are not fitted.

.. include:: model_parameters.rst

The fit of the core law is checked against the core's own IBANK before the
model is compiled, and the bench prints the largest difference as
core_fit_pct (0.031% in the release run). The trim law is checked
in the same way against the DAC's own output at the ten codes, as
trim_fit_pct (0.0018%). Every fitted weight lies within 0.6% of its
nominal value, the fingers' shares a little above 2^k/32 and the segments
within 0.5% of one unit. pytest tests of fit.py give known parameters back
from synthetic records, and fail on missing, empty or garbled simulation
output.

9.4 Agreement with the transistors
==================================

The model bench compiles the module into its run folder, then sweeps the
model and the whole macro from -40 to 125 C at tt, with the outputs loaded
as in section 3, in 5 C steps at code 0, and compares both at 27 C at
codes -64, -1, +1 and +63, with the macro's latches held open. It also
steps the model over every code at 27 C and 1.8 V. The agreement is listed below, against the
transistors of the same run, the steps against the trim bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Model
     - Transistors
     - Limit
   * - Largest output current error from -40 to 125 C, code 0
     - 0.033%
     - reference
     - 1%
   * - Largest output current error, code 0 over temperature and codes
       -64, -1, +1 and +63 at 27 C
     - 0.080%
     - reference
     - 1%
   * - Drift, -40 to 125 C, code 0
     - 2.200%
     - 2.160%
     - 6%
   * - Lowest output current, code 0
     - 9.366 uA
     - 9.369 uA
     - 7.0 uA
   * - Highest output current, code 0
     - 9.577 uA
     - 9.576 uA
     - 13.0 uA
   * - Largest step between adjacent codes
     - 0.786%
     - 0.791%
     - 1.5%
   * - Smallest step between adjacent codes
     - 0.715%
     - 0.763%
     - 0.01%
   * - Wake-up to 1% of final, code 0
     - 2.14 us
     - 2.43 us
     - none at tt
   * - EN to READY, code 0
     - 3.32 us
     - 3.49 us
     - 15 us

The wake-up of the model is 0.29 us short, because the core was fitted into
the bank alone, with the segments wired straight to NGATE and to a dump,
while in the macro NGATE also charges the ready detector's lag and
threshold copy, and the segments pass through the DAC's switches. READY
follows 0.17 us early for the same reason. The model's smallest step,
0.715%, falls at a carry of t. Its fitted fingers pass 0.9714 of a segment
against 31/32 nominal, so the carry adds only 0.0286 of a unit, or 0.715%
of the code-0 current's four units, where the transistors' smallest step at
tt is 0.763%. The model does not follow the transistors in the cases
listed below.

- It holds one corner. A model of another corner needs the model bench run
  at that corner.
- Its supply and pin terms do not change with temperature, so its drift is
  the same at every supply and pin voltage (section 9.5).
- Its wake-up has two equal poles, which match the 1% settling time but not
  the shape of the real start-up, and its READY lag is a first-order lag of
  the current, not of the replica's gate voltage.
- It has no trim latches. The code follows the TRIM pins at once, also
  while EN is high, so the model does not show the rows trim_write,
  trim_reload and startup_code.
- It has no power-up behaviour with EN high during a supply ramp, no READY
  hysteresis and no mismatch between outputs or between the DAC's fingers.

9.5 Model map
=============

``make model-map`` runs the model bench at tt, then sweeps the fitted model
over every degree from -40 to 125 C, VDD from 1.6 to 2.0 V in 0.05 V steps
and the pin voltage from 0.5 V to VDD in 0.05 V steps, which is too long
for CI on the transistors. Its last run was made before the trim was added,
so it holds the untrimmed model, code 0 in today's terms, and gave the
results below. The map has not been run again on the trimmed model.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Result
   * - Supply and pin pairs, each over 166 temperatures
     - 243
   * - Drift, -40 to 125 C
     - 2.189% at every pair, to four digits
   * - Output current
     - 9.366 to 9.592 uA
   * - Pairs outside the specification's drift or current limits
     - none

===============
10 Verification
===============

10.1 Sign-off
=============

Every figure of section 7 comes from the machine's ``signoff`` command, which
runs the project's testbenches at the corners of section 7, holds each
figure to its limit and requires zero DRC errors and an LVS match of every
drawn block and of the whole macro. Only a run whose last line reads
SIGNOFF PASS is signed off. CI runs ``.ci/run``, which runs the pytest tests
and then ``signoff run`` on each of the seven configurations in signoff/,
side by side.

10.2 Mismatch
=============

The mismatch rows use 30 samples at tt with fixed seeds. They hold the
output-to-output sigma, READY's promise, the loop's phase margin, the
start-up and the code that it loads, the wake-up, its overshoot and the
delay to READY in every sample. The rows of the absolute current,
iout_low_mc and iout_high_mc, use 30 samples at ff_rhigh and ss_rlow, where
the lowest and highest currents lie, and hold the mean less or plus three
sigma. The trim's rows use 30 samples at tt, ff_rhigh and ss_rlow, and each
sample is trimmed by its own search, as a part would be.

10.3 Crossings
==============

The shortest bench of each block and the headroom bench were run at eleven
crossings of the specification's ranges, outside CI (``make crossings``):
slow and cold at both supply ends, fast and hot at 1.6 V, each resistor
corner against the opposite transistor corner at both temperature ends, and
the skewed sf and fs corners at both ends. The run was made on this revision
with every block extracted and the DAC at code 0. Every binding row and both
headroom rows were met at all eleven cases. The worst figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 40

   * - Row
     - Limit
     - Worst figure
     - Case
   * - drift
     - ≤ 6%
     - 4.29%
     - both ff_rhigh cases
   * - iout_low, iout_high
     - 7.0 to 13.0 uA
     - 7.37 to 12.57 uA
     - both ff_rhigh cases, both ss_rlow cases
   * - regulation
     - ≤ 1.5%
     - 0.38%
     - ss_rlow_hot
   * - wakeup
     - ≤ 5 us
     - 3.79 us
     - ss_rlow_hot
   * - ready_early
     - ≤ 5%
     - 1.01%
     - ss_rlow_hot
   * - powerdown
     - ≤ 500 nA
     - 3.17 nA
     - sf_hot
   * - startup
     - 7.0 to 13.0 uA
     - 7.37 to 12.53 uA
     - ff_rhigh_hot, ss_rlow_hot
   * - headroom_state
     - ≤ 5%
     - 1.33%
     - ss_rlow_cold
   * - headroom
     - ≤ 1.5%
     - 0.68%
     - ss_rlow_hot

The stretch row drift_stretch is missed at the two ff_rhigh cases, as it is
at the sign-off corner ff_rhigh. The crossing results (Crossing cases,
sections 3 and 4) give every case's figures and the margins.

10.4 Planted faults
===================

Five faults, each a slip that a designer could make, are planted in a copy
of the project by the sign-off and must each turn a passing row into a
failing one. Every fault patches a layout script, and the sign-off
rebuilds the layout (``make layout``) before it runs the row, so each is
caught on the extracted netlist. Two are in the layout of the output bank
and of the trim DAC, and the DAC's also moves a figure of the model, since
the model's weights are fitted to the DAC's block run. Two are in the
core's layout, and one in the top cell's. Their patches state in their
first lines that they are deliberate test bugs. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Fault
     - Slip
     - Row that catches it
   * - bank_cascode_diode_short
     - the bank's cascode-bias diode drawn at L = 1 um instead of 10 um in
       the bank's layout
     - regulation, missed at every corner
   * - trim_finger_on_bit3
     - one finger of the DAC's bit-4 group drawn to bit 3's bus in the
       DAC's layout, so that bit 4
       passes 15 fingers and bit 3 passes 9, and the current falls by one
       finger from code -49 to -48, -17 to -16, +15 to +16 and +47 to +48
     - trim_step_min, below 0 at every corner, and, in the model,
       model_step_min
   * - string_unit_on_d
     - one string cascode unit drawn to D instead of the string top in the
       core's layout, so that the model's fit of the core moves the model's
       current
     - model_iout_high (20.05 uA against 13 uA in a run of the model bench
       on the patched core)
   * - layout_wrong_branch
     - one string cascode unit drawn to IBASE in the core's layout
     - LVS of the core
   * - macro_trim_pins_swapped
     - the top cell's TRIM5 and TRIM6 pins drawn on each other's latch
       inputs
     - LVS of the whole macro

The DAC's fault is run twice by the sign-off, once for each row that must
catch it. Every fault was caught in the release run of its configuration
(section 10.5).

10.5 Release runs
=================

``signoff run --release`` was run at this revision on the seven
configurations in signoff/, in the order signoff/ztcbias.toml,
signoff/ztc_core.toml, signoff/macro.toml, signoff/out_bank.toml,
signoff/trim_dac.toml, signoff/ready_det.toml and signoff/en_buf.toml.
Every figure of sections 1.7, 3, 4, 5, 7, 8 and 9 comes from them, except
where a section names an older run. signoff/ztcbias.toml was run again
under ``--release`` after the row rejection_point was added, and gave the
same figures. The other six runs were made before that row and before one
comment in cells/ztc_core.sp was corrected. Each run ends in SIGNOFF PASS,
and the last lines of the seven runs are given below.

::

   SIGNOFF PASS ztcbias: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS ztc_core: 6 passed; not applicable: lef, rebuilt, goals
   SIGNOFF PASS macro: 7 passed; not applicable: rebuilt, goals
   SIGNOFF PASS out_bank: 5 passed; not applicable: lef, rebuilt, goals, faults
   SIGNOFF PASS trim_dac: 5 passed; not applicable: lef, rebuilt, goals, faults
   SIGNOFF PASS ready_det: 5 passed; not applicable: lef, rebuilt, goals, faults
   SIGNOFF PASS en_buf: 5 passed; not applicable: lef, rebuilt, goals, faults

10.6 Open items
===============

signoff/pending holds three items, listed below. Each is a stretch row,
none is a binding row of the specification, and each is shown as pending
by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - State
   * - drift_stretch
     - missed with every block extracted, 4.29% at ff_rhigh against 3%
       (design failures 1.7 and 1.9).
   * - wakeup_fast
     - missed with every block extracted, 3.37 us at ss_cold against 2 us,
       and missed at every corner except ss_rlow. The dead time is the
       injector's lift of D and M_F's discharge of the mirror's gate, which
       the trim's two segment units load further (design failure 1.23).
       The compact core's start-up nodes carry less wire, so the injector
       releases earlier and D climbs the rest of the way on the loop
       current (design failure 1.27).
   * - supply_rejection
     - missed on the extracted macro at every corner, 9.74%/V at ss_cold
       against 1%/V up to 100 kHz (design failure 1.29).

The macro, which was the last open item of the specification, is drawn as
one cell with its pins and LEF, and signoff/macro.toml ends in SIGNOFF PASS.
