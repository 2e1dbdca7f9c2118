* the varactor taps from the loop block, with its bias from the tail block; the detector sees a quiet
* level in place of the tank, so that its coupling stays off the tuning network
iref iref 0 20u
riref iref 0 10meg
ven en 0 {supply}
xtail vdd 0 iref en vsteer tailblock ibn vco_tail
vtailblock tailblock 0 1
xalc quiet quiet en vsteer ibn vdd 0 biastap0 biastap1 biastap2 vco_alc
vquiet quiet 0 0.5
