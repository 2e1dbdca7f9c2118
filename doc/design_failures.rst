Design failures met in the first circuit
========================================

Each entry is a fault that the first circuit showed in simulation, with its
cause and the fix now in the netlist. The runs were schematic runs at tt,
27 C and 1.8 V unless stated.

Core stack too tall with the nfet gates on the tank
---------------------------------------------------
With both pairs cross-coupled directly, the stack at 4 mA was 1.53 V at tt
(ideal tail source, ideal 2 nH tank), leaving 0.27 V for the tail and nothing
at ss and 1.62 V. The nfet gates are now MIM-coupled to the opposite tank node
and biased from a divider between TAIL and the sensed common mode, which took
the stack to 1.13 V at 4 mA.

pfet_01v8 tail devices leave no gate range
------------------------------------------
The first tail used pfet_01v8 at L 0.5 um, whose threshold near 1.0 V at tt
left the steered device off at a gate of 0.9 V. The mirror now uses
pfet_01v8_lvt, and the diode sits at V_SG of 0.7 V for 20 uA.

Enable steps kicked the bias lines
----------------------------------
The buffer's tail switch sat in the source of its 200 um sink, and at enable
its gate-source capacitance pulled IBN up by 44 mV. Through the loop's local
pmos bias this moved the replica's gate by 0.13 V, and the OTA chased a false
error for 50 ns. An earlier version gated the OTA tail by switching its gate,
which dumped VDD onto the pmos bias line. The enable switches now sit in the
drains, the buffer's tail gate is RC-fed from IBN, and IBN and the pmos bias
carry MIM decoupling. IBN now moves by under 1 mV at enable.

The tank's common-mode step reached the set point
-------------------------------------------------
At enable the tank common mode rises from about 0 V to 0.5 V. Through the
detector's coupling caps and gate resistors this charge reached the set-point
string and moved VBREP by 0.13 V. A MIM across the set-point resistor and one
from VBDET to VSS now keep V_SET steady, and the remaining common-mode drift is
rejected by the OTA.

Detector read low against its replica
-------------------------------------
The first detector (10/0.5 um followers, 0.1 pF coupling) balanced its
replica at 0.95 V instead of the 0.88 V expected, and its rise per volt of
swing was 0.75. The coupling cap divided the swing against the follower's
gate, and the follower's body effect takes the rest of the 0.75, which the
replica shares at balance and so does no harm. The coupling is now 0.4 pF,
and the set point was trimmed so that the detector balances at 0.80 V.

OTA could not reach the VSTEER it needed
----------------------------------------
With a 2/1 um transconductor, the 5T OTA's output ran out below the VSTEER
that 4 mA of tail needed, so the amplitude crept for 200 ns and the loop
never regulated. The design review showed the same at ff_hot with the
amplitude stuck at 0.48 V. The transconductor is now 16/1 um, and the preset
uses a diode copy of it at 10 uA.

Common-mode tap added unplanned level shift
-------------------------------------------
The divider's 8 uA flowed through the 25 kohm Thevenin resistance of the
common-mode tap, which added 0.2 V to the nfet's level shift and pulled the
tank's common mode down. The tap is now 10 kohm a side.

Loop overshoot once it could regulate
-------------------------------------
After the two fixes above, start-up at code 15 overshot by 16% at tt, Q 6,
because the OTA ramped VSTEER while the oscillation was still building. The
compensation cap is now 2.8 pF, which gives about 5% overshoot and t90 near
50 ns at tt.

Band plan missed the centre code
--------------------------------
With the fixed part of the tank near 0.32 pF instead of the 0.80 pF budget,
the first tuning network tuned 2.42 to 3.26 GHz. Padding centred on
2.2 to 2.72 GHz left code 8 at 0.9 V on 2.345 GHz, below the band, because
frequency goes as the inverse root of capacitance. The padding is now 1.04 pF,
which places code 15 at 0.2 V near 2.22 GHz and code 8 at 0.9 V near
2.42 GHz. Layout will take the extracted wiring out of this padding.

The reference step reached the loop only through the tail filter
----------------------------------------------------------------
The first ``alc_step`` runs rang by 15.4% at ss_cold, Q 8, against a limit of
15%. The bench steps IREF, but IBN, which feeds the set-point string, was
mirrored from the filtered tail gate, so the step reached the set point
through a filter of about 1.4 us and the loop saw a slow ramp rather than a
step. A 10 kohm zero in series with the compensation cap gave 14.5%. IBN is
now mirrored from the unfiltered diode on IREF (its 4/0.5 pfet takes its
gate from IREF), so the set point steps with the reference while the tail
stays filtered. The step then rang by 48% at ff_hot, Q 8 (next entry).

