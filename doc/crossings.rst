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
     - 1.51
     - 10.01
     - 10.16
     - 0.25
     - 3.48
     - 0.075
     - 0.04
     - 10.01
   * - ss_cold_2v0
     - 1.52
     - 10.00
     - 10.16
     - 0.25
     - 1.09
     - 0.069
     - 0.05
     - 10.01
   * - ff_hot_1v6
     - 2.76
     - 8.94
     - 9.20
     - 0.23
     - 3.69
     - 0.083
     - 1.46
     - 8.94
   * - ss_rlow_cold
     - 3.03, stretch missed
     - 12.31
     - 12.70
     - 0.20
     - 3.53
     - 0.082
     - 0.04
     - 12.31
   * - ss_rlow_hot
     - 3.03, stretch missed
     - 12.31
     - 12.70
     - 0.44
     - 4.35
     - 0.084
     - 1.05
     - 12.65
   * - ff_rhigh_cold
     - 4.20, stretch missed
     - 7.43
     - 7.76
     - 0.36
     - 3.07
     - 0.065
     - 0.04
     - 7.75
   * - ff_rhigh_hot
     - 4.20, stretch missed
     - 7.43
     - 7.76
     - 0.28
     - 3.61
     - 0.078
     - 1.46
     - 7.43
   * - sf_cold
     - 2.52
     - 9.02
     - 9.25
     - 0.29
     - 3.60
     - 0.076
     - 0.04
     - 9.18
   * - sf_hot
     - 2.52
     - 9.02
     - 9.25
     - 0.21
     - 4.14
     - 0.085
     - 1.61
     - 9.02
   * - fs_cold
     - 1.72
     - 9.90
     - 10.07
     - 0.26
     - 3.00
     - 0.062
     - 0.04
     - 9.95
   * - fs_hot
     - 1.72
     - 9.90
     - 10.07
     - 0.19
     - 3.79
     - 0.078
     - 1.00
     - 9.90

The wake-up's overshoot stays under 0.01% at every case but ss_cold_2v0,
where it is 3.3%, against the 10% that the project holds at the sign-off
corners.

===========
4 Margins
===========

The smallest margins are at ss_rlow_hot, 1.6 V. Its wake-up of 4.35 us is
the slowest of every case, and its regulation of 0.44% is mostly the supply
term (0.32%, against 0.02% at ss_rlow_cold). The string top sits near 1.3 V
there, so the four string cascodes run close to triode at 1.6 V. Node D
comes within 0.13 V of its window's top (VDD - 0.3 V) at ss_rlow_cold and
ss_rlow_hot, the least of every case.

The first run of these cases found the loop in a second state at slow
devices, 1.6 V and nominal or low resistors, with 19 to 22 uA at the output
(design failure 1.9). After the fix, the drift and startup benches were run
once more at ss_rlow_cold and ss_rlow_hot with the supply at 1.5 V, below the
specification's range, to measure the margin to that state. Both stayed on
the working point (12.3 to 12.9 uA), with D at the top of its window.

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
signoff's own tables to build/crossings/spec/. The 1.5 V runs of section 4
added ``--at vdd=1.5`` at two cases.

The configuration contains the same cells and benches as the sign-off
configuration, with the core's layout, and includes the locked limits of the
macro, whose rows signoff then judges at each case, since ``--corner``
replaces the corners that a row names. Their five corners come with the
include and are never run, because the run names its cases. The project's
own rows (overshoot, READY delay) are not included, and their figures are
read from the log.
