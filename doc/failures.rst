.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met and their fixes
.. ----------------------------------------------------------------------------

==================
1 Design failures
==================

Each failure met during design is listed with its cause and fix, in the order
in which it was found.

1.1 Mirror input without headroom at ss_cold
============================================

The first pfet unit (W = 8 um, L = 3 um) needed 1.19 V of gate drive at
2.5 uA and tt, because the kit's pfet_01v8 threshold is near 1.05 V at this
length and 1.15 V at ss and -40 C. At ss_cold the mirror input, which is the
drain of M_F, would have sat near 0.31 V, below M_F's saturation voltage.
The unit was changed to W = 24 um and L = 1 um at the same area, which runs
near weak inversion and leaves the mirror input at 0.46 V at ss_cold, 0.17 V
above M_F's saturation voltage (core operating point at ss_cold, 1.6 V).

1.2 Second stable state with the string at the rail
===================================================

The drift sweep of the core at ss_rlow jumped from 12.4 uA to a state with the
string top at 1.96 V, D at 1.8 V and 47 to 70 uA at the output, and an
operating point started near the rail found 28.8 uA at ff_rhigh. With D near
VDD, M_F and the mirror input could draw more current than the ZTC devices
sink with their gates at the rail, while the string's mirror output ran out
of headroom and the D load did not. M_F now runs at a lower overdrive over a
60 kOhm res_high_po in its source, which caps the mirror input near 13 uA,
below what the ZTC devices sink at the rail. The same search started near
the rail now lands on the working point at all five corners, and the sweep
stays on it from -40 to 125 C.

1.3 Overshoot with a smaller capacitor at D
===========================================

With 7.2 pF at D the loop crosses unity at 0.29 to 0.60 MHz, below the 1 to
3 MHz first planned. Cutting C_D to 2.4 pF moved the crossing to 0.82 to
1.69 MHz, but the phase margin fell to 50 to 59 degrees and the step response
overshot by 6 to 17% (stability bench, tt, ss_cold, ff_rhigh, ss_rlow),
because the mirror gate and the cascode bias put poles near 2 to 4 MHz. The
overshoot would reach READY, whose lag assumes a core that settles without
ringing. C_D stays at 7.2 pF, with 75 to 81 degrees of margin and no
overshoot, and the slower loop still settles 1.7 us after EN at ss_cold.

1.4 Start-up overshoot from a strong injector
=============================================

With the injector at W = 1 um and L = 1 um, the core overshot to 31 uA at
the output during start-up at tt, and at ff_hot the release left a slow
tail that took 11 us to settle within 1% (start-up transients of the core
alone, loaded as in the macro). The injector kept pulling on D after the
sensing device had begun to release it, so D was carried well past its
working point before the loop took over. The injector was cut to
W = 0.42 um and L = 2 um, about a fifth of the drive. The same runs then
peaked at 8.9 to 19.4 uA and settled within 1.45 to 2.65 us at every corner,
and the wakeup bench's settle_us holds at every corner.

1.5 Enable buffer leakage at ff_hot
===================================

The first run of the powerdown bench at ff_hot gave 560 nA against the
500 nA limit. The enable buffer alone drew 573 nA (power-down operating
point with each block on its own supply), because its devices were drawn at
the minimum length of 0.15 um, whose off-state leakage at ff and 125 C is
large. Every buffer device is now 0.5 um long, and the macro draws 1.6 nA
with EN low at ff_hot (powerdown bench).

1.6 Wake-up overshoot of 60 to 100%
===================================


In the first on-phase of the wakeup bench every output peaked well above its
final value: 17.1 uA on 9.66 uA at tt (77%), 24.9 on 12.3 uA at ss_rlow
(102%), and 59 to 70% at the other corners. Node D was carried 52 to 202 mV
past its working point. The start-up injector was released by a sensing
device on the string top T, and T only rises once M_F has discharged the
mirror input (about 3 pF of pfet gates) far enough for the mirror to
conduct. The injector kept charging D for that whole time. The mirror runs
near weak inversion, so 20 mV of excess on D is already about 10% of
current. A second cause sat in the output bank. IBANK (10 uA) charged NGATE
faster than ICASC (2.5 uA) charged the larger gate load of NCASC, so the
reference cascode could not take IBANK and NGATE overshot on its own.

The attempts below were made with the wakeup bench's deck at the five
corners, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Bank cascode unit 5.6/2 cut to 2.8/1 (same W/L), injector unchanged
     - Overshoot 9 to 37%. The bank's share is gone, the injector's is not.
   * - Injector released by a copy of M_F with its own degeneration,
       pull-up 0.42/20
     - No overshoot, but the injector lets go at 14 to 31% of M_F's current
       and the loop climbs the rest on its own: wake-up 5.93 us at ss_cold.
   * - The same with the pull-up at 0.42/8 and the small cascode
     - No overshoot, 4.00 us at ss_cold, but at ff, 2.0 V and -40 C the
       pull-up reaches 89% of M_F's current, too close to an injector that
       never lets go.
   * - The same with the pull-up at 0.42/12 and the injector at 1.26/2
     - Kept. Overshoot under 0.01% at every corner, wake-up 2.05 to
       3.88 us, pull-up 21 to 60% of M_F's current at the corners and at
       the crossings (ff and sf at 2.0 V and -40 C, fs at 1.6 V and -40 C,
       ss with low resistors at 125 C).

