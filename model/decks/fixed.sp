* core, loop and buffer at the core's bias, with the core fed at a given tail current
.param supply={vdd} itail=4m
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

* dc path across the tank in place of the coil
lshuntp tankp mid 1u
lshuntn tankn mid 1u
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
foreach current @CURRENTS@
  alterparam itail = $current
  reset
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let y = 1 / (v(tankp) - v(tankn))
  let cap = real(imag(y)) / (2 * pi * @FREQUENCY@) + 1 / ((2 * pi * @FREQUENCY@)^2 * 2e-6)
  let conductance = real(real(y))
  let ymag = real(mag(y))
  echo "fixed $current $&cap $&conductance $&ymag" >> fixed.txt
  noise v(tankp, tankn) itest lin 1 @FREQUENCY@ @FREQUENCY@
  setplot noise1
  let sv = real(onoise_spectrum)^2
  echo "fixed_noise $current $&sv" >> fixed.txt
  destroy all
end
.endc
.end
