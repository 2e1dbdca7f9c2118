Design review
=============

The plan was reviewed twice before and during the first circuit, each time by
reviewers who had no part in it and were given only the specification and the
plan. The first review (R1 to R8) read the original plan. The second (D1 to
D7) read the changes made while the first circuit was sized: the
MIM-coupled nfet gates of the core, the steered tail driven through an nmos
transconductor, the pmos-input OTA with the set point on the detector gates,
and the enable switches placed in drains. A further set of cases (P1 to P4)
came from a reading of the plan and the specification without simulation.

Every finding below names the bench or run that covers it. A bench named
here runs in CI at tt, ss_cold and ff_hot with coil Q 6 and 8 unless the row
says otherwise. Where the fix is not built yet, the finding stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - From enable with the steered tail off, a 5T OTA slews VSTEER from
       the rail, so t90 is 0.3 to 0.8 us.
     - fatal
     - While EN is low a transmission gate holds VSTEER on a diode copy of
       the VSTEER transconductor carrying 10 uA, so the tail starts at about
       2.3 mA. The OTA tail is cut while EN is low, and the bias filter
       capacitors stay charged.
     - ``startup`` bench from a DC point with EN low, at code 15 with 0.2 V
       and code 0 with 1.6 V (rows startup_time, startup_overshoot).
   * - R2
     - The set point read as 2 x (det - rep) or without the rectification
       deficit puts the amplitude at 0.53 V or above 0.96 V.
     - fatal
     - The loop holds V_det = V_rep with the detector gates one set point
       below the replica's, so A/2 = V_SET + d.
     - ``detector`` bench (rows detector_balance, detector_deficit) and the
       amplitude rows.
   * - R3
     - At ss_cold the replica follower on the tank common mode cannot
       conduct.
     - serious
     - Detector gates MIM-coupled, detector and replica biased from one
       resistor string near 1 V.
     - ``detector`` bench, row detector_sinks (at least 0.1 V).
   * - R4
     - At ss_cold and 7 mA the core stack does not fit 1.62 V.
     - fatal
     - pfet_01v8_lvt pair with its well on TAIL; the nfet gates are
       MIM-coupled and biased 0.45 V_SG above the common mode (see P1).
     - ``bias`` bench, row tail_headroom; ``startup`` at ss_cold.
   * - R5
     - With the varactor gates on the tank, raising VCTRL at ff_hot folds
       the tuning back.
     - serious
     - Varactor gates MIM-coupled and biased at 0.87 VDD (first 0.85 VDD),
       so that their swing stays off accumulation at 1.6 V of control; the
       varactor is sized on the accumulation to depletion branch alone.
     - ``tune`` bench (row varactor_range) and ``tune_swing`` (rows
       tuning_monotonic, tuning_range_low, tuning_range_high: the tuning
       network's capacitance with a 0.96 V swing over 0.2 to 1.6 V in 0.1 V
       steps) at the locked corners and the crossings. The transistor sweep
       target is pending.
   * - R6
     - A start-up gain of 2.5 from the fixed tail alone bloats the core.
     - serious
     - Start-up is budgeted on the enable current, fixed part plus preset.
     - ``bias`` bench, row enable_current; ``startup`` at code 15.
   * - R7
     - An enable synchroniser in the control logic deadlocks or delays
       start-up.
     - serious
     - EN is asynchronous and goes straight to the analog blocks.
     - The control logic is not built yet (pending).
   * - R8
     - CI time undercounted.
     - serious
     - Benches are counted in cycles from one timed whole-circuit run; the
       CI log records the wall time of ``signoff run``.
     - ``.ci/run`` output.
   * - D1
     - The OTA's output cannot reach the VSTEER that a 2/1 transconductor
       needs, so at ff_hot the amplitude stops at 0.48 V.
     - fatal
     - Transconductor widened to 16/1 um, so the largest steered current
       needs VSTEER below 0.9 V; the preset diode is a 16/1 copy at 10 uA.
     - Amplitude rows at every corner.
   * - D2
     - The common-mode tap's 25 kohm Thevenin resistance adds 0.2 V of level
       shift, so the nfet drains clip the swing at ff_hot.
     - serious
     - Tap resistors cut to 10 kohm a side, leaving about 40 mV of extra
       shift.
     - Amplitude rows at ff_hot.
   * - D3
     - The set point follows resistor spread and temperature: 0.75 V at res
       low and -40 C, 1.18 V at res high and 125 C, before scaling.
     - serious
     - Fixed with F3: V_SET comes from a V_BE plus delta-V_BE reference
       through like res_high_po, with a falling slope.
     - detector_balance at the locked corners and the crossings.
   * - D4
     - At ss_cold the nfet gates start from the EN-low level, the tail starts
       near 1.2 mA, and t90 reaches 183 ns.
     - serious
     - Fixed with F5: the trickle into TAIL holds the core's gate bias near
       its running level while EN is low.
     - ``startup`` at ss_cold (t90 87 ns, extracted, ``make signoff``).
   * - D5
     - OTA and string headroom are thin at ss_cold.
     - minor
     - String lowered: VBREP is 1.14 V at tt.
     - ``startup`` and ``alc_step`` at ss_cold.
   * - D6
     - The string values stated in the plan did not match the simulated
       voltages.
     - minor
     - This manual states the simulated values.
     - ``detector`` bench prints the string voltages.
   * - D7
     - The settled amplitude depended on the length of the run while the
       loop crept.
     - minor
     - Bench lengths were set after D1 and D2 were fixed.
     - ``startup`` takes its final value over the last 20% of 300 ns.
   * - P1
     - At ss_cold, Q 6 and 2.3 mA a loop gain of 2.5 needs devices whose
       gates add about 2 pF when the nfet gate rides on the tank.
     - fatal
     - nfet gates MIM-coupled and biased from a divider between TAIL and the
       sensed common mode, so V_GS and V_SG no longer add in full.
     - ``bias`` and ``startup`` at ss_cold.
   * - P2
     - The set point leaves the 20% window where resistor spread and
       temperature cross (high resistance at 125 C, low at -40 C).
     - serious
     - Fixed with F3. The first circuit balanced at 0.960 V and 0.672 V at
       the tt crossings and overshot by 18.5% at tt with low resistance at
       -40 C, Q 8. With the new set point the balance is 0.805 to 0.809 V
       and the overshoot at most 12.8% at the six crossings (``make
       signoff``, schematic).
     - ``crossings`` configuration (rows amplitude, startup_time,
       startup_overshoot, detector_balance and detector_sinks).
   * - P3
     - A circuit that cannot start at code 15 passes every row, because
       startup names no code and freq starts settled.
     - serious
     - ``startup`` runs at code 15 with 0.2 V and at code 0 with 1.6 V at
       every corner and Q, and each case is held to the rows.
     - ``startup`` bench.
   * - P4
     - Code overlap can pass in the model while the transistors leave
       gaps, because the varactor's C-V is averaged over the swing only in
       the circuit.
     - serious
     - The transistors' tuning range at codes 0 and 15 is held to at least
       1.2 code steps from ``freq``'s runs. Averaging the C-V over the swing
       in the model is pending with the model.
     - ``freq`` bench, rows tuning_range_low and tuning_range_high.

Review of the first circuit (F1 to F5)
--------------------------------------

A third review read the first circuit as built, with its runs at the locked
corners and at the crossings, and found the cases below. Each is now covered
by a row that runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Frequency read 40 ns after a start reads up to 0.6% high, because the
       core's gate bias, the tank's common mode and the varactor coupling
       still settle.
     - serious
     - ``freq`` reads 50 cycles from 251 ns after enable. While EN is low a
       10 uA trickle keeps the core just on, so the tank's common mode sits
       near its running level and enable no longer steps the varactor
       coupling by the whole common mode.
     - ``freq`` read window; ``top`` extended to 1 us, row
       frequency_settling (at most 0.1% between 250 ns and 1 us).
   * - F2
     - A 3-sigma part at ff_hot leaves the amplitude window; the OTA's
       offset was not in the sampled figure.
     - serious
     - Reference, detector, replica, sinks and OTA sized for +/-8% of the
       amplitude at 3 sigma; the balance is read through the OTA.
     - ``detector`` with 20 fixed-seed samples at each locked corner, row
       detector_balance_mismatch; ``make montecarlo`` (100 samples a corner,
       recorded in ``doc/montecarlo.rst``).
   * - F3
     - The set point follows resistor spread, temperature and supply.
     - fatal
     - The set point is a V_BE plus delta-V_BE reference inside
       ``vco_alc`` through like res_high_po, always on. The IREF diode and
       its copies are 16/2 um, so the mirrors hold within 3% over
       1.62 to 1.98 V.
     - detector_balance at the locked corners and the crossings;
       reference_phase_margin, reference_settling, reference_set_point;
       ibn_spread and tail_spread in ``bias``; crossings
       startup_overshoot.
   * - F4
     - An off bank switch, held at VDD, sees its drain swing to 2.17 V at
       tt and 2.40 V at ff_hot with its gate at 0 V.
     - serious
     - An off unit's bias resistors go to a per-bit level at mid-supply,
       and each unit's switch gate carries a 13 um MIM to VSS so that the
       tank's common mode cannot kick it past the supply. An on switch's
       gate sits at VGATE, 4.3% under VDD, since its channel carries the
       tank's current.
     - stress figures from ``freq``'s own runs at codes 0 and 15 and both
       control ends, rows stress_swing and stress_static.
   * - F5
     - The core's gate bias is undefined while EN is low.
     - minor
     - While EN is low the trickle into TAIL holds the core, its gate bias
       and the tank at defined levels; the detector's sinks and the
       buffer's bias divider are cut; the reference, mirrors, preset and
       varactor bias stay on.
     - ``standby`` bench, row standby_current (at most 100 uA at tt);
       ``startup`` at ss_cold.

Review of the revised plan (V1 to V5)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - With the set point independent of IREF, an IREF step no longer
       reaches the loop, so the ring measurement reads 0% whatever the
       phase margin.
     - serious
     - ``alc_step`` switches a kit resistor of about 1.5 kOhm (ten times
       the tank's parallel resistance) across the tank through a kit nfet
       driven through 1 kOhm, and back. ``envelope.py`` refuses a first
       excursion under 2% of the settled swing.
     - row alc_stability; ``tests/test_envelope.py``
       (``test_ring_fails_on_a_step_too_small``).
   * - V2
     - A reference gated by EN settles after the preset's hold ends, and
       an always-on one must fit the standby budget.
     - serious
     - The reference stays on and starts from a supply ramp; the
       detector's sinks and the buffer are off while EN is low.
     - ``reference_startup`` rows at every corner; row standby_current.
   * - V3
     - The OTA's offset takes most of the mismatch budget and was not
       sampled.
     - serious
     - Long OTA pair and load; the balance is read where the OTA's output
       current crosses zero with VSTEER held at its working level.
     - row detector_balance_mismatch; ``make montecarlo``.
   * - V4
     - A stress limit at the corner's supply fails sound circuits, and the
       varactor folds back at ff, 1.62 V, 125 C.
     - serious
     - Pairs that carry the swing are held to 1.95 V and static pairs to
       their supply. The varactor gates are biased at 0.87 VDD (1.41 to
       1.72 V over the supply range), and twelve devices a side keep the
       small-signal range where 1.72 V leaves the cold pfet short of
       depletion.
     - rows stress_swing and stress_static; ``tune_swing`` (capacitance
       with a 0.96 V swing over 0.2 to 1.6 V in 0.1 V steps), row
       tuning_monotonic at the locked corners and the crossings.
   * - V5
     - The new rows push CI past 30 minutes.
     - serious
     - Stress is read from ``freq``'s runs, settling from ``top``'s, the
       tuning ranges from ``tune_swing``; whole-circuit transients use an
       8 ps largest step. ``make signoff`` logs wall time, CPU time and the
       longest run of each configuration.
     - the CI log.

Review of the built repairs (W1 to W8)
--------------------------------------

A further reviewer, given only the specification and a summary of the
repairs as built (the trickle into TAIL, the loop's hold after enable, the
smaller preset and fixed tail, the bank's bias levels and padding, and the
changed benches), worked cases by hand and with small decks of its own. Its
findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The loop's hold is an RC (9 to 22 ns over corners) with no relation
       to the time the swing takes to build, so the start-up overshoot at
       Q 8 was not shown at its worst corner.
     - serious
     - Confirmed: ff, 1.98 V, -40 C, passives low, Q 8 overshot by 16.2%
       (schematic). A 25 ns hold gave 16.1%, because the fixed tail alone
       gave 0.90 V there. The fixed tail is now 1.45 mA, which gave 12.8%.
       A release on the detector's level is not built.
     - crossings ff_res_low_cold and fs_res_low_cold, added, with
       startup_overshoot.
   * - W2
     - The ring figure reads 0% at every corner, which a loop at 60 degrees
       would not give.
     - serious
     - The measurement reads known ratios of 10% and 30% to within 2
       points and refuses a first excursion under 2%; 0% means that no
       second excursion passed 5% of the first, so the loop is overdamped
       after the loss step. A fit to a second-order model is not built.
     - alc_stability; ``tests/test_envelope.py``.
   * - W3
     - The OTA's 2 uA kept on while disabled flows into the preset and
       raises the tail at enable.
     - minor
     - Not changed. The enable current is measured on the circuit as built
       (1.64 to 1.94 mA over the locked corners).
     - enable_current in ``bias``; ``startup``.
   * - W4
     - The 8/4 pfet pair's input ceiling at ss, -40 C, 1.62 V is about
       0.42 V.
     - minor
     - The detector and replica rest near 0.3 V (sinks at 0.29 V at
       ss_cold), and the balance is read through the OTA.
     - detector_balance and detector_sinks at ss_cold and the ss crossing.
   * - W5
     - At ss_cold the 1 mV seed may decay during the hold.
     - minor
     - The extracted core gives 9.7 mS at ss_cold, above the tank's 6.5 mS,
       so the seed grows; t90 is met. The core's gm shortfall is listed.
     - startup_time at ss_cold; core_gm in ``signoff/pending``.
   * - W6
     - The 8 ps step and the varactor feed's residue read the frequency low.
     - minor
     - The step reads 0.1% low and the settling row holds 250 ns against
       1 us to 0.02%; f_low keeps 1.7% of margin at ff_hot, Q 8.
     - f_low, frequency_settling.
   * - W7
     - The padding's cut does not match the added tank capacitance.
     - minor
     - The cut was chosen to centre code 8 at 0.9 V near 2.40 GHz on the
       extracted circuit, not to restore the schematic's band.
     - function_typical, f_low and f_high on the extracted netlists.
   * - W8
     - Standby is shown at tt only, and off lvt devices leak at ff_hot.
     - serious
     - Confirmed: 304 uA at ff_hot, most of it through the tail's 600 um
       lvt enable switch at L 0.35. At L 0.5 the standby is 128 uA at
       ff_hot and 89 uA at tt (schematic ``standby`` runs outside CI). The
       row stays at tt, where the plan sets its budget.
     - standby_current at tt.

Review of the first complete release and of the plan for tuning (P1 to P7, Q1 to Q5)
-------------------------------------------------------------------------------------

A reviewer read the first complete release against the specification, and
a second read the plan for its tuning repairs. P6 and Q4 (the tail's and
the loop's noise) and Q5 (CI time with the remaining blocks drawn) belong
to the next revision of the tail and the loop. The rest were repaired here:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - K_VCO ran from 5 to 114 MHz/V over 0.2 to 1.6 V at tt, code 7,
       because every varactor gate sat at 0.87 VDD.
     - serious
     - Three varactor groups at taps of 0.62, 0.70 and 1.40 V whose
       transitions tile the range, with each device's source and drain on
       VSS and its well on VCTRL, so that a group biased low cannot invert.
     - kvco_ratio (model, every corner, at most 3); tuning_monotonic
       (``tune_swing`` at every corner and crossing); ``make sweep``.
   * - P2
     - Pushing was read at 2.40 GHz; at 2.44 GHz it was 66 MHz/V, because
       the varactor bias followed VDD.
     - serious
     - The taps no longer follow the supply, and the ``push`` bench runs at
       the code and control that put tt at 2.44 GHz, giving no figure
       outside 2.435 to 2.445 GHz.
     - pushing (stretch), with the frequency it ran at.
   * - P3
     - A varactor gate passed 1.95 V from its well with VCTRL below about
       0.15 V.
     - serious
     - Taps sized so that no pair that carries the swing passes 1.95 V for
       VCTRL from 0 V to the supply; the bottom tap was raised to 0.62 V.
     - rail_stress (``tune_swing`` with VCTRL at 0 V and at the supply,
       0.96 V sine and 0.1 V common-mode step, every corner and crossing).
   * - P4
     - The recorded sweep stepped VCTRL every 40 ns against a 0.45 us feed
       and read the range 15% short.
     - serious
     - Each control value is a settled run of its own, read as ``freq``
       reads its points.
     - ``make sweep`` and ``doc/sweep.rst``: agreement with ``freq`` at both
       control ends and with the model's K_VCO at tt.
   * - P5
     - The tank buses ran about 218 um to the bank's centroid, about
       0.3 nH that no run saw.
     - moderate
     - The bank is drawn about its ports on a 62.4 um trunk; the model's
       closed-form estimate is placed in ``vco_top`` as a series inductor a
       side, with the trunk's d.c. resistance beside it, without which the
       buses rang with the core near 49 GHz in the ``freq`` runs.
     - bus_inductance (model, at most 40 pH); every whole-circuit run.
   * - P7
     - A band switch disturbed the varactor bias for about 0.5 us.
     - moderate
     - The taps are no longer on the switches' string; VMID comes from a
       follower on a string of its own, the gate MIMs are gone, the
       buffers are 8 um, the bank's bias resistors are 40 kOhm and VGATE's
       string carries about 12 uA.
     - band_switch_recovery (tuning network alone, at most 5 mV 200 ns
       after each switch, every corner and crossing).
   * - Q1
     - Taps that are V_BE times a resistor ratio move by +17% at ss_cold and
       -26% at ff_hot.
     - serious
     - The reference's ratio r2/r1 is 11.0, so that its branch current is
       flat over temperature, and a copy of it runs into a string of like
       res_high_po.
     - tap_error (at most 30 mV) and tap_mirror_vds (at least 0.2 V at
       1.62 V), ``bias`` at every corner and crossing.
   * - Q2
     - With source and drain at VSS an outer group passes 1.95 V at the
       rails and at the window's top.
     - serious
     - Confirmed for the bottom group at the upper rail (2.079 V at
       ff_hot), where its gate follows 0.94 of the tank in depletion; the
       bottom tap was raised to 0.62 V. Smaller coupling MIMs would not
       change that share, so they were not used.
     - rail_stress.
   * - Q3
     - The K_VCO row might judge the small-signal curve.
     - answered
     - The model averages each group's own curve over its own gate swing
       at its set-point amplitude, at each corner's taps.
     - kvco_ratio; ``tests/test_model.py``.

Review of the changed tuning plan (S1 to S8)
--------------------------------------------

The design departed from the plan in its set point's slope, its band
switch's bias and its groups, so a reviewer who had no part in it read the
specification and a summary of the changes, worked cases by hand and with
decks of single devices, and reported the following. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The taps' and feeds' noise is left out of the phase-noise estimate;
       at tt, VCTRL 1.2 V the bias network alone gives about
       -112.3 dBc/Hz.
     - serious
     - The model's noise deck takes its taps from the loop block's string
       and counts each group's shared tap noise and its two feeds' own.
       The taps' correlation between groups is not counted yet, and larger
       tap decoupling is left to the revision of the tail and the loop.
     - phase_noise and phase_noise_stretch, with the term printed by the
       model.
   * - S2
     - At VCTRL 1.98 V the top gate passes 1.95 V once the top tap's
       mismatch (3 sigma about 67 mV with 8/8 units) is counted.
     - moderate
     - The tap mirror's units are 12/12 (16/16 slowed the reference's
       start-up past its 4 us row), which cuts their mismatch to about
       47 mV at 3 sigma. The stress row holds the typical taps; the
       mismatch is not in it.
     - rail_stress (typical taps).
   * - S3
     - A large common-mode step of the tank at enable would lift the gates
       through their 0.47 us feeds.
     - serious if the step is large
     - The fault holds. The core's trickle does not hold the tank's common
       mode: a ``freq`` run at ff_hot, Q 8, read it stepping from 0.36 to
       0.63 V at enable, and the on switches' gates and VGATE rose with it.
       VGATE was lowered from 0.957 to 0.89 of the supply so that the step
       of about 0.14 V on it stays under the supply; the varactor gates'
       feeds are slow enough that the step reaches them only through their
       coupling MIMs, and their peaks over the whole start-up are read in
       every ``freq`` run.
     - stress_swing and stress_static (``freq`` from enable, both control
       ends, every corner).
   * - S4
     - The 3:1 K_VCO limit was judged at a 0.96 V swing.
     - moderate
     - The model judges it at its own set-point amplitude with the taps of
       each corner.
     - kvco_ratio.
   * - S5
     - The band switch was shown only from code 7 to 8.
     - moderate
     - The bench also steps 0 to 15 and back and reads the varactor gates.
     - band_switch_recovery.
   * - S6
     - Above about 0.45 MHz K_VCO falls to 0.79 to 0.88 of its static
       value.
     - minor
     - Stated in the datasheet with the model's curve, for the loop's
       design.
     - the model's kvco_modulation_ratio, printed at every corner.
   * - S7
     - The taps still follow VDD through the mirror's output conductance,
       about 81 mV/V at the top tap.
     - minor
     - Not changed; it is in the measured pushing.
     - pushing.
   * - S8
     - VCTRL carries the wells' charge at twice the carrier with no local
       decoupling.
     - minor
     - Two 30 um MIMs from VCTRL to VSS in the tuning network.
     - every whole-circuit run, with VCTRL fed through 1 kOhm.

CI's budget (U4)
----------------

A review of the plan for the second release found that CI, repaired only
to 150 CPU-minutes, would leave no room for the drawn tail, loop and
buffer, whose mirrors of up to 100 fingers Magic extracts finger by finger.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U4
     - With CI at 150 CPU-minutes, the three drawn blocks (about 400 more
       devices) take it to about 245, past 120 minutes on 2 cores.
     - serious
     - CI is held to 120 CPU-minutes and 20 minutes on 8 cores, counting
       the unit tests, layouts and netlists. Whole-circuit benches simulate
       the extracted netlists with parallel fingers merged
       (``layout/merge_fingers.py``, never ``m=``, every parasitic
       capacitor kept, MOS capacitors as drawn), given by the ``extracted``
       key; ``freq`` runs only the band's two ends; KLU and longer steps
       where no frequency is read (``doc/ci_budget.rst``).
     - CI's log: ``make test``'s wall and cpu time, each configuration's
       wall and cpu time and longest run, and the table of cpu time by
       configuration and bench. The ``.ci/run`` of d6318db took 129
       CPU-minutes and 21.6 minutes on 8 cores and that of 2089d61 138 and
       22.8, half of the 264 before and still over the 120 and 20 aimed at; the miss is listed in
       ``signoff/pending`` (ci_time).

Review of the held steered tail (H1 to H7)
------------------------------------------

The loop's own noise reached the tail and left the phase-noise estimate at
about -95 dBc/Hz (H1), so the steered tail was split into trim fingers on
its diode and held fingers that follow it slowly after start-up. The
specification and the changed plan (the held fingers on their gate
capacitance alone, with no follower) were given to a review that had no
part in the design, which reported H2 to H6 from decks of single devices
and blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - At tt, Q 6 the loop's own noise through its open-loop gain at 1 MHz
       gives about -95 dBc/Hz against -108 (``doc/design_failures.rst``).
     - fatal
     - 98 of the steered tail's 100 fingers are held after start-up, so the
       ota reaches the tail through two.
     - phase_noise, phase_noise_tail_loop.
   * - H2
     - At 125 C the track switch's junctions leak 76 pA off the held gate,
       which falls 43 mV/ms and takes the tail 20% high within about 1.2 ms.
     - serious
     - A follower of about 3 nA keeps the held gate on the diode's level
       with a time constant near 0.1 ms, so the leakage is a small offset.
     - hold_loop_margin; the ``model`` bench's AC run of the tail and the
       loop, which holds the follower.
   * - H3
     - With its gate frozen, the held current moves about 1% per kelvin, so
       a warming of 31 K leaves the amplitude window.
     - serious
     - The follower carries temperature to the held fingers.
     - as H2.
   * - H4
     - The trim fingers can take away only their own current, 53 uA at tt.
     - moderate
     - The follower carries every slow correction to the held fingers; the
       trim fingers carry only what is faster than about 0.1 ms.
     - as H2.
   * - H5
     - A timer firing between 0.27 and 0.48 us falls inside the loss-step
       bench's window of 250 to 650 ns.
     - moderate
     - The timer is slowed. The tail alone, over five processes, 1.62 and
       1.98 V, -40 and 125 C and both passive corners, holds between 0.56
       and 1.05 us, and the whole circuit holds after 0.78 us at tt, ss_cold
       and ff_hot, so the loss steps are read in the fast loop. After the
       hold a loss step is corrected by the trim fingers at once and
       through the follower within about 0.1 ms.
     - alc_stability and hold_loop_margin; the hold's time only from runs
       outside CI (``doc/datasheet.rst``), which no row reads.
   * - H6
     - pfet_01v8_lvt has no model at a length of 0.15 um.
     - minor
     - The switch's pfet is 16/0.35 um; its gates move slowly, so the
       channel charge returns to the diode's side.
     - frequency_settling.
   * - H7
     - Runs outside CI: enabling once the set point settles overshoots at
       tt; band changes after the hold move the frequency; the taps' noise
       is above the model's term.
     - moderate
     - Datasheet narrowed; circuit unchanged.
     - none: no row or bench.
