* core, loop and buffer at the core's bias, driven by the tank's swing, for their capacitance in oscillation
.param supply={vdd} itail=4m peak=@PEAK@
vsupply supply 0 {supply}
rsupply supply vdd 0.2
iref iref 0 20u
riref iref 0 10meg
ven en 0 {supply}

* tail block for ibn and the loop; its own output goes into a level near the core's tail
xtail vdd 0 iref en vsteer tailblock ibn vco_tail
vtailblock tailblock 0 1
xalc tankp tankn en vsteer ibn vdd 0 vco_alc
xbuf tankp tankn outp outn ibn en vdd 0 vco_buf
xdivider outp outn vdivider 0 divider_load
vdivider vdivider 0 {supply}

* core from the given current, through a pfet the size of the tail's enable switch
itail vdd feed {itail}
rfeed vdd feed 100k
xswitch tail 0 feed feed sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xcore tail tankp tankn 0 vco_core

* the swing about a common mode that the core sets for itself
vdrivep tankp middle sin(0 {peak/2} @FREQUENCY@)
vdriven middle tankn sin(0 {peak/2} @FREQUENCY@)

.control
set num_threads=1
set wr_singlescale
foreach current @CURRENTS@
  alterparam itail = $current
  reset
  tran 4p @SETTLE_END@ @SETTLE@ 4p
  let vd = v(tankp) - v(tankn)
  let id = (-i(vdrivep) - i(vdriven)) / 2
  wrdata swing_{$current}.txt vd id
  destroy all
end
.endc
.end