Detector and replica saw the set-point step through unequal paths
-----------------------------------------------------------------
With IBN unfiltered, a set-point step reached the detector's gates through
their 50 kohm feeds and coupling caps, but reached the replica's gates
directly, so for some 20 ns the OTA saw an error that the tank did not have,
and the envelope rang by 48% at ff_hot, Q 8. The replica's gates are now fed
through matched 50 kohm resistors with 14x14 um MIM caps to VSS, so both
sides move together. ``alc_step`` then gives a ring of 9.9% at ff_hot, Q 8,
and 0% at the other five cases (schematic, ``signoff sim`` of ``alc_step``
at all corners).

Tuning range shrank at ss_cold with the swing
---------------------------------------------
With the varactor gates biased at 0.9 VDD, the transistors' tuning range at
ss_cold was 0.95 code steps at code 15 and 1.12 at code 0, below the 1.2
held by the project's rows, although the small-signal range of the tuning
network alone met 1.6 LSB. The gates swing by about a third of a volt
around their bias, and near 1.6 V of control their peaks returned into
accumulation, so the swing-averaged capacitance changed less than the
small-signal one. The bias is now 0.85 VDD (``xrtop`` 16.5 um), which gave
1.30 and 1.39 code steps at ss_cold and 2.29 and 2.18 at ff_hot in
``freq``; a 0.1 V sweep of the large-signal capacitance, run outside CI,
stayed monotonic at ff_hot and ss_cold.

Start-up overshoot in the highest band at Q 8
---------------------------------------------
After the two loop fixes above, the whole ``signoff run`` gave a start-up
overshoot of 15.5% at tt, Q 8, code 0 with 1.6 V of control, against a limit
of 15%, and up to 17.8% over the mismatch samples. A run that saved the loop
nodes showed the cause. At enable the detector sees no swing, so the OTA
slews VSTEER up with its whole tail current; the 10 kohm zero resistor turned
that current into an instant step of 70 mV, and the steered tail device,
which sits near weak inversion at tt, followed some 10 ns later with a tail
current of 2.8 mA against the 2.45 mA it settles at, just as the swing built
up. Without the resistor the overshoot was 6.5% with a smaller preset, but
``alc_step`` then rang by 14.6% at ff_hot, Q 8. The resistor is now 5 kohm
and the preset 7.5 uA instead of 10 uA; dev runs of the generated decks gave
an overshoot of 9.0% at tt, Q 8, a ring of 6.8% at ff_hot, Q 8, and a t90 of
117 ns at ss_cold, Q 6 (schematic). A 52 um compensation cap with 5 kohm
rang 0% but took t90 at ss_cold to 156 ns, and was not kept.

Set point outside its window where resistor spread and temperature cross
------------------------------------------------------------------------
The locked corners pair high resistance with cold and low resistance with
hot, so the set point's two largest terms partly cancel there. The
``crossings`` configuration runs the ``detector`` and ``startup`` benches at
four corners outside the locked set (tt with high resistance at 125 C, tt
with low resistance at -40 C, ss with low resistance at -40 C and 1.62 V, ff
with high resistance at 125 C and 1.62 V). In its ``signoff run`` on the
schematic, the detector balances its
replica at 0.960 V and 0.672 V at the two tt crossings, against a window of
0.72 to 0.88 V, and below the lowest driven swing at ss with low resistance
(0.591 V in one run outside CI with a 0.48 V case added). The settled
amplitude still stays between 0.646 and 0.920 V, because the loop saturates
on the tail's fixed part at the low end and on its largest current at the
high end. At tt with low resistance and cold, Q 8, code 0, the loop has no
authority left, and the start-up envelope overshoots by 18.5% while the
core's gate bias settles.

Operating-point runs of the schematic's set-point string at tt, outside CI,
separate the causes. The set point is 0.289 V at 27 C, 0.273 V at -40 C and 0.316 V at
125 C. The res_high_po body has a temperature coefficient of +0.05%/K, and
the mirrored current rises by about 0.04%/K. The current is 20.4 uA at
1.62 V and 23.2 uA at 1.98 V, because the 4/0.5 um pfet that copies IREF onto
IBN and the two later mirror stages see drain voltages that follow the
supply. Two thirds of that comes from the IBN copy. The sheet resistance
moves the set point by +14% and -15%. The detector's own scale, the balance
amplitude over the set point, rises from 2.73 at -40 C to 2.84 at 125 C
(``detector`` bench at tt, outside CI).
A res_high_po and res_xhigh_po series string was tried for a falling slope,
but res_xhigh_po loses its temperature coefficient in ngspice (0.2% over
-40 to 125 C), so it cannot be relied on. The fix is not built. It needs a set
point held by a ratio of like resistors with a falling temperature slope and
a mirror whose output does not follow the supply, and it stands in
``signoff/pending`` with these figures.

Design failures met in the repairs and the layout
=================================================