The release now follows M_F's current on the nfet side, which moves as soon
as D does, so D stops below its working point and the loop closes from
below. The project rows overshoot and overshoot_mismatch hold the figure at
10% at every corner and in 30 mismatch samples.

1.7 Drift vertex off centre
===========================

The output current bows over temperature, and the drift row measures its
peak-to-peak, so the figure is smallest when the bow's vertex sits in the
middle of -40 to 125 C. The drift bench prints the vertex as vertex_c, the
temperature of the worst output's maximum (or its minimum, when the curve
bows down), refined by a parabola through the three nearest sweep points. A
curve whose extreme lies at an end of the sweep gives that end.

With one M_LO on S10 and ZTC units of W = 1.2 um and L = 16 um, the vertex
sat at 27.2 C at tt, -17.2 C at ff_rhigh and 72.0 C at ss_rlow, and
drift_stretch was missed at ff_rhigh with 4.21 %. The vertex follows the
voltage across the string. A sheet corner moves that voltage by about 5%,
because the current follows R to the power -1.36, and the vertex moves with
it by 29 to 31 C. A transistor corner moves it by 14 C.

Candidates were first screened with a table model of the ZTC unit, made from
the kit's drain current swept over gate voltage and temperature at
Vds = 1.03 V and solved for the loop's balance at each corner. It placed
the baseline's vertices within 2 C of the bench. The model is not part of
the project. Every figure below comes from the drift bench at the five
corners, run with `signoff sim signoff/ztcbias.toml drift --corner C
--samples 0`, or from the same script with the netlist of the attempt.

The attempts are listed below, with the worst drift and the current window.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 36

   * - Change
     - Vertex at tt, spread over corners
     - Worst drift
     - Current window
   * - Baseline, one M_LO on S10, L = 16 um, 20 segments of 23.5 um
     - 27.2 C, -17.2 to 72.0 C
     - 4.21 % at ff_rhigh
     - 9.66 uA at tt, 7.43 to 12.69 uA
   * - M_LO moved to S9, nothing else changed
     - 37.9 C, -13.7 to 93.6 C
     - 3.77 % at ss_rlow
     - 9.68 uA at tt, 7.47 to 12.80 uA, over the 12.69 uA held so far
   * - ZTC unit at L = 24 um
     - none, ngspice finds no nfet_01v8 model bin for that length in a sweep of the unit
     - none
     - none
   * - ZTC unit at L = 20 um, two M_LO on S10, segments of 24.93 um
     - 36.8 C, 9.1 to 64.0 C
     - 3.55 % at ff_rhigh
     - 9.66 uA at tt, 7.45 to 12.693 uA
   * - The same with segments of 24.935 um (kept)
     - 36.6 C, 9.1 to 64.0 C
     - 3.55 % at ff_rhigh, 3.32 % at ss_rlow
     - 9.66 uA at tt, 7.44 to 12.690 uA

Moving the tap alone centres tt, but ss_rlow's vertex then lies at 94 C and
its peak rises 0.6% against tt. The string would have to be lengthened until
tt fell to 9.60 uA to bring ss_rlow back to 12.69 uA. The longer unit runs
M_HI's gate about 65 mV higher at the same 2.5 uA, which roughly halves how
far the vertex moves with the sheet corner (-16.5 and +17.6 C). A second
M_LO brings the tt vertex back down to 37 C. The string top then reaches
1.20 V at ss_cold, inside its 1.3 V budget, and D's lower margin falls from
0.19 to 0.12 V at ss_rlow. The loop gain is unchanged in form, and the
stability bench gives 72.8 to 77.9 degrees.

The model also screened three changes that were not simulated in full. A D
load of three units with two M_HI raises the current through each ZTC unit
by half and narrows the vertex spread to 35 C, but leaves the worst drift
at 3.6% and triples the transconductance at D, so C_D would have to triple
as well. A unit of W = 1.0 um widens the current window. A second low tap
did not lower the worst drift.

With the longer units drift_stretch was still missed, at ff_rhigh and
ss_rlow. That design bows by 2.6e-6 to 3.1e-6 per K², so 3% needs
ff_rhigh's vertex above 18 C and ss_rlow's below 59 C, a spread of 41 C
against the 55 C reached. Moving every vertex further up would raise
ss_rlow's peak against tt, which the current window can't absorb (1.8).

The last attempt was taken back after the crossing runs (1.9). With units
of L = 20 um the loop latched at 1.6 V with slow devices and low or nominal
resistors, so the core returned to one M_LO on S10 and units of L = 16 um.
The drift row keeps its 4.20% at ff_rhigh, and drift_stretch stays listed
with that figure.

