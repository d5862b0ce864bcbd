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

Each mirror unit, the input included, is a wide and short pfet (72/0.35)
with its own res_high_po source resistor of about 48 kOhm. The unit runs in
weak inversion, where a threshold error moves its current by gm/I, near
20 /V. The resistor's drop of about 0.1 V divides that share by 1 + gm·R,
near 3, and the unit's width and short channel give the same drop back in
source-gate voltage, so the mirror input keeps its headroom. The absolute
current rests on the ratios of the string's, the D load's and the bank's
units, while a threshold error of the input unit moves every output unit
alike and cancels. Section 6.1 gives the contributions to the current's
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
the loop runs. While EN is low, X is held low and the injector is off.

1.4 Output bank
===============

IBANK (four mirror units) enters the bank's reference branch, a diode of four
sink units (7.9/8.6) under four cascode units, and sets NGATE. The sink unit
is twice the area that output-to-output matching needs, because the error of
the diode-to-output ratio is common to every output and adds to the core's
in the absolute current. ICASC (one mirror unit)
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
reaches NGATE through a lag of about 0.45 MOhm of res_high_po into a 0.7 pF
MOS capacitor and the replica's gate, with a time constant near 0.5 us at
tt. Once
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
estimated wire loads. The drawn core occupies 105.8 um by 216.9 um
(22,926 um² from the LVS check) and is shown below.

.. figure:: ztc_core_layout.png
   :width: 600px
   :alt: Layout of the drawn ZTC core

   Drawn core, 105.8 um by 216.9 um.

The rows of the core, from the top, are listed below.

- The pfet mirror units with a dummy at each end, the narrower ITHR unit set
  apart with its own resistor, the array of the units' source resistors
  with a dummy segment at each end, the injector's sense device, the
  inverter's nfet and the enable switches on X and D.
- The cascode units in the mirror's order, with the cascode bias diode and
  the two D capacitors.
- The ZTC pair between dummies, with M_F and its copy.
- The string with a dummy segment at each end, the three degeneration
  resistors, the injector, its pull-up and inverter pfet, and the mirror
  input's enable switch.

The string and bank units alternate about the mirror input and the D load,
so both four-unit branches share one centroid, and their source resistors
stand in the same order so that a gradient moves a unit and its resistor
alike. The source resistors, 100 um long, set the height of the top row and
take most of the area that the mismatch repair added (the core was
10,103 um² with 24/1 units and no resistors). The space beside them is not
used yet.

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

The supply must not fall below 1.6 V while EN is high. With slow devices,
low resistors and 125 C, the core reaches a second operating point near
15.7 uA at 1.55 V, because the string's cascodes run out of headroom
(design failure 1.16).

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

The figures of section 6 were simulated under these conditions, at the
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
1.6 V and -40 C. The lowest current charges the core slowest, so the project
holds the wake-up to 5 us at every corner and in every sample of a mismatch
run at typical, the wake-up's overshoot to 10% of the final value at every
corner, and the delay from EN to READY to 15 us. Two stretch rows of the
project aim at 2 us for the wake-up and 5 us for READY at every corner.
READY is held back by the lag for several of its time constants, so it is
not the earliest point at which the outputs can be used.

The wake-up and the delay to READY at each corner are listed below, from the
release run of section 9.5.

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
a pfet unit made 10% narrower (64.8 um) on a source resistor 10% longer,
which stays inside the unit's bin.
The units and their counts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 24 14 40

   * - Unit
     - W/L (um)
     - Design current
     - Count
   * - pfet mirror unit
     - 72/0.35 on a 0.69 by 100 um res_high_po, under an 8/1 cascode
     - 2.5 uA
     - M_F input 1, D load 1, string 4, IBANK 4, ICASC 1, ITHR 0.9
   * - nfet sink unit
     - 7.9/8.6 under a 2.8/1 cascode
     - 2.5 uA
     - bank reference 4, each output 4, READY replica 1
   * - ZTC unit
     - 1.2/16
     - 2.5 uA for the pair
     - M_HI 1, M_LO 1