The entries below were met while the set point, the device voltages and the
disabled state were repaired and the core and the tuning network were drawn.
Figures are from schematic runs unless an entry names the extracted netlist.

An off bank switch held at VDD
------------------------------
The bias resistors of every bank unit went to VDD when the bit was off, so the
coupled swing took the switch's drain and source to 2.17 V at tt and 2.40 V at
ff_hot with its gate at 0 V. Each bit now has its own level, switched between
VMID (half the supply, from the varactor's bias string) when the bit is off
and VSS when it is on, and the unit resistors go to that level.

Switch gates kicked past the supply
-----------------------------------
With the off units at mid-supply, the enable transient coupled through each
on switch's gate capacitance onto its gate line, which sits at VDD through a
minimum inverter, and the gate reached 1.12 times the supply (schematic
``freq`` runs at tt, outside CI, with TAIL then pulled to VSS while disabled).
Each unit now has a 13 um MIM from its gate to VSS, which took the ratio to
1.035 in the same runs. A
stronger driver (16/0.15 um in place of 2/0.15 um) was tried in a schematic
run at tt and took the kick only from 27 to 22 mV, because what remains is
the RF ripple of the on switch's channel during start-up, so it was not
kept. That left 1.3 to 2.0% over the supply (extracted, ``make signoff``).

A probe run of the whole circuit at tt, Q 6, code 15 (schematic, outside CI)
then separated what remained. The on switch's channel carries the tank's RF
current through its on resistance, about 20 mV peak once settled, and it is
dragged 35 mV below VSS while the tank's common mode falls in the first
60 ns, because the channel reaches VSS only through the 80 kOhm unit
resistors; the gate itself was kicked 19 mV over VDD at enable. The bit
buffers' high level is now VGATE, a tap 10 um down the varactor's bias
string (4.3% under VDD, no extra current), so an on switch's gate less its
channel stays under the supply. The same probe gave 0.973 of the supply at
tt, 0.975 at ss_cold and 0.970 at ff_hot; the on resistance rises by about
5%, and the tuning network's least Q at 2.44 GHz stayed above 50.

Mirrors followed the supply
---------------------------
The IREF diode and its copies at L 0.5 um moved the 20 uA bias by 13%
between 1.62 and 1.98 V. At L 2 um the bias and the tail's fixed part move
by 0.82% and 1.01% at tt and by at most 0.97% and 1.47% at ss_cold
(schematic, ``bias`` bench of the final ``make signoff``, rows ibn_spread and
tail_spread).

No model for a 1400 um lvt pfet
-------------------------------
The tail's fixed part as one pfet_01v8_lvt of 1400 um found no model bin in
ngspice. It is now two 700 um devices in parallel.

Buffer bias drew standby current
--------------------------------
The buffer's 36 uA gate divider stayed on while EN was low. Its foot is now
cut by an nfet on EN.

The tank's common mode stepped at enable
----------------------------------------
A first disabled state pulled TAIL to VSS while EN was low, which left the
tank at 0 V. At enable the tank's common mode rose to 0.43 V, and through the
varactor coupling MIMs the varactor gates rose from 1.56 V to 2.52 V at tt,
code 0, 0.2 V of control, 2.32 V from the well, while the charge leaked away
through the 150 kOhm feeds over a microsecond. Shorter feeds (15 kOhm) did
not help, because the bias string's own 35 kOhm then set the time constant.
An always-on 200 kOhm hold from a tap of the bias string held the tank at
only 0.18 V, because the core's bias divider tied it to TAIL at 0 V. A
trickle of 10 uA into TAIL while EN is low, through a pfet switch from a
copy of the IREF diode, now keeps the core just on. The tank then rests at
0.36 V against 0.43 V running, and the varactor gates peak at 2.00 V at the
same case (schematic, old set point, outside CI).

The set point's reference settled slowly from power-up
------------------------------------------------------
The replica's gate-filter MIMs first returned to VSS, so they drew the
string's current while they charged and the set point settled 3 to 4.6 us
after a supply ramp. They now return to VBDET, which took a settling from an
ideal step from 3.2 to 0.79 us. With a 1 uA amplifier tail the reference's
loop crossed unity at 0.2 MHz and overshot by 135% after the start-up kick,
missing the 4 us row at the hot crossings. The amplifier now takes 2 uA from
IBN, and the reference settles in 2.4 to 2.7 us at every corner.

The reference latched at a false operating point
------------------------------------------------
An amplifier tail mirrored from the reference's own pfet gate latched with
that gate at 0.14 V, because the tail grew with the mirror and outran the
long loads. The tail now comes from IBN. A two-stage weak pull-up for the
start-up delayed the start to about 1.1 us and rang, so a single 0.42/20 um
pull-up and a 1/1 um kick device remain. A 0.42/40 um pfet_01v8 has no model
bin (20 um is the longest L used).

The detector was blind after enable
-----------------------------------
With the sinks cut while EN is low, the detector's and replica's hold nodes
floated 0.43 V above their working level, and the detector read nothing for
about 85 ns after enable. Keepers of about 0.3 uA, always on, now hold both
nodes near their working level.

Start-up overshot once the core started at once
-----------------------------------------------
With the trickle into TAIL the core starts within 6 to 10 ns of enable. The
loop then overshot by 35 to 42% at tt and ff_hot, Q 8 (schematic, ``startup``
bench). Three causes were found in runs that saved the loop's nodes. The
OTA's load mirror, idle while EN was low, took 20 ns to return and let
VSTEER rise by 46 mV in the wrong direction. The OTA acted before the swing
it reads had built. The preset and the fixed part together already gave
0.92 V in the highest band at Q 8. The OTA's load is now 4/4 um and its pair
8/4 um, with about 2 uA kept on in its tail while disabled. The preset holds
VSTEER for about 15 ns after enable through an RC delay, and the preset and
the fixed part are lower (2.5 uA, 1.6 mA). The overshoot is then 8.4% at
tt, Q 8, 1.5% at ff_hot, Q 8, and t90 at ss_cold, Q 6 is 83 ns (schematic
runs outside CI; the whole ``signoff run`` gives the extracted figures).


The core falls short of its start-up loop gain
----------------------------------------------
The drawn core's negative conductance at 2.44 GHz with 2.3 mA of tail is
8.14, 9.68 and 6.31 mS at tt, ss_cold and ff_hot (extracted, ``core_gm``
bench of ``signoff/vco_core.toml``), a loop gain of 1.0 to 1.5 against the
155 ohm tank where the plan asked for 2.5. Start-up is still met at every
corner, because the loop raises the steered tail at once.

The operating point of the same bench (schematic, tt) shows why: at
1.15 mA a device the 60/0.15 um nfet_01v8_lvt runs at a gm/Id of 12.4 /V,
but the 120/0.35 um pfet_01v8_lvt, the shortest lvt pfet, is in strong
inversion at 5.4 /V, and the output conductances take another 0.8 mS. Wider
cores were tried in the schematic ``core_gm`` bench (``signoff sim`` at tt,
ss_cold and ff_hot, outside CI), nfet and pfet widths in um:

.. list-table::
   :header-rows: 1

   * - nfet / pfet
     - tt
     - ss_cold
     - ff_hot
     - core capacitance, tt
   * - 60 / 120 (built)
     - 8.27 mS
     - 9.81 mS
     - 6.44 mS
     - 0.24 pF
   * - 120 / 240
     - 9.95 mS
     - 12.22 mS
     - 7.31 mS
     - 0.41 pF
   * - 120 / 480
     - 11.01 mS
     - 13.57 mS
     - 7.86 mS
     - 0.60 pF
   * - 120 / 960
     - 11.79 mS
     - 14.48 mS
     - 8.07 mS
     - 0.92 pF

Doubling the nfet as well (240 / 480) gave less than 120 / 480. Even the
widest core, which takes more than the 0.81 pF of padding that the band plan
can give up, stays at half the 16.1 mS at ff_hot and short of it at ss_cold,
so the row is out of reach with this core at 2.3 mA and stands in
``signoff/pending``; the core was not widened, because no width meets the
row and each step costs tuning range.

The varactor fell short of its range at the cold fast crossing
--------------------------------------------------------------
At ff with 1.98 V, -40 C and low passives, the tuning network's small-signal
range was 1.56 bank steps against 1.6 (schematic, ``tune`` bench of
``signoff/crossings.toml``). The gates sit at 1.72 V there, only 0.12 V above
the well at 1.6 V of control, so the cold pfet's depletion is not reached;
the bias cannot move lower without inverting the troughs at 1.62 V and
125 C. A twelfth varactor device a side (twelve 10/0.5 um in place of
eleven) gave 1.71 steps in the same run, for 7 fF more at code 0.

The extracted tank was 0.3 pF heavier
-------------------------------------
The drawn tuning network added about 0.24 pF to the tank (tank buses,
switch strips) and the core 0.06 pF. With the estimated wire loads removed,
f_high fell from 2.816 to 2.581 GHz at tt (``freq`` runs outside CI, the
first schematic, the second with the core and tuning network extracted). The
padding MIMs went from 16 to 14.1 um, 0.81 pF in place of 1.04 pF.

Repeated units lost their net names
-----------------------------------
The extracted tuning network named the nets of repeated units by position,
so the ``freq`` bench could not probe a unit's nodes. The first unit of each
bit is now labelled on its p and n bars in the top cell.

Layout slips found by the checks
--------------------------------
In the core, LVS first found the pair's fingers shorted by a shared strap,
and DRC found MIM spacing (capm) and vias rounded off their grid. In the
tuning network, DRC found a bottom plate within 1.2 um of other met3 (capm.2b
in KLayout, capm.11 in Magic), a met3 join 1.30 um from the other side's MIM
against 1.34 um, and bit lines 0.3 um from a wide plate that needs 0.4 um.
Each was moved until both DRC decks and LVS passed.

The tail's enable switch leaked at ff_hot
-----------------------------------------
With EN low the supply current was 89 uA at tt but 304 uA at ff_hot
(schematic ``standby`` runs outside CI), because the 600 um pfet_01v8_lvt
enable switch at L 0.35 leaks about 0.25 mA at 125 C. At L 0.5 the standby
is 128 uA at ff_hot, and the tail's headroom at ss_cold falls only from
0.176 to 0.170 V.

Overshoot at ff and -40 C with low passives
-------------------------------------------
A start-up run at ff, 1.98 V, -40 C with low passives and Q 8 overshot by
16.2%, because the fixed tail alone gave 0.90 V in the highest band and the
loop could only pull it back. A hold of 25 ns in place of 15 ns gave 16.1%.
The fixed tail is now 1.45 mA in place of 1.6 mA, which gave 12.8% there
and 84 ns of t90 at ss_cold, Q 6 (schematic runs outside CI). Both this
corner and fs with low passives at -40 C are now crossings.

Design failures met in the model and the control logic
======================================================

The model's core read by its small-signal capacitance
-----------------------------------------------------
The first model took the fixed part of the tank (core, loop and buffer) from
an AC run at the core's bias point with the tail at its operating current.
Its frequency at codes 0 and 15 then differed from the extracted circuit's
transients by up to 1.73% at ff_hot, Q 8, and by 1.1% the other way at
ss_cold (``signoff sim`` of the model bench at both corners, outside CI),
against a row of 1%. In oscillation the core's devices conduct only over
part of each cycle, so their capacitance differs from the one at the
balanced bias point. The fixed part is now read from a short transient that
drives the blocks with the model's own swing and takes the fundamental of
their current. The largest error at codes 0 and 15 fell to 0.69%
(``make signoff``, ff_hot, Q 8).

The tail's noise read through a noisy sense resistor
----------------------------------------------------
The first tail-noise deck sensed the tail's current through 0.1 ohm into
an ideal source, and the resistor's own thermal noise, read back as a
current, gave 1.7e-19 A^2/Hz at twice the carrier, far above the tail
itself. The current is now read by a noiseless current-controlled source in
series with the core, so the tail sees the core's own tail node as its load.

Band switching disturbed the bias string
----------------------------------------
The whole-circuit ``top`` bench loads code 7 over code 8 through the control
logic at 1 us. Read 100 ns after the load, the frequency had risen by 1.13
to 1.16% at tt and ff_hot but by 7.5% at ss_cold, Q 6 and 8 (``make
signoff``, extracted). A run of the tuning network alone at ss_cold
(schematic, outside CI) showed why. Turning seven units on draws their gate
charge from VGATE, a 10 kOhm tap of the varactor's bias string, and turning
eight units off raises their channels to VMID through the same string. VMID
fell from 0.81 to 0.27 V and VBIAS from 1.40 to 1.15 V 100 ns after the
switch, and they returned to within 22 mV at 500 ns and 9 mV at 1 us. The
bench now reads the loaded code 400 ns after the load, and the datasheet
gives the band switch's settling time. A buffered VMID and a VGATE of its
own would shorten it; neither is built.

The control logic's die held no power strap
-------------------------------------------
A 40 by 40 um die left the stock flow's power grid no room for its met5
strap (PDN-0185). The die is 50 by 50 um.

Design failures met in the tuning for the synthesiser
=====================================================

The runs named here were made outside CI with ``signoff sim`` on the
schematic of the tuning network and its bias, unless stated.

The bottom varactor group past 1.95 V at the control's top rail
---------------------------------------------------------------
With the taps at 0.45, 0.65 and 1.40 V, the ``tune_swing`` bench read
2.079 V from the bottom group's gate to its well at ff_hot with VCTRL at
1.98 V. With its well far above its gate the group is in depletion, where
the varactor is only about 56 fF against its 0.9 pF coupling MIM, so the
gate follows 0.94 of its tank side and its trough falls 0.55 V under its
tap with the 0.1 V common-mode step. Smaller coupling cannot help there.
The bottom tap is 0.62 V, which gave 1.908 V.

The first tap string left its top mirror unit out of saturation
---------------------------------------------------------------
The first string ran 8/8 pfet_01v8_lvt units at about 1.1 uA. Such a unit
needs about 0.23 V of drain-source voltage at ff and 125 C, more than the
0.22 V that a 1.40 V tap leaves at 1.62 V, so the string's current fell 2
to 3% at both 1.62 V crossings. A sweep of the reference's ratio r2/r1 from
8.2 to 12.0 found no value under the 30 mV row: the least worst error was
32.7 mV (``bias`` bench at every corner and crossing). The reference's
resistors are now twice as long, so that every unit runs at 0.55 uA, and
the worst tap error fell to 21.6 mV (ff_res_high_hot).

The tap mirror's gates slowed the reference's start-up
------------------------------------------------------
With eight 16/16 tap mirror units on the reference's gate (about 17 pF of
gate) beside its 1.6 pF MIM, and the reference's resistors twice as long,
the ``reference_startup`` bench read 4.30 to 4.73 us at the locked corners
and up to 4.96 us at the crossings, against 4 us (``make signoff`` of this
revision). The units are now 12/12 and the gate's MIM is gone, since the
units' own capacitance compensates the loop: 3.35 to 3.52 us at the locked
corners and at most 3.70 us at the crossings, with a phase margin of at
least 77.9 degrees (schematic runs of ``reference_startup`` and
``reference_loop``). The top tap's 3 sigma mismatch grows from about 35 to
about 47 mV.

