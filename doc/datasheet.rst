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
mirror copies the loop current to the string, the output bank and the ready
detector. The bank copies it into four cascoded sinks. EN low turns every
branch off, and READY is asserted once the outputs have settled.

1.1 Block diagram
=================

The macro contains the four blocks shown below, each a hand-written SPICE
subcircuit. The core's IBANK and ICASC outputs feed the bank's diodes
directly, so those nets carry the names of the gates that they set (NGATE and
NCASC). ITHR is the threshold current of the ready detector.

::

                    ┌──────────┐  ENI, ENB to every block
      EN ──────────►│  en_buf  ├────────────────────────────┐
                    └──────────┘                            │
                    ┌──────────────────┐  NGATE, NCASC  ┌───┴────────┐
                    │     ztc_core     ├───────────────►│  out_bank  ├──► IOUT0..3
                    │  ZTC pair, M_F,  │                └──┬──────┬──┘
                    │  pfet mirror,    │           NGATE   │      │  NCASC
                    │  string, start-up│  ITHR          ┌──▼──────▼──┐
                    │                  ├───────────────►│  ready_det ├──► READY
                    └──────────────────┘                └────────────┘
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
The source of M_F carries a res_high_po degeneration, which caps the current
that M_F can draw with D near the supply below what the pair sinks with the
string top at its limit. This keeps the loop out of a second operating point
with the string top at the rail (design failures 1.2 and 1.9).

