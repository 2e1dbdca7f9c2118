Sign-off time
=============

CI must finish on a machine of 2 cores within the 120 minutes it is given,
so the whole ``make test`` (unit tests, layouts, netlists and every
``signoff run``) is held to 120 CPU-minutes and 20 minutes of wall time on
8 cores. ``.ci/run`` prints the wall and cpu time of ``make test``, and
``make signoff`` prints each configuration's wall and cpu time, its longest
run and a table of cpu time by configuration and bench. The table comes from
``benches/cpu_time.py``, which samples every process under ``build/signoff``
from ``/proc`` every 0.2 s and keeps each one's last reading. It counts each
run's simulator and scripts, a fault's build and command through the log
they write under ``build/signoff``, and Magic, netgen and KLayout. It does
not count ``signoff``'s own processes, which work in the project's root, or
the last 0.2 s of each process, so its total falls a little short of the
configurations' own cpu time (7496 against 7592 s in the run below).

The four configurations run side by side, so that the short ones fill the
cores that the whole circuit's last long runs leave idle.

Merged fingers
--------------

Magic writes each finger as a device, and a whole-circuit transient spends
about two thirds of its time evaluating devices. ``layout/merge_fingers.py``
takes Magic's netlist of each drawn block from ``signoff extract`` of the
block's own configuration and merges every set of transistors whose gate,
bulk, model, length and drain-source pair agree into one device of the
summed width and finger count, with the junction areas and perimeters
summed by node. A finger drawn with drain and source the other way round
joins the same device. It never writes ``m=``, and it keeps every
capacitor, resistor and MIM. ``signoff/vco.toml`` gives the result through
each cell's ``extracted`` key (``make merged``), which signoff matches
against the schematic. The blocks' own configurations keep Magic's netlist.

Three properties of the kit decide what a merge keeps:

- Under signoff's ngspice setting (``ngbehavior=hsa``) a device is binned by
  its width per finger, so a merged device of width W and NF fingers
  simulates as NF devices of width W/NF. The same device outside that
  setting is binned by its whole width: two 3 um fingers as one 6 um, nf 2
  device read 20% less drain current than two 3 um devices (tt, 1 V).
- Every kit transistor carries a fixed body network of 50 Ohm resistors
  (``rbodymod`` 1), which a merged device does not divide among its
  fingers. A MOS capacitor passes its whole signal through that network, so
  merging the varactors' 16 fingers a group raised their loss 16 times: at
  tt the tuning network's least Q fell from 85.0 to 40.5 (``tune`` bench).
  The script therefore keeps every device whose drain and source are one
  net as drawn, unless all four of its terminals are one net (a tied-off
  dummy).

- At ss and ff the kit scales each device's corner threshold shift by
  factors of its instance width and length, and a merged device takes them
  at its whole width. Its shift is 2.4% (core pfets), 6.6% (core nfets) and
  10.1% (bank switches) smaller than its fingers', about 2.5 mV at ss and
  ff, as in the schematic, whose devices carry their whole width too. tt has
  no shift. This moved ``tail_headroom`` at ss_cold by 3.2 mV (0.177 to
  0.180 V, the ``bias`` bench on 234cab6 and here), and no row by more than
  its noise otherwise.

So the core's 68 transistors become 6, and the tuning network's 254 become
136, of which 96 are the varactor fingers kept as drawn. The bank switches'
junction currents still share one body network a unit, which raises the
tuning network's own loss by up to 4.4% (0.180 to 0.188 mS at code 3,
1.6 V, tt), 0.1% of the tank's loss, and leaves its capacitance within
0.002% (the model's tuning grid at tt on both netlists).

Measured at tt, Q 6, one run each on Magic's netlist, on a netlist with
every finger merged (varactors included) and on the merged netlist as
built, default solver:

.. list-table::
   :header-rows: 1

   * - Bench
     - Magic's netlist
     - every finger merged
     - merged as built
   * - ``freq``, four cases (before the cases were cut): cpu time
     - 437 s
     - 149 s
     - 238 s
   * - f_low, f_high
     - 2.15104, 2.75417 GHz
     - 2.15180, 2.75421 GHz
     - 2.15117, 2.75423 GHz
   * - ``startup``, nominal run: cpu time
     - 157 s
     - 50 s
     - 78 s
   * - amplitude, code 15 at 0.2 V and code 0 at 1.6 V
     - 0.77656, 0.78170 V
     - 0.77450, 0.78180 V
     - 0.77651, 0.78160 V
   * - t90, the same cases
     - 70.71, 61.05 ns
     - 72.02, 61.70 ns
     - 70.48, 62.27 ns
   * - ``tune``: least Q, varactor range
     - 84.97, 4.040 LSB
     - 40.51, 3.978 LSB
     - 84.98, 4.040 LSB
   * - model's tuning grid: cpu time
     - 290 s
     - not run
     - 171 s

The start-up runs of Magic's netlist shared the machine with six mismatch
samples, so their cpu time reads a little high. ``core_gm`` at tt gives
8.138 mS and 298.5 fF on Magic's core and 8.134 mS and 298.2 fF on the
merged one.

Why t90 moved. With the varactors merged, their extra loss slowed the
start-up at code 15 and 0.2 V: 5 ns after enable the envelope was 31% below
that of Magic's netlist and 81% below it at 25 ns, and it then settled about
0.3% low, which moved t90 by 1.9% and the amplitude by 0.27%. With the
varactors kept as drawn the two envelopes agree within 0.3% after 40 ns. The
2% left in t90 at code 0 and 1.6 V is the envelope's own sampling: the
12 ps step reads each cycle's peak within 0.4%, and where the envelope
crosses 90% it rises by 1.7 mV/ns, so a 0.4% peak is 1.6 ns of t90.

Other levers
------------

Each was measured on one bench at tt, Q 6, on the merged netlist.

.. list-table::
   :header-rows: 1

   * - Lever
     - Bench
     - Before
     - After
     - Figures
   * - ``freq`` at the band's two ends only (code 15 at 0.2 V, code 0 at
       1.6 V); no frequency row read the other two cases
     - ``freq``, klu
     - 216 s
     - 101 s
     - f_low and f_high unchanged; the worst stress pair, the top group's
       gate to ground, was read at code 15 and 1.6 V, so stress_swing falls
       from 1.779 to 1.773 V and stress_static from 0.970 to 0.965.
       ``rail_stress`` holds the varactors at both control rails
   * - klu
     - ``freq``, four cases
     - 238 s
     - 216 s
     - every figure within 0.001%
   * - klu
     - ``startup``
     - 78 s
     - 65 s
     - amplitudes within 0.002%; t90 at code 0, 1.6 V 62.27 against
       61.07 ns, the envelope's sampling noise above
   * - klu
     - ``top``
     - 358 s
     - 301 s
     - f 2.3759 GHz both; settling 0.0076 against 0.0071%; divider swing
       0.6189 V both
   * - klu
     - ``tune_swing``
     - 185 s
     - 122 s
     - every figure the same to five digits
   * - klu
     - ``power``
     - 59 s
     - 45 s
     - 9.3142 against 9.3143 mW
   * - klu, not used
     - ``push``
     - 120 s
     - 123 s
     - no gain; pushing the same
   * - klu, not used
     - model's tuning grid (AC)
     - 166 s
     - 173 s
     - no gain
   * - 12 ps steps where no frequency is read
     - ``alc_step``, with klu
     - 162 s
     - 92 s
     - ring 0% both; amplitude 0.77998 against 0.77956 V
   * - 12 ps steps
     - ``power``, with klu
     - 45 s
     - 29 s
     - 9.3168 mW
   * - 8 ps steps
     - ``tune_swing``, with klu
     - 122 s
     - 69 s
     - capacitances 0.09% higher, least fall per step 8.392 against
       8.395 fF, ranges and stress the same
   * - no direct iteration before gmin stepping
     - model's tuning grid
     - 166 s
     - 102 s
     - its result file the same, line for line

Lengths. ``top`` runs 1.425 us because its readings need it: the frequency
at 1 us against 250 ns, code 7 loaded at the clock edge at 1 us and read
400 ns later over 40 cycles, which ends at 1.417 us. ``alc_step`` keeps its
650 ns: after each step of the loss the envelope still creeps 20 ns before
the next (0.7797 to 0.7803 V from 420 to 440 ns at tt), and the ring is
judged against the level it settles to. ``startup`` keeps 250 ns, since the
amplitude still rises by about 0.15% per 20 ns at 200 to 250 ns and its
figure is the mean over that window. ``freq`` keeps its 50 cycles from
251 ns and the model's transient check its 20 cycles from 251 ns, each at
8 ps. ``tune_swing`` keeps its 15 cycles.

Transients run twice. After ``freq`` lost its two unread cases, no bench
runs one transient twice. Across benches, ``startup``, ``freq`` and the
model's transient check each run code 15 at 0.2 V and code 0 at 1.6 V from
enable at the same corner and Q, and ``power``, ``alc_step`` and ``top``
start alike at code 8, 0.9 V. signoff's benches share no results and each
locked row names its bench, so each of these runs stays.

KLU is never used in a ``.noise`` deck, and the AC decks keep the default
solver.

Cpu time by bench
-----------------

The ``.ci/run`` of d6318db on a clean clone with an empty HOME on 8 cores
took 1293 s (21.6 minutes) for ``make test`` and 129 CPU-minutes (7592 s of
user and 134 s of system time). The four sign-off configurations, side by
side, took 1263 s of wall time and 7592 s of cpu time: ``vco`` 1263 s and
6479 s, ``crossings`` 299 s and 1064 s, ``vco_core`` 19 s and 12 s,
``vco_tune`` 26 s and 37 s. The longest single run was ``top`` at tt, Q 6
(283 s). A second ``.ci/run`` on the same machine, of 2089d61, which changes
no bench or netlist and gave every row the same figure, took 22.8 minutes
and 138 CPU-minutes, so the cpu time of one run varies by about 7%. The
first run's table, sampled from ``/proc``:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - cpu s
   * - vco
     - top (6 runs)
     - 1578
   * - vco
     - model (6)
     - 1413
   * - vco
     - startup (18)
     - 1193
   * - vco
     - freq (6)
     - 656
   * - vco
     - alc_step (6)
     - 486
   * - vco
     - faults (3)
     - 347
   * - vco
     - detector (63)
     - 207
   * - vco
     - push (2)
     - 203
   * - vco
     - tune_swing (3)
     - 192
   * - vco
     - power, flow, band_switch and the rest
     - 125
   * - crossings
     - startup (12)
     - 612
   * - crossings
     - tune_swing (6)
     - 346
   * - crossings
     - the rest
     - 90
   * - vco_core, vco_tune
     - all
     - 41
   * - all sampled
     -
     - 7496

Before this change the ``.ci/run`` of 234cab6 on a clean clone on 8
cores, as its README gives it, took 43 minutes and 264 CPU-minutes
(``vco`` 2345 s of wall time and 241 CPU-minutes, ``crossings`` 191 s, the
configurations one after another);
its log gave no cpu time by bench. The cut is 51% of the cpu time and 50%
of the wall time. The budget of 120 CPU-minutes and 20 minutes is still
missed by 9 to 18 CPU-minutes and 1.6 to 2.8 minutes, and is listed in
``signoff/pending`` (``ci_time``). Two costs stand out: ``top``, whose
1.425 us its rows fix, and the model, whose tuning grid of about 2,100
operating points converges only by gmin stepping, some 50 Newton
iterations a point (102 s a run at tt). The planted varactor fault, most
of the 347 s of faults, runs the model's bands on Magic's unmerged netlist,
since its faulty layout matches no schematic, and signoff runs it last,
alone, for about 6 minutes of the wall time (348 s).

Worst figure of every row
-------------------------

"Before" is the ``.ci/run`` of 234cab6 on a clean clone on 8 cores, as
that revision's README gives it. "After" is the ``.ci/run`` of d6318db
above. Both hold the core and the tuning network extracted where a row's
bench simulates them: Magic's netlist before, the merged netlist after. The
crossings' rows run on the schematic in both and are left out where
nothing but the solver changed; each moved by less than its noise.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (234cab6)
     - After (d6318db)
   * - f_low
     - 2.260 GHz, ff_hot, Q 8
     - 2.2605 GHz, ff_hot, Q 8
   * - f_high
     - 2.678 GHz, ss_cold, Q 6
     - 2.6772 GHz, ss_cold, Q 6
   * - amplitude
     - 0.747 to 0.814 V
     - 0.7470 to 0.8147 V
   * - amplitude_mismatch (6 samples at tt)
     - 0.771 to 0.790 V
     - 0.7575 to 0.7895 V (note 1)
   * - startup_time
     - 91.5 ns, ss_cold, Q 6
     - 91.8 ns, ss_cold, Q 6
   * - startup_overshoot
     - 0.50%, ss_cold, Q 6
     - 0.48%, ss_cold, Q 6 (note 2)
   * - power
     - 9.31 mW, tt, Q 6
     - 9.317 mW, tt, Q 6
   * - function_typical
     - 2.376 to 2.389 GHz
     - 2.3759 to 2.3891 GHz
   * - function
     - 0.497 V, ss_cold, Q 8
     - 0.4969 V, ss_cold, Q 8
   * - alc_stability
     - 0%
     - 0%
   * - pushing (stretch)
     - 1.19 MHz/V, Q 6
     - 1.191 MHz/V, Q 6
   * - code_overlap
     - 238%, ss_cold
     - 237.5%, ss_cold
   * - phase_noise, phase_noise_stretch
     - -112.6 dBc/Hz, Q 6
     - -112.65 dBc/Hz, Q 6
   * - model_agreement
     - 0.74%, tt, Q 6
     - 0.744%, tt, Q 6
   * - logic_bench, logic_reset, flow_drc
     - 0, 0, 0
     - 0, 0, 0
   * - flow_setup, flow_hold
     - 13.34 ns, 0.104 ns
     - 13.343 ns, 0.1043 ns
   * - kvco_ratio (pending)
     - 3.08, ff_hot, Q 8
     - 3.079, ff_hot, Q 8
   * - bus_inductance
     - 35.9 pH
     - 35.86 pH
   * - tap_error, tap_mirror_vds (schematic)
     - 7.4 mV, 0.226 V
     - 7.44 mV, 0.2260 V
   * - band_switch_recovery
     - 3.18 mV, ss_cold
     - 3.23 mV, ss_cold (note 3)
   * - rail_stress
     - 1.880 V, ff_hot
     - 1.8801 V, ff_hot
   * - tuning_monotonic
     - 5.21 fF, ff_hot
     - 5.21 fF, ff_hot
   * - tuning_range_low, tuning_range_high
     - 3.49, 3.48, ss_cold
     - 3.492, 3.478, ss_cold
   * - varactor_range
     - 3.65 LSB, ss_cold
     - 3.647 LSB, ss_cold
   * - tune_q
     - 70.6, ss_cold
     - 70.80, ss_cold (70.58 on Magic's netlist in ``vco_tune``)
   * - frequency_settling
     - 0.021%, ss_cold, Q 6
     - 0.0206%, ss_cold, Q 6
   * - stress_swing
     - 1.797 V, ff_hot, Q 6
     - 1.791 V, ff_hot, Q 6 (note 4)
   * - stress_static
     - 0.970, tt, Q 6
     - 0.9655, ff_hot, Q 6 (note 4)
   * - standby_current
     - 99.2 uA
     - 99.16 uA
   * - logic_reset_code, logic_load_code
     - 8, then 7
     - 8, then 7
   * - logic_load_step
     - 1.18 to 1.38%
     - 1.190 to 1.389%
   * - detector rows, reference rows, tail_headroom, enable_current,
       ibn_spread, tail_spread
     - as in that README
     - the same to their printed digits (tail_headroom 0.177 against
       0.180 V, note 5)
   * - core_gm (pending, ``vco_core``, Magic's netlist)
     - 6.31 mS, ff_hot
     - 6.31 mS, ff_hot

Notes on the figures that moved by more than their noise:

1. The six mismatch samples are new draws. A merged device draws one
   threshold offset for all its fingers, scaled by its whole area, where
   Magic's netlist drew one a finger; the two have the same spread, but a
   fixed seed now gives other samples. Sample 3 at Q 6 reads 0.7575 V.
2. The overshoot is a fraction of a percent, below the envelope's own
   sampling of each peak within 0.4% at 12 ps.
3. The band switch reads the tuning network alone, now merged; a 0.05 mV
   change of a residual of 3.2 mV, where the bank switches' junction
   currents share one body network a unit.
4. The worst pairs were read in ``freq``'s cases at code 15 and 1.6 V and
   at code 0 and 0.2 V, which are no longer run. ``rail_stress`` holds the
   varactors at both control rails with the window's top swing (1.880 V).
5. The ``bias`` bench loads the tail with the extracted core, now merged,
   whose devices' corner threshold shift at ss is about 2.5 mV smaller
   than their fingers' (above). Run on 234cab6 here it reads 0.1768 V at
   ss_cold; now 0.1800 V.

The held tail's runs
--------------------

Holding the steered tail after start-up added two kinds of run. The model
at tt runs two whole-circuit transients of 1.5 us side by side at each
coil Q, with and without a step of tail current, for its phase-noise term,
and ``signoff/slow_hot.toml`` runs one start-up of 2.5 us at ss, 1.62 V,
125 C. The model no longer drives the fixed part at three currents, and it
runs its noise decks at tt alone. The tail itself costs little: ``top`` at
tt, Q 6, run alone on the machine of the ``.ci/run`` below, took 294.6 s of
cpu on the previous revision's tail and 308.8 s on the held tail (4.8%
more).

The ``.ci/run`` of 342b437 on a clean clone, 8 cores, took 30.3 minutes
and 179 CPU-minutes (10573 s user, 168 s system); one of d10c12a, with the
same circuits and figures and the held tail's model before its low offsets
were mended, took 34.6 and 205 on the same machine, so two runs of the
same work differ by about 13% there. The ``.ci/run`` of c7ef669, which
changes only the documents, took 34.4 minutes and 196 CPU-minutes with the
same figures, and that of 7785d5f, again documents only, 43.1 minutes and
265 CPU-minutes (model 3577 s, ``top`` 3233 s, ``startup`` 2197 s) with the
same phase noise, start-up, K_VCO ratio and pushing, the figures compared;
the cause of the slower run was not looked into. In the first, the five configurations ran side
by side in 1791 s: ``signoff/vco.toml`` 8959 s of cpu with its longest run
403 s (``top``, tt, Q 6), ``signoff/crossings.toml`` 1210 s,
``signoff/slow_hot.toml`` 360 s (its one run 554 s of wall time beside the
others) and the core's and the tuning network's own configurations 11 and
36 s. By bench the model took 2676 s (1413 s in the run of d6318db above),
of which the two pairs of response runs at tt are about 1160 s, ``top``
1988 s (1578), ``startup`` 1291 s with 717 s more at the crossings (1193
and 612), ``freq`` 760 s (656) and ``alc_step`` 620 s (486). The miss of the
120 CPU-minutes and 20 minutes stays listed in ``signoff/pending``.