The crossings with hot, high resistance left VMID slow
------------------------------------------------------
In the same sign-off the crossings configuration (schematic) read VMID
6.97 mV off at ff, 1.62 V, 125 C, passives high, and 5.39 mV at tt, 125 C,
passives high, 200 ns after code 15 to 0, against 5 mV: the VMID follower's
load had been lengthened to 150 um to pay for the stronger VGATE string,
and at 125 C with high resistance its current and gm were lowest. The load
is back at 120 um (4.62 and 3.58 mV there), and the standby current is
99.2 uA at tt (extracted ``standby`` run), under its 100 uA row by 0.8 uA.

A band switch pulled VMID and VGATE down for microseconds
---------------------------------------------------------
The ``band_switch`` bench (tuning network alone, taps from the loop block)
read VMID 331 to 359 mV and VGATE 47 to 67 mV from their settled levels
200 ns after the code stepped from 7 to 8 and back, at tt. Three causes
were found in turn:

- VMID was a tap of a 53 kOhm string that recharged up to 30 unit nodes
  through 80 kOhm each. An nfet_01v8_lvt follower now drives it.
- The 13 um gate MIMs of the switching units took about 4 pC from VGATE, a
  10 kOhm tap, through 2 um buffers that at ss_cold delivered about 30 uA.
  VGATE sagged by 0.35 V for over 100 ns, and VMIDREF, lower on the same
  string, dragged VMID with it (107 mV off at ss_cold). Returning the gate
  MIMs to VGATE in place of VSS only moved that charge to the other edge
  (47 mV). The gate MIMs are removed, the buffers are 8 um and the pass
  devices 2 um, which gave 3.2 mV at ss_cold for code 7 to 8.
