haztank: 2.4 GHz LC VCO for SKY130
==================================

haztank is a complementary cross-coupled LC oscillator for the synthesiser
of a Bluetooth Low Energy transceiver, built on sky130A. From 1.8 V it
covers 2.35 to 2.55 GHz with a 4-bit band code and a control voltage, and
an amplitude loop holds the differential tank swing at 0.8 V peak over
1.62 to 1.98 V and -40 to 125 C with no trimming. A CML buffer drives the
divider's input. The tank coil is a planar spiral on met5 outside the drawn
core. The band register, ``vco_ctrl``, is synthesisable logic that loads the
band code on a reference clock.

Every figure below names the run that made it and says whether it comes
from the Python model, the schematic or the extracted layout of the core
and the tuning network (the tail, the amplitude loop and the buffer are
always schematics with estimated wire loads). Unless a row says otherwise
the figure is the worst over tt, ss_cold (ss, 1.62 V, -40 C, passives high)
and ff_hot (ff, 1.98 V, 125 C, passives low), with coil Q 6 and 8 at
2.44 GHz. Phase noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V (1.62 to 1.98 V) and ground
   * - EN
     - input
     - asynchronous enable, high to run; it goes straight to the analog
       blocks and never through the logic
   * - IREF
     - input
     - 20 uA reference current, drawn out of the pin by a cascoded sink
   * - VCTRL
     - analog input
     - control voltage, 0.2 to 1.6 V over the tuning range; frequency
       rises with it. Any level from 0 V to VDD keeps every varactor
       terminal pair within 1.95 V (``rail_stress``), so VCTRL may rest at
       either rail, for example while the loop is open
   * - B0 to B3
     - input
     - band code, B3 the MSB; code 0 is the highest band
   * - TANKP, TANKN
     - analog
     - the coil's two ends
   * - OUTP, OUTN
     - output
     - CML outputs to the divider's input (a CML latch's clock pair)

``vco_ctrl`` drives B0 to B3:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - reference clock, 16 to 52 MHz; never a clock derived from the VCO
   * - reset_n
     - input
     - asynchronous reset, low active; sets code 8
   * - load
     - input
     - loads b_in on the next rising clock edge
   * - b_in[3:0]
     - input
     - band code to load
   * - b[3:0]
     - output
     - to B0 to B3; all four bits change on one clock edge

Operation
---------

While EN is low the set point, the bias mirrors and the varactor bias stay
on, a 10 uA trickle holds the core at its resting levels, the detector's
sinks and the buffer are cut, and the loop's output (VSTEER) is preset.
When EN rises the core starts on the tail's fixed part and the preset, and
about 15 ns later the loop takes over and trims the steered part of the
tail until the detector matches its replica plus the set point. The band
code selects binary-weighted MIM units, and VCTRL tunes three MIM-coupled
groups of pfet varactors within the band (see Tuning plan). The varactors'
gate levels come from the amplitude loop's reference, which stays on while
EN is low, so they are settled at an enable that comes after the reference
and the tail's bias have settled (Integration notes).

The register in ``vco_ctrl`` loads b_in when load is high at a rising edge
of clk. b_in and load must come from clk's domain with the setup and hold
of the flow's constraints (20 ns clock, 4 ns of external delay either
side). reset_n is released asynchronously, so load must be low while
reset_n rises.

Electrical characteristics
--------------------------

