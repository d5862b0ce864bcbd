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
