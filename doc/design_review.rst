.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the macro's plan
.. ----------------------------------------------------------------------------

=====================
1 Plan review results
=====================

The plan was reviewed before design against the specification alone, by
working concrete cases through it at the worst corners. A second review of
the plan added the last two rows. Each finding is listed below with its fix
and the run of this project that covers it. The runs are the benches of
signoff/ztcbias.toml unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A mirror that copies the ZTC current straight into the string has a
       loop gain above 2 at its working point, so it latches to the rail.
     - serious
     - Feedback device M_F on node D, whose balance is negative feedback.
       The injector pulls D up, since a pull-up on the string holds the loop
       off.
     - stability and stability_mismatch, startup and startup_mismatch
   * - 2
     - The output bank settles in tens of nanoseconds, so a plain current
       comparator raises READY while the core is still moving.
     - serious
     - The replica's gate is lagged by a kit RC of 1 to 2 us, and the core's
       step response stays under 2% of overshoot. That figure is the
       small-signal step of the stability bench, not the wake-up, whose
       overshoot is held by row 10.
     - ready_early at every corner and ready_mismatch; the wakeup bench
       pulses EN low and high again before the first wake-up settles
   * - 3
     - A quarter-size replica and small pfets put the sigma of the ready
       ratio at 1.2 to 2.4%, so READY can rise early or never.
     - serious
     - Every device of the ratio counted in the budget. The ratio itself was
       moved to 0.90 by row 8.
     - ready_mismatch, 30 samples
   * - 4
     - The resistor's low corner raised to the loop's sensitivity gives
       13.3 uA at ss_rlow.
     - serious
     - Budget taken as a product of the kit's uneven corners, tt centred near
       9.7 uA, string 1.41 um wide, sensitivity printed by the drift bench.
     - iout_high at ss_rlow, iout_low at ff_rhigh
   * - 5
     - A scaled copy falls in another model bin and drifts by several percent
       against its reference over temperature.
     - serious
     - Every ratio is a count of one unit device. ITHR alone is narrower,
       inside its unit's bin.
     - ready_early and function at every corner
   * - 6
     - Output compliance budgeted at 27 C leaves the cascode in triode at
       125 C with the pin at 0.5 V.
     - serious
     - Sink overdrive near 0.15 V and cascode near 0.10 V at tt, cascode W/L
       at least 2.5 times the sink's.
     - regulation at ff_hot and ff_rhigh
   * - 7
     - A unity-gain window of 0.3 to 1 MHz needs up to 100 pF at D and
       settles too slowly at ss_cold, with M_F in triode there.
     - serious
     - M_F and the D load at a quarter of the string current, C_D near 7 pF
       of MOS capacitor, M_F drain above its saturation voltage at ss_cold.
     - stability (unity-gain frequency printed), wakeup at ss_cold, startup
   * - 8
     - ITHR as a pfet unit of 200 um² puts 13 pF on the mirror gate, whose
       pole then falls near 0.3 MHz, so the loop can't settle in 5 us.
     - serious
     - ITHR set to 0.90 of a unit, since the lag already holds READY back
       until the core has settled. The pfet unit is 24 um², which puts the
       mirror gate pole above 2 MHz.
     - stability at every corner, wakeup at ss_cold, wakeup_mismatch,
       ready_mismatch
   * - 9
     - A part whose READY never rises shows no output error while READY is
       high, so an empty set would print 0% and pass.
     - serious
     - The wakeup bench fails any on-phase of 10 us or more that ends with
       READY low (ready_error_pct = 100), and its on-phases run 20 us, well
       past the slowest READY edge. The delay from EN to READY is held
       under 15 us, and a phase in which READY never rises prints 1000 us.
     - ready_early, ready_mismatch, ready_delay, ready_delay_mismatch;
       tests of the wakeup post script

Two points of the plan were confirmed rather than found wrong: the sign of
the loop with M_F and its equilibrium, and the CPU time of verification.

=================================
2 Review of the first whole macro
=================================

