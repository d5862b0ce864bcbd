.. ----------------------------------------------------------------------------
.. crossings.rst  Results of the macro at the crossing cases
.. ----------------------------------------------------------------------------

=================
1 Crossing cases
=================

The five sign-off corners tie slow process to cold and fast process to hot,
and set the resistors against the transistors at one temperature each. The
ZTC voltage, the string's resistance and every device's headroom move on
their own with process, supply and temperature, so the macro is also run at
the crossings that those corners leave apart. Every case below is run with
every block extracted from its layout, at code 0, outside CI, from
crossings/ztcbias.toml.

The cases and the reason for each are listed below. Resistors and capacitors
are nominal unless the table gives a corner.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 10 50

   * - Case
     - Process
     - VDD (V)
     - Temp (C)
     - Res, cap
     - Reason
   * - ss_cold_1v6
     - ss
     - 1.6
     - -40
     - nominal
     - Slow and cold at the low supply, with the passives that ss_cold
       holds high set back to nominal, so the current is higher and the
       mirror's headroom smaller.
   * - ss_cold_2v0
     - ss
     - 2.0
     - -40
     - nominal
     - Slow and cold at the high supply, where the start-up injector's
       pull-up is strongest against the sensing device.
   * - ff_hot_1v6
     - ff
     - 1.6
     - 125
     - nominal
     - Fast and hot at the low supply, which the sign-off corners only meet
       with the resistors high.
   * - ss_rlow_cold
     - ss
     - 1.6
     - -40
     - low
     - The highest current with the slowest devices. ss_rlow holds it at
       2.0 V, and 1.6 V leaves the least headroom.
   * - ss_rlow_hot
     - ss
     - 1.6
     - 125
     - low
     - The same at the hot end, where the string's resistance and the pfet
       saturation voltage are highest.
   * - ff_rhigh_cold
     - ff
     - 1.6
     - -40
     - high
     - The lowest current at the cold end.
   * - ff_rhigh_hot
     - ff
     - 1.6
     - 125
     - high
     - The same point as ff_rhigh. It is kept so that wake-up and power-down
       are held there too, since sign-off judges them at one corner each.
   * - sf_cold, sf_hot
     - sf
     - 1.6
     - -40, 125
     - nominal
     - Slow nfets under fast pfets move the ZTC voltage against the
       mirror's headroom.
   * - fs_cold, fs_hot
     - fs
     - 1.6
     - -40, 125
     - nominal
     - Fast nfets under slow pfets, the opposite skew.

The supply end of each case with a corner of the passives, and of the skewed
cases, was chosen by running the case at both ends, on the circuit before the
start-up and degeneration changes of design failures 1.6 and 1.9. That
comparison was not run again. The end kept had the slower wake-up and the
smaller headroom at node D. At 2.0 V the power-down
current, the drift and the READY error were higher in some cases, by less
than 0.1 nA, 0.02 and 0.01 percentage points, all far inside their limits.

=========
2 Benches
=========

Each block is run by its shortest bench that reaches the figure the
specification holds it to. The benches are listed below. The whole run of
11 cases, with the layout of the five blocks built and extracted, took
about 8 minutes on four cores.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Block
     - Bench
     - Reason
   * - ztc_core
     - drift
     - One dc sweep of temperature from -40 to 125 C gives the drift and the
       absolute current, and prints the margins of node D.
   * - ztc_core
     - startup
     - A supply ramp from zero with EN high is the only bench that starts
       the loop from its zero-current state.
   * - out_bank
     - regulation
     - A staircase of the pin voltage in a transient at each supply, one
       step every 4 us, which agrees with a DC sweep within 0.0004% of the
       current (design failure 1.30).
   * - ready_det
     - wakeup
     - One transient gives the wake-up time and the largest output error
       while READY is high, including a short EN pulse and a re-pulse.
   * - en_buf
     - powerdown
     - A 20 us transient with EN low gives the supply current.
   * - ztc_core
     - headroom
     - A slow fall of the supply from 1.6 to 1.5 V with EN high shows whether
       the loop leaves its working point below the range, and dc sweeps of
       the pin voltage at supplies from 1.55 to 2.0 V give the regulation
       there.

Note that drift sweeps temperature itself, so its figures depend only on the
case's process, supply and passives. Regulation and headroom set the supply
themselves, so their figures do not depend on the case's supply.

=========
3 Results
=========

The figures of every case are given below against the binding limits of the
specification and the project's two headroom rows. The specification binds
wake-up only at the slow corner, 1.6 V and cold, and power-down only at the
fast corner, 2.0 V and 125 C, but both are held to their limits at every case
here. The drift column also shows the stretch limit of 3%, which gates
nothing. The fall to 1.5 V is headroom_state, the largest change of any
output as VDD falls from 1.6 to 1.5 V over its value at 1.6 V, and the
regulation from 1.55 V is headroom, the output change over VDD 1.55 to
2.0 V and the pin from 0.5 V to VDD. Every figure comes from the run of
section 5, made on this revision with every block extracted and the DAC at
code 0.

No binding limit and no headroom row is missed at any case. The stretch
limit of drift is missed at the two ff_rhigh cases, as it is at the sign-off
corner ff_rhigh.

