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
the crossings that those corners leave apart. Every case below is run on the
extracted core with the other blocks as schematic, outside CI, from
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
specification holds it to. The benches are listed below. Each takes seconds
per case, and the whole run of 11 cases took 4.3 minutes on four cores.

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
     - A dc sweep of the supply and the pin voltage, with no transient.
   * - ready_det
     - wakeup
     - One transient gives the wake-up time and the largest output error
       while READY is high, including a short EN pulse and a re-pulse.
   * - en_buf
     - powerdown
     - A 20 us transient with EN low gives the supply current.

Note that drift sweeps temperature itself, so its figures depend only on the
case's process, supply and passives, and regulation sweeps the supply itself,
so its figures do not depend on the case's supply.

=========
3 Results
=========

The figures of every case are given below against the binding limits of the
specification. The specification binds wake-up only at the slow corner, 1.6 V
and cold, and power-down only at the fast corner, 2.0 V and 125 C, but both
are held to their limits at every case here. The drift column also shows the
stretch limit of 3%, which gates nothing. Every figure comes from the
extracted core with the other blocks as schematic.

No binding limit is missed at any case. The stretch limit of drift is missed
at four cases, as it is at the sign-off corner ff_rhigh.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 11 10 11 11 11

   * - Case
     - Drift (%)
     - Iout min (uA)
     - Iout max (uA)
     - Regulation (%)
     - Wake-up (us)
     - READY error (%)
     - Power-down (nA)
     - Start-up (uA)
   * - Limit
     - 6 (3)
     - 7.0
     - 13.0
     - 1.5
     - 5
     - 5
     - 500
     - 7.0 to 13.0
   * - ss_cold_1v6
     - 1.48
     - 9.93
     - 10.08
     - 0.23
     - 3.12
     - 0.299
     - 0.04
     - 9.93
   * - ss_cold_2v0
     - 1.57
     - 9.92
     - 10.07
     - 0.23
     - 1.37
     - 0.264
     - 0.05
     - 9.93
   * - ff_hot_1v6
     - 2.82
     - 8.86
     - 9.12
     - 0.22
     - 3.13
     - 0.480
     - 1.53
     - 8.86
   * - ss_rlow_cold
     - 3.37, stretch missed
     - 12.22
     - 12.64
     - 0.19
     - 3.25
     - 0.370
     - 0.04
     - 12.22
   * - ss_rlow_hot
     - 3.37, stretch missed
     - 12.22
     - 12.64
     - 1.23
     - 4.13
     - 1.91
     - 1.06
     - 12.64
   * - ff_rhigh_cold
     - 4.28, stretch missed
     - 7.37
     - 7.70
     - 0.35
     - 2.56
     - 0.257
     - 0.04
     - 7.69
   * - ff_rhigh_hot
     - 4.28, stretch missed
     - 7.37
     - 7.70
     - 0.26
     - 2.87
     - 0.381
     - 1.53
     - 7.37
   * - sf_cold
     - 2.58
     - 8.94
     - 9.18
     - 0.27
     - 3.20
     - 0.307
     - 0.04
     - 9.11
   * - sf_hot
     - 2.58
     - 8.94
     - 9.18
     - 0.20
     - 3.61
     - 0.628
     - 1.71
     - 8.94
   * - fs_cold
     - 1.67
     - 9.82
     - 9.99
     - 0.25
     - 2.59
     - 0.286
     - 0.04
     - 9.87
   * - fs_hot
     - 1.67
     - 9.82
     - 9.99
     - 0.28
     - 3.30
     - 0.584
     - 1.00
     - 9.82

The wake-up's overshoot stays under 0.01% at every case but ss_cold_2v0,
where it is 5.0%, against the 10% that the project holds at the sign-off
corners.

===========
4 Margins
===========

The smallest margins are at ss_rlow_hot, 1.6 V. Its wake-up of 4.13 us is
the slowest of every case, and READY rises at 3.75 us, before the outputs
are within 1% but with them within 1.91%, against the 5% that READY
promises. Its regulation of 1.23% is mostly the supply term (1.13%, against
0.06% at ss_rlow_cold). The string top sits near 1.29 V there, and the
mirror's source resistors take 0.13 V of the 0.31 V left above it, so the
four string cascodes run in triode at 1.6 V and the string's current follows
the supply. Node D comes within 0.13 V of its window's top (VDD - 0.3 V) at
ss_rlow_cold and ss_rlow_hot, the least of every case.

The first run of these cases found the loop in a second state at slow
devices, 1.6 V and nominal or low resistors, with 19 to 22 uA at the output
(design failure 1.9). After the fix, the drift and startup benches were run
once more at ss_rlow_cold and ss_rlow_hot below the specification's range,
to measure the margin to that state. With the mirror's source resistors the
loop stays on its working point at 1.6 V, but at 1.55 V it reaches the
second state at 125 C (15.7 uA, with D above its window), and at 1.5 V as
well (15.3 uA). Without the resistors it stayed on the working point at
1.5 V. The margin below the supply range is therefore about 50 mV at slow
devices, low resistors and 125 C (design failure 1.16).

=====
5 Run
=====

The figures above come from the command below, run from the project's root
with the circuit of this revision.

.. code-block:: sh

   make crossings

It builds the core's layout and runs ``signoff sim -j 4 crossings/ztcbias.toml
drift regulation wakeup powerdown startup --corner CASES --samples 0`` once,
with the 11 cases of section 1, and writes the log to build/crossings.log and
signoff's own tables to build/crossings/spec/. The runs below the supply
range in section 4 added ``--at vdd=1.55`` and ``--at vdd=1.5`` at two
cases.

The configuration contains the same cells and benches as the sign-off
configuration, with the core's layout, and includes the locked limits of the
macro, whose rows signoff then judges at each case, since ``--corner``
replaces the corners that a row names. Their five corners come with the
include and are never run, because the run names its cases. The project's
own rows (overshoot, READY delay) are not included, and their figures are
read from the log.