- The design review asked for code 0 to 15 and back, which recharges 30
  nodes at once. VMID then settled with the follower's own gm against those
  nodes, a 60 ns time constant at 3 uA, and VGATE's dip still reached VMID.
  VMIDREF is now on a string of its own and the follower's load draws
  about 5 uA, which gave 4.1 mV at worst (VGATE, code 0 to 15, ss_cold).

The enable step lifted VGATE past the supply
--------------------------------------------
With the gate MIMs gone, an on switch's gate couples only to its own
channel. At enable the tank's common mode steps from the trickle's level to
the running one (0.36 to 0.63 V in a ``freq`` run at ff_hot, Q 8), the on
gates follow it through their channels, and VGATE, a 20 kOhm tap at 0.957
of the supply, went up with them: ``stress_static`` read 1.038 of the
supply at ff_hot. VGATE now sits at 0.89 of the supply on a string of its
own, so that the step of about 0.14 V on it stays under the supply.

The lower VGATE left the code 0 to 15 switch slow on the extracted layout
-------------------------------------------------------------------------
A string that holds VGATE at 0.89 of the supply has a source resistance
about 2.4 times that of one at 0.957 for the same current. With 9 uA in it
and the unit nodes on 80 kOhm, the ``band_switch`` bench on the extracted
tuning network read 6.0 mV at tt and 15.0 mV at ss_cold (VGATE, code 0 to
15; VMID 5.1 mV on the way back), against 2.5 and 6.7 mV on the schematic:
the drawn gate lines and unit nodes add capacitance. VGATE's tail followed
the unit nodes, which fell from VMID to VSS through 80 kOhm with a time
constant near 45 ns while the switches' channels formed and drew charge.
The bank's bias resistors are now 40 kOhm (the tune bench still reads a
least Q of 84 at tt), the VGATE string carries about 12 uA, and the VMID
follower's load and VMIDREF's string were lengthened to keep the standby
current at 97.9 uA (``standby`` bench, tt). The extracted
network then read 2.1, 3.3 and 1.9 mV at tt, ss_cold and ff_hot (the
``band_switch`` bench, VMID from code 15 to 0 at worst).