The string is 20 equal res_high_po segments, 1.41 um wide and 23.65 um long,
about 5.7 kOhm each and 115 kOhm in all at 27 C with the kit's typical sheet.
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

============================
6 Electrical characteristics
============================

The figures below come from ``signoff run --release`` on signoff/ztcbias.toml
and signoff/ztc_core.toml at this revision (section 9.5). Every row of the
macro runs on the extracted netlist of the drawn core, with the enable
buffer, the bank and the ready detector as schematics with estimated wire
loads. The rows whose source is the model come from the Verilog-A model of
section 8, fitted in the same run. Each row is held at the five corners
listed below unless its limit names fewer, and the rows of a mismatch run
are held in each of 30 fixed-seed samples at tt.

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
follow those of the specification, and the core's own row (core_drift)
comes last. Typical is left empty where a row is not run at tt alone, as in
the sample rows of a mismatch run.

.. include:: characteristics.rst

Every binding row is met. The stretch row drift_stretch is missed, with
4.28% at ff_rhigh against 3%, and the stretch row wakeup_fast with 3.02 us
at ss_cold against 2 us. Neither gates anything. Design failures 1.7 and 1.9
give the attempts to centre the drift's vertex, 1.15 those to shorten the
wake-up, and the crossing results (Crossing cases, section 1) show every
binding limit met at the eleven crossings of the specification's ranges as
well.

The absolute current spans 7.37 uA at ff_rhigh to 12.58 uA at ss_rlow, which
uses most of the specification's window of 7.0 to 13.0 uA. The sheet
resistance of the string takes about three quarters of that spread (design
failure 1.8), so a trim of the string, not provided here, would be the way to
narrow it. Over the mismatch of a part the rows iout_low_mc and iout_high_mc
hold the mean less and plus three sigma of 30 samples, 7.18 uA at ff_rhigh
and 12.89 uA at ss_rlow. The sigma of the current is 0.80% and 0.71% of its
mean there.

6.1 Mismatch contributions
==========================

The sigma of the absolute current is common to the four outputs and comes
from the core's mirror and from the bank's reference branch. It was split by
device group with the kit's own mismatch model, switched on for one group at
a time. Every device outside the group carries a very large ``mult``, which
in the kit's models divides only the mismatch term, so the group keeps its
draws and the rest of the circuit stays nominal. The drift bench's
temperature sweep is then run for each of the sign-off's seeds 1 to 30
(``make contributions``, benches/contributions.py, outside CI), on the
extracted core with the other blocks as schematic.

.. include:: contributions.rst

The string's four mirror units weigh most, because their ratio to the D
load's unit sets the loop's balance and their ratio to the bank's units sets
IBANK, so their error enters with a weight of n/(n-1), about 1.3. The input
unit, the cascode-bias unit and the threshold unit contribute nothing,
because the loop sets the mirror's gate and the absolute current rests on
ratios of the other units. The groups' root sum of squares comes within 10%
of the ``all`` row, which is the scatter that 30 samples leave. The ``all``
row equals the sigma of the release run's rows iout_high_mc and
iout_low_mc, since it draws the same samples.

=================
7 Typical curves
=================

The curves below are drawn by doc/plots.py (``make plots``) from the records
of the release run of section 6, and each names its records in a footer.

The output current over temperature at the five corners shows the bowed
shape of the ZTC cancellation and the spread between the resistor corners.

.. figure:: iout_temperature.png
   :width: 640px
   :alt: Output current over temperature at the five corners

The first wake-up at tt is shown below with EN and READY. The outputs come
within 1% of final 2.01 us after EN, and READY rises at 3.41 us.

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

The model of section 8 is shown below against the transistors at tt, with
the error of each output.

.. figure:: model.png
   :width: 640px
   :alt: Model against the transistors over temperature at tt

The model's drift and current over supply and pin voltage, from
``make model-map`` (section 8.5), are shown below.

.. figure:: model_drift_map.png
   :width: 640px
   :alt: Model drift and current over supply and pin voltage

The drawn core is shown in section 1.7.