At rest the current equals V*/R, where V* is the tap voltage at which the
pair's composite current meets the string's line. The string's resistance
rises with temperature (tc1 of 514 ppm/K in the kit's model). The taps are
placed slightly above the pair's composite ZTC point, where V* rises with
temperature at about the same rate, so the current is flat to first order and
bows over temperature by the residual. The ZTC units are long so that the
movement of D over temperature changes their current very little.

Node D carries the loop's dominant pole, set by three nfet MOS capacitors of
16 um by 20 um (about 7 pF). The mirror's units are cascoded. Their cascode
gate is set by a pfet diode fed by a copy of M_F with its own degeneration.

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
the loop runs. While EN is low, X is held low and the injector is off.

1.4 Output bank
===============

IBANK (four mirror units) enters the bank's reference branch, a diode of four
sink units under four cascode units, and sets NGATE. ICASC (one mirror unit)
enters a long diode that sets the cascode gate NCASC just high enough to hold
each sink's drain above its saturation voltage at every corner. Each output
is four sink units under four cascode units, a 1:1 copy of the reference
branch, and holds its current from 0.5 V to VDD. Two switches pull NGATE and
NCASC to VSS while EN is low.

1.5 Ready detector
==================

ITHR is a mirror output of 0.90 of a unit. It sources current into the
comparison node, from which a replica of one bank sink unit under one cascode
unit sinks current. The replica's cascode gate is NCASC. Its sink gate RG
reaches NGATE through a lag of about 2 MOhm of res_high_po into a 0.7 pF MOS
capacitor and the replica's gate, with a time constant near 2 us at tt. Once
the replica's current exceeds ITHR, the comparison node falls, and a
six-transistor Schmitt inverter drives READY high.

ITHR and the replica's final current come from the same core, so the
comparison does not measure the current's value. It tells that the lagged
replica has come within 10% of the current it will settle to, and the lag
delays that point until the core and the bank have stopped moving. While EN is low, a pfet
holds the comparison node at VDD, which keeps READY low, and a switch
discharges RG, so every wake-up starts the lag from zero.

1.6 Enable buffer
=================

The enable buffer ``en_buf`` is two inverters with 0.5 um channels. It
presents one inverter input to the pin EN and drives ENB (EN inverted) and
ENI (EN buffered) to the other blocks.

1.7 Drawn core
==============

The core is drawn by a Magic script from the kit's device generators and is
simulated from its extracted netlist. The bank, the ready detector and the
enable buffer are not drawn yet, and are simulated as schematics with
estimated wire loads. The drawn core occupies 97.3 um by 103.9 um
(10,103 um² from the LVS check) and is shown below.

.. figure:: ztc_core_layout.png
   :width: 600px
   :alt: Layout of the drawn ZTC core

   Drawn core, 97.3 um by 103.9 um.

The rows of the core, from the top, are listed below.

- The pfet mirror units with a dummy at each end, the narrower ITHR unit set
  apart, and the start-up and enable devices.
- The cascode units, each under its mirror unit, with the cascode bias diode
  and two of the D capacitors.
- The ZTC pair between dummies, with M_F and its copy.
- The string with a dummy segment at each end, the three degeneration
  resistors and the third D capacitor.

The string and bank units alternate about the mirror input and the D load,
so both four-unit branches share one centroid.

=======
2 Ports
=======

The ports of the top cell ``ztcbias`` are listed below.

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

The outputs are specified into the load that the testbenches use. Each pin
sees 2 pF to VSS and is held at 0.9 V through 1 kOhm, and the regulation row
moves the held voltage from 0.5 V to VDD. An output pin below 0.5 V is
outside the specified compliance.

EN must be held low while VDD ramps, until VDD is inside 1.6 to 2.0 V. READY
compares two currents that come from the same core, and neither is defined
while the supply ramps, so READY has no meaning then. With EN low every block
is held in its power-down state, and the rising edge of EN starts the wake-up
of section 4 from that state, which is the sequence that is verified. The
core does start on its own when EN is tied to a slowly ramping supply (the
startup row, a 50 us ramp from zero), but READY is not specified in that case.

EN is a CMOS input referred to VDD and VSS. It has no internal pull-up or
pull-down, so it must be driven at all times. Its load is one inverter input
of the enable buffer (pfet 1.0/0.5 um, nfet 0.5/0.5 um). Verification drives
it through 1 kOhm with 2 ns edges, and slower edges were not simulated.

The figures of section 6 were verified under these conditions, at the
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
   node X.
#. The injector charges D until the sensing copy of M_F turns it off, below
   D's working point.
#. The loop closes from below and settles with its dominant pole at D. The
   mirror feeds the string, the bank, the cascode bias and ITHR as soon as
   M_F conducts.
#. IBANK and ICASC charge NGATE and NCASC. The bank follows the core much
   faster than the core settles, so the outputs settle with the loop.
#. RG follows NGATE through the lag. Once the replica's current exceeds
   ITHR, which is 0.90 of a unit, the comparison node falls and READY is
   asserted.

The specification limits the wake-up, from EN to every output within 1% of
its final value into the load of section 3, to 5 us at the slow corner,
1.6 V and -40 C. The project also holds the wake-up to 5 us in every sample
of a mismatch run at typical, the wake-up's overshoot to 10% of the final
value at every corner, and the delay from EN to READY to 15 us. READY is
held back by the lag for several of its time constants, so it is not the
earliest point at which the outputs can be used. Section 6 gives the
measured times.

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
- It does not check the current's value. ITHR and the replica come from the
  same core, so READY rises at the same point of settling whatever the
  absolute current, and does not tell whether the limits of 7.0 to 13.0 uA
  are met.
- It does not watch the output pins. The replica is internal, so a pin that
  is open or held below 0.5 V does not hold READY low.
- It is specified for the wake-up only. A change of the core's current after
  READY has risen is not specified to deassert it.

4.3 Power-down
==============

When EN falls, ENB rises and ENI falls, and the switches listed below turn
every branch off.

- In the core, the mirror input is pulled to VDD, which turns off every pfet
  output (D load, string, IBANK, ICASC and ITHR). D is pulled to VSS, which
  turns M_F off, and node X is held low, which holds the injector off.
- In the bank, NGATE and NCASC are pulled to VSS, which turns the outputs
  off.
- In the ready detector, the comparison node is pulled to VDD, so READY is
  driven low, and RG is discharged.

No bias current then flows. The outputs sink only leakage, under the 0.1 uA
that the function row allows after each enable cycle, and READY is driven
low. The enable buffer stays powered and draws only leakage while EN is
static. The specification limits the supply current with EN low to 500 nA at
the fast corner, 2.0 V and 125 C. Section 6 gives the measured figure.

================
5 Design notes
================

Every current ratio in the macro is a count of one unit device, never a
scaled W or L, because the kit's models are binned by size and a scaled copy
in another bin drifts against its reference over temperature. ITHR alone is
a pfet unit made 10% narrower (21.6 um), which stays inside the unit's bin.
The units and their counts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 24 14 40

   * - Unit
     - W/L (um)
     - Design current
     - Count
   * - pfet mirror unit
     - 24/1 under an 8/1 cascode
     - 2.5 uA
     - M_F input 1, D load 1, string 4, IBANK 4, ICASC 1, ITHR 0.9
   * - nfet sink unit
     - 5.6/6.1 under a 2.8/1 cascode
     - 2.5 uA
     - bank reference 4, each output 4, READY replica 1
   * - ZTC unit
     - 1.2/16
     - 2.5 uA for the pair
     - M_HI 1, M_LO 1

The string is 20 equal res_high_po segments, 1.41 um wide and 23.5 um long,
about 5.7 kOhm each and 114 kOhm in all at 27 C with the kit's typical sheet.
M_HI's gate is on the top and M_LO's on S10, at half the top's voltage. The
width keeps the poly's width variation small against the sheet's own spread.
M_F's degeneration is four res_high_po segments 0.35 um wide and 19.1 um
long, about 80 kOhm at 27 C, and the two copies of M_F carry the same.

The injector (pfet 1.26/2 um) is released on M_F's current, sensed by a copy
of M_F, against a pull-up pfet of 0.42/12 um. Sensing M_F's current instead
of the string top lets the injector go before D passes its working point,
so the wake-up does not overshoot by the injector's charge (design
failure 1.6).

No trim is provided. The specification's limits of 7.0 to 13.0 uA on the
absolute current apply before trim, and the nominal 10 uA is held to 9.5 to
10.5 uA at typical only. The current varies as the string's resistance to
the power -S, where S = n/(n-1) is somewhat above one and n is the
logarithmic slope of the pair's composite current at the balance. The kit's res_high_po sheet
corners (about 14% above and 15% below nominal) therefore take most of the
absolute spread. The shift of the ZTC voltage with the transistor corner
takes a smaller part and the drift over temperature the rest. No change of
the taps, counts or string length moves that sensitivity (design failure
1.8). Section 6 gives the current at each corner.

The four outputs are copies of one reference branch, so they track each
other over temperature and process. The specification limits their
mismatch sigma to 1% at typical.