The first whole macro was reviewed from its netlists and the waveforms of
its benches at the five corners, and row 14 came from the crossing runs.
Each finding is listed below with its fix and the run that covers it. The
failure notes give every attempt behind rows 10 to 12 and 14.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Every wake-up overshoots, by 77% at tt and 102% at ss_rlow, for about
       100 ns. The injector was released by the string top, which rises only
       after the mirror input has discharged, so D passed its working point
       by 52 to 202 mV. NCASC also charged more slowly than NGATE.
     - serious
     - Injector released by a copy of M_F with its own degeneration against
       a weak pull-up, so it lets go at 21 to 60% of M_F's final current.
       The bank's cascode unit cut to 2.8/1 so that NCASC keeps up.
     - wakeup.overshoot_pct, project rows overshoot (every corner) and
       overshoot_mismatch (30 samples); wakeup, ready_early, ready_delay
   * - 11
     - The drift vertex sits at 25 C at tt, -15 C at ff_rhigh and 70 C at
       ss_rlow, so drift_stretch misses at ff_rhigh (4.21%).
     - moderate
     - The drift bench prints the vertex. ZTC units of L = 20 um with a
       second M_LO moved the tt vertex to 37 C and the worst drift to
       3.55%, but let the loop latch at the crossings (row 14), so they
       were taken back. The vertex stays at 26 C at tt, -19 C at ff_rhigh
       and 71 C at ss_rlow, and drift_stretch stays listed at 4.28%, since
       it gates nothing.
     - drift bench prints vertex_c; drift_stretch (stretch row)
   * - 12
     - The current window is nearly used up: 9.66 uA at tt against the
       9.5 uA floor of function_typ, 12.69 uA at ss_rlow against 13 uA.
     - moderate
     - The spread was split by swapping the transistor and resistor corners
       apart. The sheet takes 73% of the window's logarithmic width, the ZTC
       voltage's shift with process 19% and the drift 8%. No change of the
       taps, counts or string length moves the sensitivity to the sheet, so
       the window is held at its margins (9.66 uA at tt, 7.43 and 12.69 uA
       at the extremes) rather than narrowed.
     - iout_low, iout_high, function_typ; the drift bench prints s_string
   * - 13
     - The core's enable switches xmepg and xmend are 0.15 um long and leak
       into PIN and D at 125 C while the loop runs.
     - minor
     - No change. At ff_hot the drift bench gives the same drift (1.7383%)
       and the same lowest and highest current (11.227 and 11.426 uA) with
       the switches drawn, removed and at 0.5 um, so their effect is under
       0.01%.
     - drift at ff_hot
   * - 14
     - At the crossings with slow devices at 1.6 V and nominal or low
       resistors the loop latched at 19 to 22 uA with D above its window,
       the state of the first design failure with the string at the rail.
     - serious
     - M_F's degeneration raised from 60 to 75 kOhm by the sheet formula
       (about 80 kOhm in the kit's model), ZTC units kept at L = 16 um. No
       second state down to 1.5 V at those cases.
     - make crossings (Crossing cases, section 1), outside CI; drift and
       startup at every corner

=================================================
3 Review of the finished specification and trim
=================================================

The finished macro was reviewed from its netlists and waveforms, with a
30-sample mismatch run at the two extreme corners. The rows below are the
findings that bear on the untrimmed macro. The findings on the trim DAC
are given in section 4. The failure notes 1.14 and 1.15 give every
attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The absolute current leaves 7 to 13 uA in a mismatch run: 12.17 to
       13.14 uA at ss_rlow and 7.13 to 7.69 uA at ff_rhigh, with a sigma
       of 1.7%. The pfet mirror units ran in weak inversion, so each
       four-unit group carried about 1.2%.
     - serious
     - Every mirror unit is a 72/0.35 pfet on its own res_high_po source
       resistor of 0.69 by 100 um, which divides its threshold's share by
       about 3 while the mirror input stays above 0.45 V at ss_cold. The
       bank's sink unit is doubled in area to 7.9/8.6, and the string's
       segments lengthened to 23.65 um, which moves tt to 9.58 uA and
       centres the extremes of the mismatch run in the window. The
       contributions are given by the datasheet (section 6.1).
     - iout_low_mc at ff_rhigh and iout_high_mc at ss_rlow, 30 samples,
       statistic 3sigma; make contributions, outside CI
   * - 16
     - The slowest wake-up is not at the slow corner: 3.61 us at ff_rhigh
       against 3.50 us at ss_cold.
     - minor
     - Wake-up held at every corner. The replica's lag is cut to
       0.45 MOhm, so READY rises sooner. A smaller C_D, which settled the
       core sooner, overshot by 6% on the extracted core and was taken
       back. The datasheet gives each corner (section 4.1).
     - wakeup_all at every corner (project row); wakeup_fast and
       ready_fast (stretch rows)
   * - 17
     - The code at which the mismatch rows hold the current was not stated.
     - minor
     - The rows hold the untrimmed current, where the specification judges
       it, which is code 0 of the trim DAC. Code 0 takes the same four
       mirror units as the macro before the DAC, so the DAC's own error
       there is the leakage of its open switches.
     - iout_low_mc and iout_high_mc

=========================
4 Review of the trim plan
=========================

The trim plan was reviewed from the specification and the built cells, by
hand calculation. The rows below are its findings with the fix that the
built DAC carries and the rows that hold it. The failure notes 1.18 to 1.23
give what was met while building it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Only one planted fault is in a circuit, since string_unit_on_d
       patches the core's layout, and none moves a figure of the model
       from a circuit.
     - moderate
     - A fault in the DAC's netlist, one finger of bit 4 drawn on bit 3,
       which the model's weights take up from the DAC's block run.
     - the faults trim_finger_on_bit3 (trim_step_min) and
       trim_finger_on_bit3_model (model_step_min)
   * - 19
     - Mirror units switched in and out by their gates would add about
       13 pF to the mirror's gate and make the loop depend on the code.
     - serious
     - Fixed copies of the core current, steered at their drains. The core
       feeds two base units to NGATE and four segment units to the DAC at
       every code, and a segment goes to NGATE, to the fine divider or to a
       dump diode near NGATE's voltage.
     - stability_trim, startup_trim and wakeup_trim at codes -64 and +63
       at every corner
   * - 20
     - A TRIM write while EN is high moves the outputs while the lagged
       replica keeps READY high.
     - serious
     - Seven transparent latches of 1 um devices, open only while EN is
       low or the start-up injector is on.
     - trim_write at every corner (0.1% or less), ready_early_trim at
       codes -64 and +63; trim_reload shows the written code loaded by the
       next EN cycle
   * - 21
     - A search aiming at 10.0 uA leaves the trimmed window at 9.46 uA at
       ff_rhigh.
     - serious
     - One aim of 10.1 uA for every part, given in the datasheet, and the
       window's margin printed by the trim bench.
     - trim_window_low and trim_window_high at every corner and in 30
       samples at tt, ff_rhigh and ss_rlow
   * - 22
     - The major carry, a 32-step weight of one unit against the rest, breaks
       the step rows in about one sample in eight.
     - minor
     - The segment that feeds the fine divider is the next one to go whole
       to NGATE, so every carry is one finger of 32, whatever the segments'
       mismatch.
     - trim_step_max and trim_step_min at every corner and in 30 samples
   * - 23
     - On a supply ramp with EN tied high, latches opened by EN alone keep
       their power-up code.
     - serious
     - The latches are also open while the start-up injector is on, so they
       load the pins until the loop starts.
     - startup_code at codes -64, 0 and +63 at every corner, and
       startup_code_mismatch in 30 samples
   * - 24
     - Six bits cannot reach 10.1 uA from the lowest ff_rhigh sample with two
       codes spare and keep the step under 1.5% in every sample.
     - serious
     - Seven bits, a step of 1/128 of the code-0 current (0.78%) and a
       range of 0.50 to 1.49 of it.
     - trim_margin, trim_step_max and trim_step_min in 30 samples


=====================================================
5 Review of the accurate core and of the drawing plan
=====================================================

The core that holds the absolute current at 3 sigma and the plan to draw
every block were reviewed from netlists, waveforms and layout, at the
locked corners and through supply dips. The rows below are the findings
that the drawing of every block and of the whole macro answers. Design
failures 1.25 to 1.28 give the attempts. Every figure named is from
`signoff run --release` on the configuration named, with every block
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - At ss devices, low resistors and 125 C the loop leaves its working
       point below 1.55 V, with 12.64 uA at 1.6 V, 13.11 uA at 1.55 V and
       15.26 uA at 1.5 V, and READY high.
     - serious
     - Source resistors at half length, which gives the string top 65 mV,
       M_F's degeneration raised to about 120 kOhm, which caps the input
       current and holds D about as high as the string top, and two C_D
       units instead of three to keep the wake-up.
     - headroom_state and headroom at every corner and at -40, 27 and
       125 C (signoff/ztcbias.toml), and the headroom bench at every case
       of make crossings
   * - 26
     - The first headroom fix, low-threshold mirror units, breaks the range.
       Their threshold is not in the string top's ceiling, and at ff, high
       resistors and 125 C a unit with its gate at VDD still carries as
       much as the loop asks.
     - serious
     - Low-threshold units were not used. The fix acts on the source drop
       and on M_F's current, as in the row above.
     - headroom and headroom_state, regulation at ff_rhigh
       (signoff/ztcbias.toml)
   * - 27
     - The core's layout script had grown its own channel router, which
       four more blocks drawn the same way would each carry.
     - moderate
     - The device, via and label procedures are in one small file,
       layout/draw.tcl, which every block's script sources. Each script
       keeps its own device table, placement and wires. No track
       assignment is shared.
     - read at this review; the core's drawing is unchanged by the move
       (the GDS compared equal, layer by layer) and signoff/ztc_core.toml
       passes
   * - 28
     - The sensitive node is the ready detector's lagged gate RG
       (0.45 MOhm into about 1.1 pF), not NGATE: 2.5 fF from a pin that
       swings 1.4 V moves the replica by 4%.
     - moderate
     - The detector is drawn with RG and the lag resistor at one end and
       every swinging net at the other. RG's extracted coupling to
       swinging nets is about 0.11 fF in all.
     - ready_det_early (signoff/ready_det.toml) and ready_early and
       ready_mismatch (signoff/ztcbias.toml), with the detector extracted
   * - 29
     - The mirror repair more than doubled the core, from 10,103 to
       22,926 um², nearly four times an open SKY130 all-CMOS reference with
       trim (sky130_ak_ip__cmos_vref, about 6,000 um²), with about a third
       of the box holding device footprints.
     - serious
     - The 72 um mirror units folded into six fingers of 12 um each, in the
       model bin of the whole device, the resistor arrays packed at their
       rule spacing with one segment a unit, and explicit tracks in place
       of the channel router. C_D stays two MOS capacitors. The core is
       8,849 um², 1.5 times the reference (design failure 1.27).
     - core_area (signoff/ztc_core.toml) and every row of
       signoff/ztcbias.toml with the new extraction, the 3-sigma current
       rows included (iout_high_mc 12.97 uA against 13.0 uA)
   * - 30
     - The area budgets counted gate and resistor body only, while the
       generators' footprints come to about 7,000 um² for the core, 2,700
       for the bank and 820 for the ready detector.
     - serious
     - Budgets from footprints at a packing near 60%: core 12,000, bank
       4,500, ready detector 1,600, DAC 4,500, enable buffer 150 and macro
       26,000 um². The blocks measure 8,849, 2,930, 1,350, 3,617 and 97 um²,
       and the whole macro 24,210 um², 4.0 times the reference.
     - the area row of each block's configuration, and macro_area
       (signoff/macro.toml), with the macro extracted as one cell for
       macro_function