.. list-table::
   :header-rows: 1
   :widths: 13 9 8 8 9 8 8 9 9 9 10

   * - Case
     - Drift (%)
     - Iout min (uA)
     - Iout max (uA)
     - Regulation (%)
     - Wake-up (us)
     - READY error (%)
     - Power-down (nA)
     - Start-up (uA)
     - Fall to 1.5 V (%)
     - Regulation from 1.55 V (%)
   * - Limit
     - 6 (3)
     - 7.0
     - 13.0
     - 1.5
     - 5
     - 5
     - 500
     - 7.0 to 13.0
     - 5
     - 1.5
   * - ss_cold_1v6
     - 1.56
     - 9.91
     - 10.07
     - 0.23
     - 3.39
     - 0.126
     - 0.25
     - 9.93
     - 0.071
     - 0.23
   * - ss_cold_2v0
     - 1.58
     - 9.91
     - 10.07
     - 0.23
     - 1.89
     - 0.112
     - 0.35
     - 9.92
     - 0.071
     - 0.23
   * - ff_hot_1v6
     - 2.83
     - 8.86
     - 9.12
     - 0.22
     - 3.19
     - 0.267
     - 2.95
     - 8.86
     - 0.013
     - 0.22
   * - ss_rlow_cold
     - 2.91
     - 12.21
     - 12.57
     - 0.19
     - 3.42
     - 0.165
     - 0.25
     - 12.21
     - 1.327
     - 0.19
   * - ss_rlow_hot
     - 2.91
     - 12.21
     - 12.57
     - 0.38
     - 3.79
     - 1.009
     - 2.47
     - 12.53
     - 0.502
     - 0.68
   * - ff_rhigh_cold
     - 4.29, stretch missed
     - 7.37
     - 7.69
     - 0.35
     - 2.96
     - 0.132
     - 0.26
     - 7.69
     - 0.019
     - 0.35
   * - ff_rhigh_hot
     - 4.29, stretch missed
     - 7.37
     - 7.69
     - 0.26
     - 3.13
     - 0.175
     - 2.95
     - 7.37
     - 0.015
     - 0.26
   * - sf_cold
     - 2.59
     - 8.94
     - 9.17
     - 0.27
     - 3.54
     - 0.132
     - 0.25
     - 9.10
     - 0.064
     - 0.27
   * - sf_hot
     - 2.59
     - 8.94
     - 9.17
     - 0.20
     - 3.64
     - 0.391
     - 3.17
     - 8.94
     - 0.016
     - 0.20
   * - fs_cold
     - 1.80
     - 9.80
     - 9.98
     - 0.25
     - 2.83
     - 0.114
     - 0.26
     - 9.87
     - 0.014
     - 0.25
   * - fs_hot
     - 1.80
     - 9.80
     - 9.98
     - 0.18
     - 3.24
     - 0.338
     - 2.39
     - 9.80
     - 0.025
     - 0.18

The wake-up's overshoot stays under 0.02% at every case, the largest being
0.012% at ff_rhigh_cold, against the 10% that the project holds at the
sign-off corners.

===========
4 Margins
===========

The smallest margins are at slow devices and low resistors. At ss_rlow_hot
the wake-up of 3.79 us is the slowest of every case. READY rises at 3.76 us,
0.03 us before the outputs come within 1% of their final values, and while
READY is high the outputs stay within 1.01% of them, the largest error of
every case, against the 5% that READY promises. Its regulation of 0.38% is
mostly the supply term (0.28%, against 0.015% at ss_rlow_cold), because the
string's cascodes have the least headroom there. Before the headroom fix of
design failure 1.25 the same case gave 1.23%, of which 1.13% was the supply
term.

Every case holds its working point down to 1.5 V. As the supply falls from
1.6 to 1.5 V, the outputs move most at ss_rlow_cold, where they fall by
1.33% (12.21 to 12.05 uA), and at ss_rlow_hot, where they rise by 0.50%
(12.53 to 12.59 uA). At every other case they move by less than 0.1%. The
regulation from 1.55 V is also worst at ss_rlow_hot, 0.68% against 1.5%.
Before the fix of design failure 1.25 the same fall raised the output at
slow devices, low resistors and 125 C from 12.64 to 15.26 uA, with READY
high.

Node D reaches the top of its window (VDD - 0.3 V) at ss_rlow_cold and
ss_rlow_hot, where the drift bench finds it 2 mV above the top at 1.6 V,
the least margin of every case. The larger degeneration of M_F holds D
about as high as the string top, so that the D load and the string units
lose headroom together and the loop keeps its balance, which the headroom
figures above confirm. The next least margin of D is 0.061 V at fs_cold and
fs_hot.

=====
5 Run
=====

The figures above come from the command below, run from the project's root
with the circuit of this revision.

.. code-block:: sh

   make crossings

It builds the layout of every block and runs ``signoff sim -j 4
crossings/ztcbias.toml drift regulation wakeup powerdown startup headroom
--corner CASES --samples 0`` once, with the 11 cases of section 1, and writes
the log to build/crossings.log and signoff's own tables to
build/crossings/spec/. The figures above were taken from those records of a
run made on this revision.

The configuration contains the same cells and benches as the sign-off
configuration, with the layout of every block, and includes the locked limits
of the macro, whose rows signoff then judges at each case, since ``--corner``
replaces the corners that a row names. Their five corners come with the
include and are never run, because the run names its cases. The
configuration also holds the project's rows headroom_state and headroom with
the same limits as the sign-off. The project's other rows (overshoot, READY
delay) are not included, and their figures are read from the log.