=================
8 Verilog-A model
=================

model/ztcbias.va is a behavioural model of the whole macro, written in
Verilog-A for OpenVAF and ngspice. It has the ports of section 2, in the same
order. The core's current is written from the design's own relations (the
ZTC pair on its two taps, the string and its temperature coefficients, and
the loop's balance at D), not as a polynomial in temperature. The model
holds one corner, the one at which it was fitted, and has no mismatch.

8.1 Use
=======

The model is compiled by OpenVAF and loaded in ngspice as shown below. The
fitted parameters travel in a ``.model`` card, which the model bench writes
into its run folder as ztcbias_fit.model.

::

   openvaf model/ztcbias.va -o ztcbias.osdi

   .include ztcbias_fit.model
   N1 VDD VSS EN READY IOUT0 IOUT1 IOUT2 IOUT3 ztcbias_fit
   .control
   pre_osdi ztcbias.osdi
   .endc

8.2 Equations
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
plays the part of the start-up. Each output is then written as below, where
w is the wake-up state.

::

   IOUT = w IBANK (1 + vdd_coefficient (VDD - vdd_nominal))
            bank_ratio (1 + bank_tc dT)
            (1 + pin_conductance (Vpin - pin_reference)) tanh(Vpin / knee_voltage)

EN is read against VDD/2 through a tanh of width enable_width. The wake-up
state w follows EN through two equal poles of wake_tau each, written with
``ddt`` on two inner nodes, and EN low discharges both with off_tau. A third
state, the replica lag, follows w with ready_tau. READY is driven to VDD
through ready_resistance once the lag passes ready_threshold, smoothed by a
tanh of width ready_width, and to VSS while EN is low. The supply current is
supply_off plus w times supply_on. OpenVAF's discrete-time functions (cross,
timer, transition, absdelay) are not used, since they compile and are wrong.

8.3 Fit
=======

model/fit.py takes the parameters from simulations of each block alone at
the run's corner, made by the model bench (benches/model.py) through the
sign-off's netlist, so the core is its extracted layout. The fit never sees
the whole-macro sweep that the model is compared with. The block simulations
are listed below.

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
   * - Bank, fed with the core's IBANK and ICASC at the corner's temperature
     - .dc of temperature with the pins at 0.9 V, and .dc of one pin from 0
       to VDD
     - bank_ratio and bank_tc, a straight line in temperature.
       pin_conductance, a straight line from 0.5 V to VDD, and knee_voltage,
       the tanh that divides the sweep below 0.5 V by that line
   * - Ready detector, fed by the bank and with the core's ITHR
     - .dc of the bank's input current from 0.5 to 1.2 times IBANK, and .tran
       of a step of all three currents with EN
     - ready_threshold, the current at which READY rises over IBANK.
       ready_tau, the first-order lag that reaches ready_threshold at
       READY's measured delay

The parameters of the release run at tt are listed below. Those set by
default are not fitted.

.. include:: model_parameters.rst

The fit of the core law is checked against the core's own IBANK before the
model is compiled, and the bench prints the largest difference as
core_fit_pct (0.031% in the release run). pytest tests of fit.py give known
parameters back from synthetic records, and fail on missing, empty or
garbled simulation output.

8.4 Agreement with the transistors
==================================

The model bench compiles the module into its run folder, then sweeps the
model and the whole macro from -40 to 125 C in 5 C steps at tt, with the
outputs loaded as in section 3. The agreement is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Model
     - Transistors
     - Limit
   * - Largest output current error from -40 to 125 C
     - 0.034%
     - reference
     - 1%
   * - Drift, -40 to 125 C
     - 2.188%
     - 2.150%
     - 6%
   * - Lowest output current
     - 9.371 uA
     - 9.374 uA
     - 7.0 uA
   * - Highest output current
     - 9.581 uA
     - 9.580 uA
     - 13.0 uA
   * - Wake-up to 1% of final
     - 1.54 us
     - 2.01 us
     - none at tt
   * - EN to READY
     - 3.12 us
     - 3.41 us
     - 15 us

The wake-up of the model is 0.47 us short, because the core was fitted
into the bank alone, while in the macro NGATE also charges the ready
detector's lag, and READY follows 0.29 us early for the same reason. The
model does not follow the transistors in the cases listed below.

- It holds one corner. A model of another corner needs the model bench run
  at that corner.
- Its supply and pin terms do not change with temperature, so its drift is
  the same at every supply and pin voltage (section 8.5).
- Its wake-up has two equal poles, which match the 1% settling time but not
  the shape of the real start-up, and its READY lag is a first-order lag of
  the current, not of the replica's gate voltage.
- It has no power-up behaviour with EN high during a supply ramp, no READY
  hysteresis and no mismatch between outputs.

8.5 Model map
=============

``make model-map`` runs the model bench at tt, then sweeps the fitted model
over every degree from -40 to 125 C, VDD from 1.6 to 2.0 V in 0.05 V steps
and the pin voltage from 0.5 V to VDD in 0.05 V steps, which is too long
for CI on the transistors. The run at this revision gave the results below.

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

==============
9 Verification
==============

9.1 Sign-off
============

Every figure of section 6 comes from the machine's ``signoff`` command, which
runs the project's testbenches at the corners of section 6, holds each
figure to its limit and requires zero DRC errors and an LVS match of the
drawn core. Only a run whose last line reads SIGNOFF PASS is signed off. CI
runs ``.ci/run``, which runs the pytest tests and then ``signoff run`` on
both configurations.

9.2 Mismatch
============

The mismatch rows use 30 samples at tt with fixed seeds. They hold the
output-to-output sigma, READY's promise, the loop's phase margin, the
start-up, the wake-up, its overshoot and the delay to READY in every sample.
The rows of the absolute current, iout_low_mc and iout_high_mc, use 30
samples at ff_rhigh and ss_rlow, where the lowest and highest currents lie,
and hold the mean less or plus three sigma.

9.3 Crossings
=============

The shortest bench of each block was run at eleven crossings of the
specification's ranges, outside CI (``make crossings``): slow and cold at
both supply ends, fast and hot at 1.6 V, each resistor corner against the
opposite transistor corner at both temperature ends, and the skewed sf and
fs corners at both ends. Every binding limit is met there. The crossing
results (Crossing cases, section 1) give the cases and figures.

9.4 Planted faults
==================

Three faults, each a slip that a designer could make, are planted in a copy
of the project by the sign-off and must each turn a passing row into a
failing one. Their patches state in their first lines that they are
deliberate test bugs. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Fault
     - Slip
     - Row that catches it
   * - bank_cascode_diode_short
     - the bank's cascode-bias diode drawn at L = 1 um instead of 10 um
     - regulation (8.97% at ss_cold against 1.5%)
   * - string_unit_on_d
     - one string cascode unit drawn to D instead of the string top in the
       core's layout, so that the model's fit of the core moves the model's
       current
     - model_iout_high (24.8 uA against 13 uA in the release run's faulted copy)
   * - layout_wrong_branch
     - one string cascode unit drawn to IBANK in the core's layout
     - LVS of the core

Each was caught in the release run.

9.5 Release runs
================

``signoff run --release`` was run once on each configuration at this
revision. The last lines are given below.

::

   SIGNOFF PASS ztc_core: 6 passed; not applicable: lef, rebuilt, goals
   SIGNOFF PASS ztcbias: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

9.6 Open items
==============

signoff/pending holds three rows. Two are stretch rows that gate nothing.
The stretch limit of 3% on the drift is missed, with a best figure of 4.28%
at ff_rhigh, and the stretch limit of 2 us on the wake-up with 3.02 us at
ss_cold. The third is a planted fault. The specification asks for two faults
in circuits, one of them moving a figure of the model, and string_unit_on_d
moves the model's figure from the core's layout, so a second circuit fault
is still to come with the trim DAC. The enable buffer, the bank and the ready detector are not drawn,
since the specification asks for the core's layout only, and they are
simulated as schematics with estimated wire loads. No trim is provided.