1.8 Output current window
=========================

Most of the 7 to 13 uA window is used between ff_rhigh and ss_rlow. The
spread was split by running the drift bench with the transistor corner and
the resistor corner swapped apart: `python3 benches/drift.py` under a copy of
signoff's tt header with only the transistor files changed to ff or ss, or
only the resistor and capacitor files changed to high or low, at the supply
of the corner. The supply alone moves the current at tt by 0.01%.

The split at 27 C is listed below, before and after the change of 1.7.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner part
     - Before
     - After
   * - sheet high (tt transistors, 1.6 V)
     - -16.0 %
     - -16.1 %
   * - ff transistors (nominal sheet, 1.6 V)
     - -4.9 %
     - -4.9 %
   * - sheet low (tt transistors, 2.0 V)
     - +24.3 %
     - +24.4 %
   * - ss transistors (nominal sheet, 2.0 V)
     - +5.1 %
     - +5.2 %
   * - ff_rhigh, lowest over temperature against tt at 27 C
     - -23.1 %
     - -22.9 %
   * - ss_rlow, highest over temperature against tt at 27 C
     - +31.4 %
     - +31.4 %

The two parts multiply to within 0.1% of each whole corner. Of the window's
logarithmic width, the sheet takes 73%, the ZTC voltage's shift with the
transistor corner 19% and the drift inside the two corners the remaining 8%.
The sheet's part follows R to the power -1.40 to -1.42 over the full corner, against
the small-signal S of 1.36 that the bench prints, and S = n/(n-1) is fixed by
how steeply the ZTC current rises at the gate voltage that cancels the
string's tempco. None of the changes of 1.7 moved S by more than 0.02.

No change of the loop narrowed the window, because none moved the
sensitivity to the sheet. The design that was kept holds each absolute row
at its margin, with the core extracted: 9.659 uA at tt (9.661 uA before),
7.433 uA at ff_rhigh (7.432 uA) and 12.687 uA at ss_rlow (12.689 uA).

1.9 Second stable state at the crossings
========================================

The first run of `make crossings` after the change of 1.7 found the loop in
a second state at the cases with slow devices at 1.6 V and nominal or low
resistors: 19.0 uA at -40 C in the drift sweep of ss_cold_1v6, 22.4 uA in
the sweep of ss_rlow_cold and in the start-up of ss_rlow_hot, and
regulation of 100% there. Node D sat 0.11 to 0.19 V above the top of its
window. This is the state of 1.2. With D high, M_F draws all the current
that the mirror input's headroom allows, the string top runs out of headroom
near 1.3 V at 1.6 V, and the ZTC devices with their gates there sink less
than the D load sources. The units of L = 20 um sink about a fifth less at
that gate voltage than those of L = 16 um, and the string top sat 65 mV
higher.

The attempts are listed below. Each was run with `signoff sim` on the
crossing configuration at ss_cold_1v6, ss_rlow_cold and ss_rlow_hot, with
the drift, startup and regulation benches, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - xmpb widened from 2 to 4 and to 8 um, to give the string top more
       room below the cascode
     - Still latched (22.1 and 21.8 uA), because the main units then lose
       the drain voltage that the cascode gained.
   * - Units of L = 16 um and one M_LO, as before 1.7
     - No second state at 1.6 V and at 1.55 V, but latched at 1.5 V
       (18.5 uA), so less than 0.1 V of margin.
   * - The same with M_F's degeneration raised from 60 to 75 kOhm
       (segments of 19.1 um, the start-up's sense copy too)
     - Kept. No second state at 1.5 V (12.3 to 12.9 uA, extracted core).
       D's top margin falls from 0.26 to 0.22 V at ss_cold.
   * - Units of L = 20 um and two M_LO with the 75 kOhm degeneration
     - Still latched at 1.6 V (19.2 uA at ss_rlow_hot).

The larger degeneration lowers the current that M_F can draw with D at the
rail below what the ZTC devices sink with the string top at its limit. The
crossing runs then meet every binding limit at all 11 cases.

1.10 Sweep points on a transient operating point
================================================

After the start-up change of 1.6 the core bench gave a drift of 7.16% at
ff_rhigh, where the drift bench gave 4.19%. Two points of the temperature
sweep (20 and 35 C) had not converged within ngspice's default iterations
and fell back to a transient operating point. Their branch current still
carried charging current, while D and T lay on the smooth curve. The
regulation bench met the same fallback at ss_rlow, and printed 0.38% where
0.20% is the settled figure. The temperature sweeps of the core and drift
benches now run with itl2 = 200, and the regulation bench with itl1 = 500
and itl2 = 200. The core bench then gives 4.22% at ff_rhigh, and signoff no
longer reports a transient fallback in any bench.

1.11 Threshold current read with the wrong sign
===============================================

The first run of the model bench stopped because READY never rose in the
ready detector's threshold sweep. The core's ITHR current had been read as
minus the branch current of the source that holds the ITHR pin, which
sources current into that pin, so the ready detector was fed a current that
pulled its comparison node down from the start. ITHR is now read with the
branch current's own sign, and the bench fails when IBANK, ICASC or ITHR is
not positive.

1.12 Trapezoidal ringing in the core's wake-up
==============================================

The core's wake-up current, read through the zero-volt source between IBANK
and the bank, alternated by 0.4% from one time step to the next for as long
as the run lasted, so its last sample stood 0.2% above the settled current.
The fitted wake-up time constant then came from a wrong final value. The
core's and the ready detector's wake-up runs of the model bench now use
Gear's method, under which the same current settles to 9.656 uA, the
operating point's figure.

1.13 Records that the fit accepted
==================================

The fit tests found three records that model/fit.py accepted without error:
a wake-up cut off before it settled (the settling was judged against the
record's own last sample), a READY already high at the enable edge (which
gave a lag of one time step), and a supply sweep run from 2.0 down to
1.6 V (whose nominal current came from the wrong end). The settling is now
judged against the mean of the record's last tenth, which must hold within
0.1%, READY must be low at the edge, and the supply sweep is sorted first.

1.14 Absolute current in a mismatch run
=======================================

A 30-sample mismatch run of the drift bench at ss_rlow and ff_rhigh
(`signoff sim signoff/ztcbias.toml drift --corner ss_rlow,ff_rhigh
--samples 30`, core extracted) gave iout_high_mc 13.42 uA against 13.0 and
iout_low_mc 7.05 uA against 7.0, both as the mean and three sigma of the
samples. The sigma of the highest current at ss_rlow was 1.7%, against an
output-to-output sigma of 0.43%, so the spread was common to the outputs.

The contributions were first found by mismatch on one device group at a
time, with an operating point of the whole macro on the schematic at 72 C
(ss_rlow's vertex) and the sign-off's seeds 1 to 30, run outside the
project. The string's four mirror units gave 1.17%, the D load's unit 0.82%,
the bank's four units 0.76%, the output bank 0.42%, the string's resistors
0.13% and the ZTC pair 0.12%. The mirror's input unit gave nothing, because
its threshold moves every output unit alike and the current rests on ratios
of output units only. The pfet units ran in weak inversion (gm/I near
21 /V at ss_cold), so their 1.2 mV of threshold sigma became 2.5% of
current each. The table of the datasheet (section 6.1) comes from the
project's own bench, benches/contributions.py.

Every fix costs headroom at the mirror input, which sat at 0.463 V at
ss_cold against its 0.45 V budget. The attempts are listed below, from the
same operating point (sigma at ss_rlow, mirror input at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Change
     - Sigma
     - Mirror input
     - Result
   * - Baseline, 24/1 units
     - 1.87 %
     - 0.463 V
     - iout_high_mc missed
   * - Every unit on a res_high_po of 0.69 by 84 um (about 40 kOhm)
     - 0.66 %
     - 0.345 V
     - M_F in triode at ss_cold (0.16 V of drain for 0.21 V of saturation)
   * - The same with the input unit left without its resistor
     - none
     - none
     - The loop rested with D at the supply. In weak inversion an output
       unit then carries exp(-gm·R) of the input's current, about a
       quarter, so the D load could not match the pair's current.
   * - Units of 72/0.35 (the same gate area) on 0.69 by 100 um (kept)
     - 0.60 %
     - 0.461 V
     - The wider, shorter unit gives back 85 mV of source-gate voltage,
       which the resistor spends again. gm·R is near 2.

Units of 48/0.5 and 72/0.25 gave 0.80% and 0.55% at the same headroom, and
0.35 um wide resistors of half the length gave 0.65%. The mirror's gate pole
falls with the resistors, and the phase margin at ss_cold fell from 78.9 to
72.2 deg on the schematic (`signoff sim ... stability --schematic`).

With the kept units the drift bench's own mismatch run on the extracted core
gave iout_high_mc 12.957 uA, a margin of 0.3%. A sample set of 30 is a
rough measure of sigma, so the operating point was repeated with seeds 31 to
90. Over the 90 samples the sigma was 0.66%, against 0.56% for seeds 1 to
30. Two further changes were judged on those 90 samples.

.. list-table::
   :header-rows: 1
   :widths: 52 14 34

   * - Change
     - Sigma, 90 samples
     - Result
   * - Kept units, as above
     - 0.66 %
     - reference
   * - Each source resistor folded into two segments of 50 um, to shorten
       the top row
     - 0.79 %
     - rejected
   * - The bank's sink unit doubled in area, from 5.6/6.1 to 7.9/8.6
       (kept), with the READY replica to match
     - 0.60 %
     - iout_high_mc 12.92 uA on the extracted core

Units of 96/0.35 on 110 um resistors, with the larger sink, gave 0.53%, at
the cost of a mirror row a third taller again, and were not taken.

The first release run with these changes gave iout_high_mc 12.974 uA at
ss_rlow and iout_low_mc 7.274 uA at ff_rhigh, margins of 0.2% and 3.9%. The
string's segments were lengthened from 23.5 to 23.65 um, which moves every
current down by 0.8% and tt from 9.66 to 9.58 uA, still inside
function_typ. The release run of section 9.5 of the datasheet gives the
resulting figures.

1.15 Wake-up and READY delay
============================

After the mirror change the slowest wake-up on the schematic was 4.02 us at
ff_rhigh and 3.75 us at ss_cold, with READY at 9.5 to 9.8 us
(`signoff sim signoff/ztcbias.toml wakeup stability --schematic` at the
five corners). The record at ss_cold shows three phases, read again on the
kept design's extracted core. The injector lifts D in about 0.7 us, M_F then
discharges the mirror gate from VDD to its working point in about 0.8 us,
and the loop settles with a time constant of about 0.65 us, set by its
crossing near 0.25 to 0.5 MHz. The attempts on the
settling are listed below, the first three on the schematic and the last
two on the extracted core (`signoff sim` without `--schematic`).

.. list-table::
   :header-rows: 1
   :widths: 36 22 14 28

   * - Change
     - Slowest settling
     - Worst phase margin
     - Result
   * - C_D cut from three to two units
     - 2.70 us at ff_rhigh, 2.61 us at ss_cold
     - 64.4 deg at ss_cold
     - wakeup_fast missed
   * - An nfet (0.42/4 or 0.42/1) pulling the mirror gate down while the
       injector runs
     - 3.29 and 6.46 us
     - none
     - Overshoot of 54 to 93%, since the injector's release senses M_F's
       current and not the mirror's
   * - The injector's pull-up shortened from 12 to 8 or 6 um, so that it
       lets go with D nearer its working point
     - 2.18 us at ss_cold (8 um)
     - none
     - Overshoot of 3.4% at ff_hot with 8 um, and 10.7% with 6 um, where the
       injector held on for 17 us
   * - C_D of two units on the extracted core
     - 2.71 us at ss_cold
     - 61.3 deg at ss_cold
     - Overshoot of 10.6% at ff_hot, over the project's 10%, with half of
       the start-up devices drawn in the string row. With them back beside
       the sense device the overshoot was 6.2%, so C_D returned to three
       units
   * - C_D of three units, start-up devices together (kept)
     - 3.04 us at ss_cold
     - 69.6 deg at ss_cold
     - Overshoot of 1.3% at ff_hot, wakeup_fast missed

The dead time is the injector's lift of D and the mirror gate's discharge,
which none of the attempts shortened without overshoot, so wakeup_fast stays listed with the kept
design's figure. C_D cut to one unit was also simulated on the schematic,
and its phase margin of 45.8 deg at ss_cold ruled it out.

The replica's lag was cut from 2.0 to 0.45 MOhm (ready_det, xrlag), since
the core now settles within 1% in 3.0 us at the slowest corner. READY then
rises 2.7 to 4.5 us after EN at the five corners on the extracted core,
with ready_error_pct between 0.27 and 0.38%, and ready_fast is met.

1.16 Margin to the second state below the supply range
======================================================

The crossing runs of the changed core (Crossing cases, section 4) met every
binding limit, but at slow devices, low resistors and 125 C the string's
cascodes run in triode at 1.6 V, and the loop reached its second state at
1.55 V (15.7 uA) and at 1.5 V (15.3 uA). The mirror's source resistors take
about 0.13 V of the string top's headroom there. An operating point of the
schematic at 125 C and 1.5 V, run outside the project with the resistor
length as the only change, placed the trade as listed below, with the sigma
of the highest current at ss_rlow over 90 samples (seeds 1 to 90).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Source resistor length
     - Sigma
     - At 1.55 V
     - At 1.5 V
   * - 100 um (kept)
     - 0.58 %
     - second state
     - second state
   * - 80 um
     - 0.65 %
     - working point
     - second state
   * - 60 um
     - 0.74 %
     - working point
     - second state
   * - 40 um
     - 0.88 %
     - working point
     - working point

A resistor short enough to hold 1.5 V gives back most of the mismatch
repair, and iout_high_mc would sit within 0.5% of its limit. The
specification's supply range starts at 1.6 V, where every case holds, so the
resistors were kept at 100 um. The margin below the range is about 50 mV at
that crossing, and the datasheet's operating conditions hold VDD at 1.6 V or
more.

The half-length resistors were taken up later together with a larger
degeneration of M_F, which hold the working point down to 1.5 V (design
failure 1.25).

1.17 Layout of the short mirror units
=====================================

Two faults were met while the core was redrawn with the 72/0.35 units. The
mirror's dummies tie their gates straight to the ring, and on a 0.35 um gate
the contact's own m1 fell under the minimum metal area (met1.6 in KLayout's
DRC). Such a gate now gets the m1 pad that a via would give it. The 1 um
cascodes no longer stand on the pitch of the mirror units above them, so the
nets between the two rows run through the channel, where the stub of a net
coming down met the stub of another net coming up at nearly the same place.
The router now orders the tracks that two rows share so that such stubs
never overlap, and stops with an error where no order exists. The core then
passed DRC and LVS.

1.18 Fractions from series stacks and an M-2M ladder
====================================================

The trim DAC was first planned with an M-2M ladder of one pfet unit to
divide a segment into 1/2 to 1/32. In the kit's models a stack of two pfets
of 4/8 or 4/10 um carried 4% less than one device of twice the length,
and as much as 21% less in weak inversion, while nfets held 0.2% only with
the source at VSS in strong inversion and missed by up to 17% elsewhere. A
5-bit pfet ladder fed with 2.5 uA split its first node 0.513 to 0.487 and
its last legs up to 6% off (4/8 um), or 25% off in weak inversion (20/4 um),
which put the step at the ladder's carry at 1.4% against the 1.5% limit
before any mismatch. The divider is instead 32 equal fingers in parallel on
one source node, 16, 8, 4, 2 and 1 of them for the five fine bits, which
split by count to 0.05% in the same models.

1.19 Fine current lost below the bank's reference cascode
=========================================================

The fingers' current was first steered into XREF, the drain of the bank's
reference diode, where the fingers had room to stay saturated. The steps
came out at 1.1 to 2.1% of the code-0 current at tt against 0.78%, and the
step at code 0 was negative. Current that enters below the reference
cascode lowers the cascode's own current, XREF rises by about 13 mV, and the
diode, which runs just above its saturation voltage, then carries more for
the same gate voltage, so the outputs lost about 4% of the fine current. The
fine current now enters NGATE with the segments, and the fingers' gates
were moved up to hold their common source far enough above NGATE (1.20).

1.20 Finger gates on the core's cascode gate
============================================

With the fingers' gates on the core's cascode gate PCB, which tracks the
segments' compliance at every corner, the wake-up at ff_hot overshot by
25.6% at code 0 and 34.8% at code +63 on the extracted core (0.5% before).
The 32 finger gates added several pF to PCB, whose only driver is a
2.4 uA diode, so the mirror's cascodes turned on late while the units'
drains charged, and the charge came out as a current spike. With the gates
on XREF, a low-impedance node of the bank, the overshoot at ff_hot is 0.5%.
XREF left the fingers only 0.10 to 0.17 V at ff_rhigh and the smallest step
there fell to 0.63%, with a ratio drift of 0.19% at the range's ends. Longer
and narrower fingers (1/20 instead of 2/12) and wider fine switches (6/0.5)
raised the smallest step to 0.75% and cut the ratio drift to 0.05% at
ff_rhigh (trim bench, ff_rhigh at 27 C).

1.21 Trim latch flipped as it closed
====================================

At ff_hot the first wake-up at code -64 ran at code -1. The latch enable
falls within about 10 ns once the start-up injector lets go, and under the
trapezoidal rule its node rang by 0.1 V around the supply. In the step in
which it fell, six of the seven storage nodes jumped to the other state,
with their inputs and outputs both low. The same record under Gear's method
holds every bit. Every transient deck of the macro now integrates by
Gear's method.

1.22 Trim search too slow in DC
===============================

In the sign-off's HSPICE mode every point of a DC sweep of the macro starts
from a new operating point with gmin stepping, about 0.5 s each, so a sweep
of 128 codes took two minutes a run. A .nodeset on the latch nodes, with
the latches closed, landed in the state that it named in four of six codes
and in the wrong state or halfway in the rest. The search now holds the
latches' enable high, so that the code reaches the DAC from the pins, and
steps the code as a staircase in a transient, one code every 4 us, which
carries the solution over. It takes 8 s for 128 codes and agrees with a DC
sweep within 0.001% of the current at tt. The temperature sweeps use 15 C
steps and go to gmin stepping at once, which saves a third of their time.

1.23 Slower wake-up with the trim's segments
============================================

The two segment units that the DAC adds to the mirror's gate lengthened M_F's
discharge of that gate, so the wake-up at ss_cold and code 0 went from
3.02 us to 3.15 us on the extracted core. At code -64 only the two base
units charge NGATE, and the wake-up there takes 3.64 us at ss_cold, against
5 us. Both stay inside the limit, so nothing was changed, and the stretch
row wakeup_fast stays missed.

1.24 The model's READY at the enable edge
=========================================

With the threshold now taken from the trimmed reference, the model first
compared the lagged replica with ready_threshold times the unlagged copy
as a difference. At the enable edge both are zero, so READY sat at mid
level (0.84 V at tt) for the first nanoseconds. The model now compares the
ratio of the two, with the copy held above a millionth of its final
current, and the edge is clean. The fit of ready_threshold met a related
trap: pulling the replica's gate low flips READY, but past the flip the
comparator's load holds the replica's current, so the fit reads the ratio
only up to the first point with READY high and interpolates there.

1.25 Second state below the supply range, three attempts
========================================================

At slow devices, low resistors and 125 C the string top sits near 1.29 V,
and at 1.6 V the string's cascodes already ran in triode with 0.13 V across
the source resistors, 0.11 V across the mirror unit and 0.07 V across the
cascode. Below 1.6 V the string delivered less than its four units' share,
so the loop raised its current to bring the string top back, and the
output rose from 12.64 uA at 1.6 V to 15.26 uA at 1.5 V with READY high.
The headroom bench (a fall from 1.6 to 1.5 V over 100 us, and the
regulation sweep from 1.55 V) found it at ss_rlow and 125 C only, with
23.0% and 25.4% against 5% and 1.5%. Three attempts on the schematic
(`signoff sim ... headroom --schematic` at every corner and at -40, 27 and
125 C) gave the figures below, each the worst case.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - headroom_state
     - headroom
     - Case
   * - M_F's degeneration 1.5 times (120 kOhm)
     - 10.5%
     - 3.08%
     - ss_rlow, -40 C
   * - M_F's degeneration 1.25 times (100 kOhm)
     - 6.7%
     - 3.55%
     - ss_rlow, 125 C
   * - source resistors at half length (50 um)
     - 3.4%
     - 1.64%
     - ss_rlow, 125 C
   * - both, 50 um and 120 kOhm
     - 1.51%
     - 0.68%
     - ss_rlow, -40 C and 125 C

The degeneration alone caps the runaway when hot, but when cold M_F's gate
then needs more than the D load can give at 1.5 V, and the current falls
instead. The short resistors alone leave a second operating point at 1.5 V
(16.3 uA from a fresh operating point), although the slow fall stays on the
first. Together the shorter resistors give the string 65 mV and the larger
degeneration holds D about as high as the string top, so both lose
headroom together. The larger degeneration slowed the wake-up at ss_cold
from 4.18 to 5.11 us on the schematic, since it lowers the loop's gain,
and it also raised the phase margin to 78 deg, so one of the three C_D units
was removed. That gives 3.75 us and 73 deg on the schematic, and 2.95 us on
the extracted macro. The shorter resistors divide each unit's threshold
mismatch by about 2 instead of 3 (design failure 1.16), so the current's
mismatch rows lost margin: iout_low_mc 7.14 uA and iout_high_mc 12.89 uA in
30 samples with every block extracted (`signoff run --release`), against
7.0 and 13.0 uA, where they were 7.23 and 12.86 uA before. The core shrank from
23,274 to 19,574 um² with the shorter resistor arrays and one C_D unit
fewer. D now sits about as high as the string top, 0.3 V below VDD at
1.6 V with slow devices and low resistors, so the drift bench's
diagnostic d_margin_high_v, the distance of D below VDD - 0.3 V, reads
-1.8 mV at the crossing cases ss_rlow_cold and ss_rlow_hot. That edge was
set for the first loop, where D rising there meant a runaway. The headroom
rows show that the outputs hold at those cases.

1.26 Drawing the bank, ready detector, DAC and enable buffer
============================================================

Each block was drawn from the shared device procedures and checked with
the sign-off's DRC and LVS. The faults met are listed below with their fixes.

- Guard rings of devices of two heights cannot share a column, since their
  contacts do not line up (licon.2, poly spacing and partial overlap of
  subcells in Magic's rules). The enable buffer, the bank's cascodes and its
  bias diode keep their own rings, joined by metal.
- Rings joined only through the well or the substrate fail the LVS check,
  which asks for metal. Every block ties its rings with m1 rails.
- A contact placed in the middle of a supply rail, away from any li, left a
  piece of li under the minimum area (li.6) in the enable buffer.
- The bank's VDD port had no device and no shape, and LVS refused the
  unlabelled port. It is a short labelled m3 stub at the block's edge, which
  the top cell must strap.
- The DAC met m3 minimum area at its via stacks, nwell spacing between its
  switch pairs and logic rows (one well now covers them), m1 notches at the
  finger drain stubs, m3 and m2 spacing between neighbouring lanes, and m4
  notches at the LIN drop. Each was fixed in the DAC's own script.
- The ready detector's turned lag resistor was first placed off centre,
  because its unturned width and height were used, and two m2 shapes of CMP
  left a 0.135 um notch (met2.2).
- The model bench probed the ready detector's replica and threshold copy
  by their instance names, which the extraction renumbers, so its threshold
  fit would have failed once the detector was simulated drawn. It now finds
  both devices by their nets.
- The bank's planted fault patched only the schematic, which no longer
  reaches the extracted simulation, and its context no longer applied. The
  bank's and the DAC's faults now patch the layout scripts, and the
  sign-off rebuilds the layout before their rows.
- The lag resistor drawn as 32 segments of 15 um carries 64 heads, which add
  6% to its value (508 against 479 kOhm at tt). READY comes 50 to 95 ns
  later than with the schematic's single device, and the schematic says so.

1.27 Compacting the core
========================

The core was redrawn from 19,574 to 8,849 um² (103.27 um by 85.69 um). The
72 um mirror units are six fingers of 12 um each, which keeps every finger
in the kit's model bin of the whole device (w from 7 to 100 um at
l = 0.35 um), and the channel router gave way to explicit tracks. The
faults met are listed below with their fixes.

- A loop variable named ``unit`` in the core's script overwrote the shared
  file's scale ``::unit``, and the build stopped on a value that was not a
  number. The variable was renamed.
- With more than one finger the kit's generator gives each finger its own
  gate pad, each under m1's minimum area (met1.6). One m1 bar now runs
  across the pads, on PIN for the units and on VDD for the dummies.
- The dummy segments of the source-resistor array had their top heads under
  the VDD rail and their ring tied to VSS in li, which shorted VDD to VSS in
  LVS. The dummies are tied to VDD along their length.
- C_D's plate strips and the gate pads of the smallest devices came within
  0.04 um of the rails (met1.2). The strips are joined to the rail, and the
  gate stacks were moved clear of the strips.
- The script's own spacing check found ISEG0's drop crossing the D riser.
  ISEG0 takes the channel's top track.

The same rows were met afterwards, with two costs (`signoff run --release`
on signoff/ztcbias.toml). The 30-sample figure of iout_high_mc rose from
12.89 to 12.97 uA against 13.0 uA, while the nominal current at ss_rlow is
unchanged to five digits (12.572 uA) and the sample sigma is unchanged
(0.106 uA). The mean of the 30 samples moved by 0.075 uA. Each unit is now
six devices with their own mismatch draws, so every sample draws
differently. No run separated this from a layout effect, and the row's
margin is now 0.03 uA. The wake-up at ss_cold went from 2.95 to 3.37 us
(3.86 us at code -64), because X and SUG now carry about 13 fF of wire each
against 52 fF before. The injector now releases with D at 1.06 V instead of
1.19 V, and D then climbs to its working point on the loop current. The
schematic alone gives 3.78 us at ss_cold. Wire capacitance was not added
back, and the stretch row wakeup_fast is now also missed at ff_hot.

1.28 Drawing the whole macro
============================

The top cell places the five blocks from their GDS and wires them in one
channel between the core and the top row, with columns at both edges and
power on m5. DRC and LVS found the faults below.

- Magic's via4 is a contact type drawn with its m4 enclosure, 1.18 um
  across, not at the 0.8 um cut. Drawn at the cut, every via4 failed
  via4.1.
- A stack from m1 or m2 to m5 passes m3 with only the vias' own pads, under
  m3's minimum area (met3.6). Each such stack gets an m3 pad of 0.5 um.
- The DAC's ISEG lines end inside the block, short of its right edge, where
  the top cell began its extensions. LVS left the four segment nets open
  between the core and the DAC. The extensions now start at each line's
  own end.
- With the core's stub places assumed before the compact core was drawn,
  the ENB riser came 0.02 um from the ready detector's NCASC drop. The
  script's own check on the m4 columns stopped the build, and the real
  places leave every column clear.

1.29 Supply rejection
=====================

The supply rejection of IOUT0 is 5.4 to 9.7 %/V at 100 kHz over the five
corners, against the stretch limit of 1 %/V (`signoff run --release` on
signoff/ztcbias.toml, worst at ss_cold). Below a few hundred hertz it is
0.02 to 0.11 %/V, and it rises at 20 dB a decade from about 1 kHz. At
100 kHz the core's mirror gate follows VDD closely, but the bank's NGATE
moves 5.7 mV for 1 V on VDD, as from about 1.2 pF to VDD against the
7.5 kOhm reference diode. Two diagnostic runs on copies of the extracted
netlist at tt, made before the core was compacted, located it. With the AC signal taken off the trim DAC's
supply alone, the figure fell from 7.1 to 0.92 %/V. With it taken off only
the n-wells of the 32 fine-divider pfets, whose gates sit on XREF, it fell
to 2.3 %/V. Tying those wells to LIN would remove about two thirds of the
coupling, but the rest, through the DAC's other devices, still leaves more
than 1 %/V. Filtering NGATE would slow the wake-up, whose stretch row is
already missed. No design change was made, and the row stays in
signoff/pending. It gates nothing.

1.30 Regulation sweep too slow in DC
====================================

`.ci/run` on a clean clone took 32.6 minutes against its 30-minute aim. The
regulation deck swept the pin voltage by DC at five supplies, and in the
sign-off's HSPICE mode every one of its 135 points started from a new
operating point, so one run took 122 to 343 s. The row ran last at ss_rlow
among the sign-off's rows, and the planted bank fault reran it at every
corner after them, 477 s more. The deck now steps the pin voltage as a
staircase in a transient at each supply, one step every 4 us, read after
3 us at its level, as the trim search does (design failure 1.22). A run
takes about 15 s. At the five corners and at both trim ends at tt, every
point agrees with the DC sweep within 0.0004% of the current, and the
figures of the regulation rows agree to four digits (0.2047 against 0.2046%
at tt). The bank fault still reads 8.98% at ss_cold.