Figures from the ``make signoff`` of 342b437, run by ``.ci/run`` on a
clean clone (extracted core and tuning network, their parallel fingers
merged), unless the source says otherwise. The run of c7ef669, whose
circuits, benches and model are the same, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure, worst corner
     - Source
   * - lowest frequency, codes 0 to 15, VCTRL 0.2 to 1.6 V
     - at most 2.35 GHz
     - 2.260 GHz, ff_hot, Q 8
     - extracted
   * - highest frequency
     - at least 2.55 GHz
     - 2.677 GHz, ss_cold, Q 6
     - extracted
   * - code 8 at VCTRL 0.9 V, tt (``top``)
     - 2.35 to 2.55 GHz
     - 2.376 GHz at Q 6, 2.389 GHz at Q 8
     - extracted
   * - overlap of adjacent codes over VCTRL, share of the code step
     - at least 20%
     - 237%, ss_cold, Q 8
     - model
   * - K_VCO, largest over least over VCTRL 0.2 to 1.6 V, codes 0 and 15
     - at most 3 (project's row)
     - 3.08, ff_hot, Q 8 (missed; 2.16 at tt, 2.60 at ss_cold)
     - model
   * - differential tank amplitude, peak
     - 0.64 to 0.96 V
     - 0.751 to 0.817 V
     - extracted
   * - the same over 6 mismatch samples at tt
     - 0.64 to 0.96 V
     - 0.760 to 0.809 V
     - extracted
   * - start-up to 90% of the swing, from enable
     - at most 200 ns
     - 80.7 ns, ss_cold, Q 6
     - extracted
   * - overshoot of the start-up envelope
     - at most 15%
     - 0.32%, ss_cold, Q 6
     - extracted
   * - loop's ring after a step of the tank's loss
     - at most 15%
     - 0% (no second excursion)
     - extracted
   * - phase noise at 1 MHz from 2.44 GHz, tt
     - at most -108 dBc/Hz
     - -113.9 dBc/Hz, Q 6
     - model, estimate
   * - power at tt, 1.8 V, 27 C
     - at most 20 mW
     - 9.40 mW, Q 6
     - extracted
   * - swing at the divider's input, peak differential
     - at least 0.3 V
     - 0.499 V, ss_cold, Q 8
     - extracted
   * - model's frequency against the transistors, code 15 at 0.2 V and code 0 at 1.6 V
     - at most 1%
     - 0.75%, tt, Q 6
     - model and extracted
   * - supply pushing at 2.44 GHz, tt (code 7, 1.2 V at Q 6, 1.07 V at Q 8)
     - at most 40 MHz/V (stretch)
     - 0.60 MHz/V, Q 6, at 2439.7 MHz
     - extracted
   * - phase noise at 1 MHz, tt
     - at most -115 dBc/Hz (stretch)
     - -113.9 dBc/Hz, Q 6, missed (-115.1 at Q 8)
     - model, estimate
   * - frequency at 250 ns against 1 us after enable
     - at most 0.1%
     - 0.023%, ss_cold, Q 6
     - extracted
   * - supply current with EN low, tt
     - at most 100 uA
     - 99.2 uA
     - extracted
   * - varactor taps against their tt levels, every corner
     - within 30 mV
     - 7.4 mV (ff_hot); 25.0 mV at the crossings
     - schematic
   * - bias nodes 200 ns after a band switch (codes 7 to 8, 0 to 15 and back)
     - within 5 mV
     - 3.2 mV, ss_cold; 4.6 mV at the crossings
     - extracted; schematic at the crossings
   * - varactor terminal pairs, VCTRL 0 V and VDD, 0.96 V swing and 0.1 V common-mode step
     - at most 1.95 V
     - 1.880 V, ff_hot; 1.894 V at the crossings
     - extracted; schematic at the crossings
   * - tank buses' loop inductance
     - at most 40 pH
     - 35.9 pH
     - model, from the drawn geometry
   * - band switch, code 8 to 7 through vco_ctrl, read 400 ns on
     - 0.5 to 2.5% rise
     - 1.19 to 1.35%, codes 8 then 7 read at every corner
     - extracted
   * - vco_ctrl: routed violations, setup and hold slack with 5% derate
     - 0, at least 0, at least 0
     - 0, 13.34 ns, 0.104 ns
     - OpenROAD, OpenSTA
   * - vco_ctrl: failures of its Icarus benches, unknown bits after reset
     - 0, 0
     - 0, 0
     - Icarus

Tuning plan
-----------

The band code selects binary-weighted MIM units (8 um MIMs either side of
a 40 um switch, biased at VMID through 40 kOhm when off), and VCTRL tunes
three groups of pfet_01v8 varactors a side, each group coupled to the tank
by its own 0.9 pF MIM. Every device has its source and drain on VSS and
its well on VCTRL, so its channel cannot invert when its gate sits below
the control. The groups' gates sit at taps of 0.62, 0.70 and 1.40 V
(groups of 8, 4 and 12 devices a side), so their C-V transitions tile
VCTRL from 0.2 to 1.6 V. The taps come from a zero-temperature-coefficient
copy of the set-point reference's current (its V_BE and delta-V_BE
branches in ``vco_alc``) into a string of like res_high_po, decoupled by
MIM, so they follow neither the supply nor the temperature; each gate is
fed from its tap through about 390 kOhm. The buses that join the bank to
the tank ports run 62.4 um either way along a met5 pair; the model's
closed-form estimate of their loop inductance, 35.9 pH, and of their
d.c. resistance, 0.37 Ohm, sit in series with the tuning network in every
whole-circuit run.

At tt the tuning network presents 1.27 pF (code 0, 1.6 V) to
2.28 pF (code 15, 0.2 V) of differential capacitance, and the bank's
step is 52 fF (``tune`` bench, extracted; 45 fF at ff_hot and 61 fF at ss_cold). The carrier of 2.44 GHz falls on code 7
at 0.99 V with the coil at Q 6 and 0.84 V at Q 8 (the model at
tt; the ``push`` runs read 2439.7 MHz at 1.2 V and 2441.3 MHz at 1.07 V there). The
model's adjacent bands overlap by at least 237% of a code step
(ss_cold, Q 8).

.. image:: plots/tuning.png

The plot shows the model's tuning curves at tt, Q 6, and the transistors'
sweep from ``make sweep`` (``doc/sweep.rst``), each point a settled run of
its own, both on the extracted core and tuning network. The sweep reads each band's ends as ``freq`` does (0.000% apart at codes 0 and 15, both control ends, at every corner swept) and tunes monotonically at every code and corner swept, with a least rise of 2.47 MHz per 0.1 V step (code 15, ss_cold). The model sits about 0.8% above the transistors in frequency at tt and agrees with the sweep's range over the control to 0.1 MHz. The sweep ran before the tap mirror's units went from 16/16 to 12/12 and VMID's load from 150 to 120 um, which change neither the taps' current nor the bank's capacitance, and was not rerun after them.

K_VCO
-----

Over VCTRL 0.2 to 1.6 V at codes 0 and 15 the largest K_VCO is at most
3.08 times the least (ff_hot, code 15; 2.16 at tt and 2.60 at ss_cold, the model's swing-averaged
curves, at most 3 required by the project's row). At tt, Q 6, K_VCO runs
from 67 to 143 MHz/V at code 0 and from 36 to
78 MHz/V at code 15; at the 2.44 GHz point (code 7, 1.2 V on the transistors' sweep) K_VCO is
98 MHz/V; the model, which puts 2.44 GHz at 0.99 V, gives 87 MHz/V there
(Q 6).

.. image:: plots/kvco.png

Each group's gate is held by its feed, so above the feed's corner the gate
no longer follows its tap and the group's coupling MIM shares the control's
step with the varactor. The model's AC run of the tuning network through
each group's gate feed gives K_VCO against the modulation frequency: flat
to within 3% below about 40 kHz, 0.9 of its static value near 0.1 MHz,
and 0.78 (Q 6) and 0.84 (Q 8) of it above about 10 MHz, at tt. A synthesiser loop whose bandwidth sits well below
the feeds' corner sees the static K_VCO; a two-point modulator feeding
VCTRL above it sees the lower value.

.. image:: plots/kvco_modulation.png

Start-up and the amplitude loop
-------------------------------

The detector is a pair of MIM-coupled nfet source followers that conduct
near the swing's peaks, and the replica is the same pair with no swing.
The set point is a V_BE plus delta-V_BE term built from like res_high_po
resistors, so that its fall with temperature cancels the rise of the
detector's rectification deficit. A five-transistor OTA drives VSTEER,
which steers 100 fingers of the tail mirror through a transconductor and a
diode. The loop settles within 80.7 ns of enable at the slowest of tt,
ss_cold and ff_hot (ss_cold, Q 6) with an overshoot of at most 0.32%
(ss_cold, Q 6); at ss, 1.62 V and 125 C the swing rises and settles more
slowly. There, with passives high, code 15 at 0.2 V and Q 6, it reaches
90% of its settled value 142.2 ns after enable and still rises until the
hold, about 0.9 us after enable (row startup_time of
``signoff/slow_hot.toml`` and the waveform of that run, extracted core and
tuning network).

A timer in the tail then opens a switch between the diode and the gate of
98 of the 100 fingers: 0.78 to 0.82 us after enable at tt, ss_cold and
ff_hot, code 8 at 0.9 V, Q 6 (whole circuit, extracted core and tuning
network, runs outside CI of an earlier cut of this tail with the same
timer), and between 0.56 and 1.05 us over five processes, 1.62 and 1.98 V,
-40 and 125 C and both passive corners (the tail alone, schematic, runs
outside CI). No row reads the hold's time. From then on the OTA reaches the tail directly through
two fingers, while a follower of about 3 nA carries the diode's level to the
held gate with a time constant near 0.1 ms, so that temperature and the
switch's junction leakage are still followed. The held loop's gain at 1 MHz
is about 0.07 (AC run of the tail and the loop at tt), against about 3.6
before the hold, which keeps the loop's own noise off the tail near the
carrier. Its phase margin is at least 56 degrees (ss_cold, Q 8; row
hold_loop_margin, ``model`` bench). After the hold a change of the tank's
loss is taken up by the two trim fingers at once, for up to about 1% of the
tail, and through the follower within about 0.1 ms. A loss of about
1.5 kOhm switched across the tank 1.1 us after enable lowered the swing by
6.5%, which the trim fingers had brought back to 5.2% when the loss was
switched out 0.5 us later; the swing then stood 1.4% high and 0.6% high
after a further 0.6 us (one run of this revision outside CI, tt, Q 6,
code 8 at 0.9 V, schematic tail and loop, extracted core and tuning
network). While EN is low the
switch is closed and the timer is reset, so every enable starts with the
whole steered tail on its diode.

.. image:: plots/startup.png

Phase noise
-----------

The estimate sums the noise of every block, each taken from ``.noise`` at
its bias point at the same corner, over the tank's susceptance slope at the
carrier: the coil's loss, the tuning network, the core with the loop and
the buffer, and the tail's noise at twice the carrier commutated by the
core. Two low-frequency sources are added as frequency noise: the varactor
taps' and gate feeds' noise through each group's own K_VCO (the tap string
from the loop block, each group's shared tap and its two feeds' own noise),
and the tail's noise near the carrier. That tail noise is taken with the
amplitude loop's own devices in it, VSTEER free at the offset and the OTA
balanced at its operating point by a source in series with the detector,
and with the hold in place, and it is turned into frequency noise by the
whole circuit's own response: two transients at tt, code 7 at 1.2 V
(Q 6), with and without a 250 uA step drawn out of the tail 1 us after
enable, read cycle by cycle over 500 ns. The response is about 13.5 MHz/mA
and falls slowly as the trim fingers take the step up, and its transform
at 1 MHz is 14.2 MHz/mA. At 10 and 100 kHz, whose periods exceed that
window, the response is the early 13.5 MHz/mA over one plus the held
loop's gain from the AC run of the tail and the loop. There the loop's own
noise, mostly the flicker noise of the OTA and of the set-point reference,
leads the estimate (plot below), which a synthesiser's loop suppresses
within its bandwidth. The core's devices
are counted as they are at the balanced bias point, where they are
noisiest, so that term errs high. Every term but the tail's response, the
taps' term among them, is taken at the model's own 2.44 GHz point, code 7
at 0.99 V at Q 6 (0.84 V at Q 8), and not at code 7 and 1.2 V, where the
transistors' sweep puts 2.44 GHz (see K_VCO). At tt, Q 6, the terms alone
give (the ``model`` bench, schematic tail, loop and tap string, extracted
core and tuning network):

.. list-table::
   :header-rows: 1

   * - Term
     - Density
     - Alone at 1 MHz
   * - coil's loss
     - 8.8e-23 A^2/Hz
     - -127.0 dBc/Hz
   * - tuning network
     - 3.5e-24 A^2/Hz
     - -141.0 dBc/Hz
   * - core, loop and buffer at their bias
     - 3.0e-22 A^2/Hz
     - -121.7 dBc/Hz
   * - tail at twice the carrier, commutated
     - 7.8e-23 A^2/Hz
     - -127.5 dBc/Hz
   * - varactor taps and feeds through each group's K_VCO (-15.9, -11.7
       and -57.9 MHz/V per volt of tap)
     - 3.0 Hz^2/Hz
     - -118.2 dBc/Hz
   * - tail and loop near the carrier (0.122 nA/rtHz) through the whole
       circuit's response (14.2 MHz/mA at 1 MHz)
     - 3.0 Hz^2/Hz
     - -118.2 dBc/Hz
   * - sum
     -
     - -113.9 dBc/Hz

The top varactor group's tap, through its large K_VCO, and the tail's and
the loop's noise through the frequency's response to the tail current share
the lead; at Q 8 the estimate is -115.1 dBc/Hz. The estimate meets the
-108 dBc/Hz row and misses the -115 dBc/Hz stretch row at Q 6. Because its
taps' term is taken at the model's point rather than the transistors', it
states no margin on the -108 dBc/Hz row and does not show the stretch row
met at Q 8. Before the hold the same estimate read
-96.1 dBc/Hz at tt, Q 6: the loop's gain was still about 3.6 at 1 MHz, so
the set point's and the OTA's noise reached the swing in full.

.. image:: plots/phase_noise.png

Layout
------

The core (58.56 by 53.23 um) and the tuning network (112.15 by 304.65 um)
are drawn by ``layout/vco_core.py`` and ``layout/vco_tune.py``, pass Magic
and KLayout DRC and netgen LVS, and are extracted with capacitance only.
The core's pairs are interdigitated about the tank's axis with dummies, and
TANKP and TANKN leave on met4 and met5 at one edge. In the tuning network
the bank is drawn about its ports: each unit is one cell, placed 15 times
in a column on the tank's axis with half the bank either side of the
ports, bit 0 at the centre and the MSB units on every other slot, so every
bit's centroid is at the ports. The three varactor groups, their coupling
MIMs and feeds sit either side of the column, each varactor device with
its own well tap on VCTRL; the tap decoupling, the VCTRL decoupling, the
bit drivers and the switch bias strings sit at the ends. The tank buses
are a met5 pair, 7 um strips 1.6 um apart, 62.4 um from the ports to the
farthest unit either way.

.. image:: plots/vco_core_layout.png

.. image:: plots/vco_tune_layout.png

Integration notes
-----------------

- The coil connects across TANKP and TANKN; the IP was verified with a
  2.01 nH spiral of Q 6 and 8 at 2.44 GHz and about 0.1 pF from each end
  to the substrate (``spice/coil.spice``).
- IREF must be a cascoded 20 uA sink; the tail and the loop scale with it.
- About 0.8 us after enable the amplitude loop holds 98 of its 100 steered
  fingers on a gate that follows the loop's level with a time constant near
  0.1 ms. After the hold a change of the band code, of the tank's loss or
  of the supply moves the swing, and with it the frequency, until the
  follower settles within about 0.1 ms, not within the 100 ns of start-up.
- After power-up, EN must stay low until the reference and the tail's bias
  have settled: the set point, which reference_settling times, and the
  gate of the tail's fixed part behind its bias filter, which settles more
  slowly and which no row times. No run of the project gives a wait after
  power-up after which the start-up rows are met. An enable 3.52 us after
  the start of a 1 us supply ramp, by when the set point is within 1% at
  every locked corner, still overshoots beyond the start-up row's 15% at
  tt, and an enable that follows the supply ramp fails the start-up rows.
  The varactor taps, too, settle after the set point, and with them the
  frequency. While EN is low the supply current is 99.2 uA at tt.
- VCTRL: the synthesiser sees K_VCO of 26 to 144 MHz/V over every code and corner in the model, 67 to 143 MHz/V at code 0 and 36 to 78 MHz/V at code 15 at tt over 0.2 to 1.6 V (see
  K_VCO). The varactor's gate levels do not follow the supply, so pushing
  at 2.44 GHz is 0.6 MHz/V at Q 6 and below the reading's resolution at Q 8, at tt. VCTRL may sit anywhere from 0 V
  to VDD without overstressing the varactors.
- Band search: after any band code change, including code 0 to 15 and
  back, every bias node of the tuning network is within 5 mV of its
  settled level 200 ns later (at most 3.2 mV on the extracted
  network at the locked corners and 4.6 mV on the schematic at the
  crossings, ``band_switch`` bench, the tuning network alone with the loop
  block's taps), so before the hold a band search may count the frequency
  from 200 ns after each step. After the hold it may not (previous note).
- The tuning network's buses add about 36 pH and 0.37 Ohm in series with
  its capacitance; every whole-circuit run carries them.
- ``vco_ctrl`` times at a 20 ns clock with 13.3 ns of setup slack at
  ss, 1.60 V, -40 C, and 0.10 ns of hold slack at ff, 1.95 V, -40 C.

What was not verified, and what is not met
------------------------------------------

- The core's start-up loop gain at the enable current is 1.0 to 1.5, short
  of the 2.5 the plan asked for; start-up is met everywhere, and wider
  cores were tried without reaching it (``signoff/pending``).
- The K_VCO ratio reaches 3.08 at ff_hot in the model against the
  project's 3:1 row, after three recorded tilings; the transistors' sweep
  reads at most 3.02 (ss_cold, code 15).
- The model's K_VCO departs from the transistors' sweep by up to 24.6% at
  the control's upper end at tt, against the 20% its cross-check allows.
- The tail, the loop and the buffer are not drawn.
- The phase-noise stretch target of -115 dBc/Hz is missed by the estimate
  at Q 6, and the estimate's taps' term is taken at the model's 2.44 GHz
  point, not at the transistors' (Phase noise).
- After the hold the loop's slow path, the follower, settles over about
  0.1 ms; no run lasts that long, so its settling and its response to
  temperature and leakage are shown by the AC run of the held loop alone.
