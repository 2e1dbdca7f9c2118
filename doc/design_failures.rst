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
