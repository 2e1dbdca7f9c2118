* core, loop and buffer at the core's bias, the core fed at a given tail current; shared by the fixed-part decks
vsupply supply 0 {supply}
rsupply supply vdd 0.2
iref iref 0 20u
riref iref 0 10meg
ven en 0 {supply}

* tail block for ibn and the loop; its own output goes into a level near the core's tail
xtail vdd 0 iref en vsteer tailblock ibn vco_tail
vtailblock tailblock 0 1
xalc tankp tankn en vsteer ibn vdd 0 vtap0 vtap1 vtap2 vco_alc
xbuf tankp tankn outp outn ibn en vdd 0 vco_buf
xdivider outp outn vdivider 0 divider_load
vdivider vdivider 0 {supply}

* the taps carry the tuning network's decoupling
xloadtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xloadtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xloadtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* core from the given current, through a pfet the size of the tail's enable switch
itail vdd feed {itail}
rfeed vdd feed 100k
xswitch tail 0 feed feed sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xcore tail tankp tankn 0 vco_core