The tank buses rang at 49 GHz
-----------------------------
With the buses' estimated 35.9 pH in ``vco_top`` as a bare inductance, the
``freq`` bench at tt, Q 6, read 49.4 and 48.4 GHz at code 0: the core's
side of the tank (about 0.3 pF across it) rang with the buses against the
tuning network's far larger capacitance, and the quasi-static devices kept
that mode going at 1.55 V peak to peak. The row ``f_high`` passed on it,
since it holds only a least frequency. The bench now refuses a reading
outside 1.5 to 4 GHz (so does ``sweep``), and ``vco_top`` carries the
buses' d.c. resistance beside their inductance, from the same trunk at
met5's least sheet resistance among the kit's extraction styles (21 mOhm
per square): 0.187 Ohm a side. With it the same run at tt oscillated at
2.76 GHz. Runs with 0.1 Ohm a side at tt and 0.2 Ohm a side at ss_cold
and ff_hot (all Q 6, code 0, control 1.6 V) oscillated in the tank's mode
too, so the mode needs less than half the estimate to die. The resistance
adds under 1% to the tank's loss at 2.44 GHz.

The K_VCO row in three attempts
-------------------------------
The tiling is bound at both ends: at ss_cold the varactor's transition
sits about 0.1 V higher than at tt and leaves K_VCO low at 0.2 V, and at
ff_hot it sits 0.15 to 0.2 V lower, while the top tap can rise no higher
than about 1.42 V before its mirror loses its 0.2 V at 1.62 V. The model's
``bands`` bench at Q 6 gave:

- taps 0.62, 0.85 and 1.40 V, every group coupled by 0.9 pF: 3.09 at
  ss_cold and 3.01 at ff_hot;
- the outer groups coupled by 1.8 pF: 2.74 at ss_cold and 3.06 at ff_hot;
- the middle tap at 0.70 V: 2.93 (the model's own curves of the first
  attempt with the tap moved), then 2.64 at ss_cold and 2.97 at ff_hot
  with the taps the loop block's string gives at each corner.

The third is built. Its margin is a few percent.

The first redraw's tank buses
-----------------------------
The first redraw of the tuning network about its ports ran a 70 um trunk
of two 6 um met5 strips 7.6 um apart, and the model's closed-form estimate
read 41.0 pH against the 40 pH row. Each unit's met5 branch also crossed
its MIMs' top plates and added about 55 fF to each tank side. The branches
now run between the units, two units to a branch, the unit pitch is 9.6 um
and the strips 7 um, which gave 35.9 pH and 39 fF less on each side
(Magic's extraction of ``signoff/vco_tune.toml``).

The amplitude loop's own noise reached the tail
-----------------------------------------------
The phase-noise estimate read -112.6 dBc/Hz at tt, Q 6, but its tail-noise
deck held VSTEER with an ideal source, so the loop's own devices never
reached the tail, and it took the frequency's sensitivity to the tail
current as the fixed part's capacitance alone, open loop (-6.2 MHz/mA).
With VSTEER free at the offset and the OTA balanced by a source in series
with the detector, ``.noise`` of the tail current into the core gave
6.96 nA/rtHz at 1 MHz, 55% of it from the set-point reference, 34% from
the OTA (28% from its mirror load), 11% from the detector and the replica
and 0.6% from the tail itself. A 250 uA step drawn out of the tail of the
whole circuit (extracted core and tuning network, code 7, VCTRL 1.2 V)
moved the frequency by 13.2 MHz/mA at once and by 3.67 MHz/mA at 1 MHz,
where the loop's gain was still about 3.6. Together they give
-94.9 dBc/Hz. In band, the loop forces twice its input-referred noise,
109 nV/rtHz, onto the swing, and the frequency moves about 120 MHz per
volt of swing, so a loop still fast at 1 MHz would need about
12 nV/rtHz. The set point cannot be made that quiet: its current runs in
standby (99.2 uA against 100 uA), and a filter slow enough would break the
reference's 4 us settling.

The loop's gain at 1 MHz was cut instead. The steered tail is split into 2
trim fingers on its diode and 98 fingers on a held gate. A switch joins the
two through start-up and opens about 0.8 us after enable, after which the
OTA reaches the tail through the trim fingers alone, so its gain at 1 MHz
is about 0.07. The first cut held the gate on its capacitance alone and
read -116.7 dBc/Hz for the tail's and the loop's term, but its review
found the switch's junctions leaking 76 pA off the gate at 125 C and the
held current moving 1% per kelvin (H2 and H3). A follower of a few nA now
keeps the held gate on the diode's level with a time constant near
0.1 ms. At 0.6 to 1 nA it stalled KLU at ss, 1.62 V, 125 C (time step too
small at enable), so it runs at about 3 nA. A 5 pF hold capacitor raised the
start-up overshoot at tt from 0.3 to 3.1% through the switch's pole, and
the hold capacitor is 2 pF. The model's estimate now takes the tail's
noise with the loop in it (VSTEER free, the hold in place) through the
whole circuit's response to a tail step after the hold, and the row
phase_noise_tail_loop holds that term alone. The figures of the previous
revision above come from decks written for the purpose (``.noise`` with the
balanced OTA, and the step with and without it); the model as changed, run
against the previous revision's tail with its step at 0.4 us, read
-96.1 dBc/Hz at tt, Q 6, and now reads -113.9 (``model`` bench).

Design failures met in the model and its tests
==============================================

The group sweeps inverted the varactors
---------------------------------------
The model's first sweep of each varactor group held the control at 0.9 V
and moved the group's tap down to -0.9 V. There the gate sat a threshold
below the grounded source and drain, the channel inverted, and the
curves rose again at large offsets, which the circuit never sees. The
sweeps now hold the control at 1.9 V, so that no tap falls below 0.2 V.

The model's K_VCO sits about 0.05 V low against the transistors'
----------------------------------------------------------------
The settled sweep at tt (``doc/sweep.rst``) and the model agree on each
band's ends to 0.8% and on its range over the control to 0.1 MHz, but the
model's K_VCO peaks and dips sit about 0.05 V lower in control than the
transistors', so at the steps nearest the control's ends the two differ by
up to 23 to 25% (code 0, 7 and 15, step from 1.5 V), against the 20% the
cross-check allows. The model's group curves had been taken with the
control held at 1.9 V, so each varactor's source and drain sat 1.9 V below
its well instead of the control's own value; they are now taken at every
control of the grid with the tap swept about its level. That moved the
model's ratio at tt, code 0, only from 2.149 to 2.124 (``bands`` at tt,
Q 6, extracted), so the body's bias was not the cause. Not yet tried: a
gate swing that is not sinusoidal, whose mean, not its midpoint, sits at
the tap. The miss is listed in ``signoff/pending``.

