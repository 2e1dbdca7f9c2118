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
-----------------------------------------------------------------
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
