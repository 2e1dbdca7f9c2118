.subckt vco_top vdd vss en iref vctrl b0 b1 b2 b3 tankp tankn outp outn
xcore tail tankp tankn vss vco_core
xtune tunep tunen vctrl b0 b1 b2 b3 vdd vss vtap0 vtap1 vtap2 vco_tune
xtail vdd vss iref en vsteer tail ibn vco_tail
xalc tankp tankn en vsteer ibn vdd vss vtap0 vtap1 vtap2 vco_alc
xbuf tankp tankn outp outn ibn en vdd vss vco_buf

* the tuning network's tank buses, the model's closed-form estimates of their loop inductance and d.c.
* resistance from the ports to the farthest bank unit, half a side; magic extracts neither. Without the
* resistance the buses ring with the core's capacitance near 49 GHz, and the quasi-static devices kept
* that mode going at code 0 with the coil at Q 6
lbusp tankp busp 17.9p
rbusp busp tunep 0.187
lbusn tankn busn 17.9p
rbusn busn tunen 0.187

* estimated wire loads of the undrawn blocks; the tank's wiring comes from the extracted core and
* tuning network, which abut at their tank ports
cwtail tail vss 15f
cwsteer vsteer vss 5f
cwibn ibn vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends
