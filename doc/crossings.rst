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
schematic of all four blocks, outside CI, from crossings/ztcbias.toml.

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
cases, was chosen by running the case at both ends. The end kept had the
slower wake-up and the smaller headroom at node D. At 2.0 V the power-down
current, the drift and the READY error were higher in some cases, by less
than 0.1 nA, 0.02 and 0.01 percentage points, all far inside their limits.

=========
2 Benches
=========

Each block is run by its shortest bench that reaches the figure the
specification holds it to. The benches are listed below. Each takes seconds
per case, so the whole run of 11 cases takes about seven minutes on two
cores.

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
stretch limit of 3%, which gates nothing.

No binding limit is missed at any case. The stretch drift limit is missed at
four cases, as it is at the sign-off corners.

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
     - 6
     - 7.0
     - 13.0
     - 1.5
     - 5
     - 5
     - 500
     - 7.0 to 13.0
   * - ss_cold_1v6
     - 1.50
     - 10.01
     - 10.16
     - 0.17
     - 2.85
     - 0.082
     - 0.04
     - 10.01
   * - ss_cold_2v0
     - 1.52
     - 10.00
     - 10.16
     - 0.17
     - 1.26
     - 0.078
     - 0.05
     - 10.01
   * - ff_hot_1v6
     - 2.76
     - 8.94
     - 9.20
     - 0.13
     - 1.96
     - 0.077
     - 1.52
     - 8.94
   * - ss_rlow_cold
     - 3.04, stretch missed
     - 12.31
     - 12.70
     - 0.14
     - 2.76
     - 0.068
     - 0.04
     - 12.31
   * - ss_rlow_hot
     - 3.04, stretch missed
     - 12.31
     - 12.70
     - 0.42
     - 3.73
     - 0.071
     - 1.10
     - 12.66
   * - ff_rhigh_cold
     - 4.21, stretch missed
     - 7.43
     - 7.76
     - 0.26
     - 2.89
     - 0.084
     - 0.04
     - 7.75
   * - ff_rhigh_hot
     - 4.21, stretch missed
     - 7.43
     - 7.76
     - 0.16
     - 2.36
     - 0.079
     - 1.52
     - 7.43
   * - sf_cold
     - 2.52
     - 9.02
     - 9.25
     - 0.21
     - 2.98
     - 0.086
     - 0.04
     - 9.18
   * - sf_hot
     - 2.52
     - 9.02
     - 9.25
     - 0.13
     - 3.15
     - 0.083
     - 1.68
     - 9.02
   * - fs_cold
     - 1.72
     - 9.90
     - 10.07
     - 0.18
     - 1.89
     - 0.073
     - 0.04
     - 9.95
   * - fs_hot
     - 1.72
     - 9.90
     - 10.07
     - 0.11
     - 2.85
     - 0.071
     - 1.05
     - 9.90

Iout min and Iout max are the extremes of any output over the drift sweep,
the start-up figure is the output furthest from 10 uA after the ramp, and
the READY error is the largest distance of any output from its final value
while READY is high.

===========
4 Margins
===========

The smallest margins found are at ss_rlow_hot. Its wake-up of 3.73 us is the
slowest of every case and above the 3.13 us of the sign-off corner ss_cold,
and its regulation of 0.42% is mostly the supply term (0.35%, against 0.02%
at ss_rlow_cold). The same case at 2.0 V wakes up in 1.45 us.

The operating point of the macro at ss_rlow_hot, 1.6 V, with the pins at
0.9 V, gives the cause of the supply term. The string top T sits at 1.29 V
(1.15 V at -40 C), so the four string cascodes (xmct1 to xmct4) are left
with a Vds of 0.097 V against a Vdsat of 0.150 V and run in triode. At 2.0 V
they have 0.31 V of margin. The wake-up at 1.6 V was not traced to this
device separately. The drift bench shows the same shortage of headroom, as
node D comes within 0.18 V of its window's top (VDD - 0.3 V) at ss_rlow_cold
and ss_rlow_hot, the least of every case.

=====
5 Run
=====

The figures above come from the command below, run from the project's root
with the circuit of this revision.

.. code-block:: sh

   make crossings

It runs ``signoff sim -j 2 crossings/ztcbias.toml drift regulation wakeup
powerdown startup --corner CASE --samples 0`` once for each case, so that
each row is judged at that case alone, and writes every log and the summary
to build/crossings/. The summary lists every figure and row of every case,
and the target fails when a row is missed or a bench gives no figure.

The configuration contains the same cells and benches as the sign-off
configuration and includes the locked limits of the macro, whose rows
signoff then judges at each case, since ``--corner`` replaces the corners
that a row names. Their five corners come with the include and are never
run, because every run names its case. Without the include, ``signoff sim``
still runs and prints every figure, with no row needed, but writes no value
to spec/values.csv or spec/table.md, which hold rows only.