The sweep started every run at once
-----------------------------------
A first ``make sweep`` started its three corners' points, ``freq`` at
three corners and the model together, about 28 ngspice runs on 8 cores,
while a ``make signoff`` ran beside it. Every point of the sweep finished,
but ``freq`` and the model, each one long run, passed their 30 minute
time-outs and gave no figure, so the record could compare nothing. The
target now runs the sweep's corners one after another and only ``freq``
and the model side by side, and a sweep is not run beside a sign-off. The
record of this revision, ``doc/sweep.rst``, takes its points from that
first run and ``freq`` and the model from the same commands run again
afterwards, with the new model's group curves.

Capacitance tests passed on pytest's absolute tolerance
-------------------------------------------------------
A known-answer test of the groups' swing average passed while the model
was 2.9 fF off, because ``pytest.approx`` adds an absolute tolerance of
1e-12 that swallows any capacitance in farads. Every comparison of a
capacitance or an inductance in the tests now sets ``abs=0``, two older
ones included, and the group test was rewritten against the swing average
on the same grid.

Merged varactors lost their Q
-----------------------------
A first merge of the extracted netlists joined every set of parallel
fingers, the varactors' included. ``freq`` at tt, Q 6 agreed with Magic's
netlist within 0.035%, but the start-up at code 15 and 0.2 V was slower
(t90 1.9% later, amplitude 0.27% lower) and the ``tune`` bench's least Q
fell from 85.0 to 40.5. Each kit transistor carries a fixed 50 Ohm body
network, and a MOS capacitor passes its whole signal through it, so one
device of 16 fingers had 16 times the loss of 16 devices. The merge now
keeps every device with drain and source on one net as drawn, and the
tuning network's least Q is 85.0 on both netlists.

KLU gave nothing on AC and on push
----------------------------------
The sparse solver saved 9 to 34% on the whole circuit's transients and on
``tune_swing``, but the model's tuning grid, about 2,100 operating points
each followed by one AC point, ran 166 s with the default solver and 173 s
with KLU, and ``push`` ran 120 s and 123 s. Neither uses it. The grid's time
was in its operating points, each of which fell back to gmin stepping after
a failed direct iteration; skipping the direct iteration
(``.option noopiter``) took it to 102 s with the same output.

The planted layout fault broke the merge
----------------------------------------
``signoff extract`` refuses a layout that no longer matches its schematic,
and so does an ``extracted`` netlist, so the planted fault that leaves a
varactor row out of the tuning network could not be merged, and its model
run had no netlist. The configuration now names the merged netlists through
two ``[vars]`` entries, and the fault's command empties ``tune_netlist`` so
that its run takes Magic's own extraction of the faulty layout, as before.
It reads a K_VCO ratio of 3.029 against 3 and is caught.
