.subckt vco_top vdd vss en iref vctrl b0 b1 b2 b3 tankp tankn outp outn
xcore tail tankp tankn vss vco_core
xtune tankp tankn vctrl b0 b1 b2 b3 vdd vss vco_tune
xtail vdd vss iref en vsteer tail ibn vco_tail
xalc tankp tankn en vsteer ibn vdd vss vco_alc
xbuf tankp tankn outp outn ibn en vdd vss vco_buf

* estimated wire loads of the undrawn blocks; the tank's wiring comes from the extracted core and
* tuning network, which abut at their tank ports
cwtail tail vss 15f
cwsteer vsteer vss 5f
cwibn ibn vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends
