bias recovery of the tuning network after the band code switches
.param supply={vdd}
.include spice/vco_tune.spice
.include spice/vco_tail.spice
.include spice/vco_alc.spice

* the taps from the loop block, running, with its bias from the tail block
iref iref 0 20u
riref iref 0 10meg
vsupply supply 0 {supply}
rsupply supply vdd 0.2
ren supply en 1k
xtail vdd 0 iref en vsteer tail ibn vco_tail
rtail tail 0 200
xalc tankp tankn en vsteer ibn vdd 0 vtap0 vtap1 vtap2 vco_alc

* the tank's common mode held as the core holds it, about 0.55 V through 1k a side
vcm cm 0 0.55
rcmp cm tankp 1k
rcmn cm tankn 1k
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vtap0 vtap1 vtap2 vco_tune
vcontrol controlsrc 0 0.9
rcontrol controlsrc vctrl 1k

* code 7 to 8 at 300 ns and back at 1.3 us, then 0 (unread) at 2.3 us, 15 at 3.3 us and 0 at 4.3 us,
* every bit through 1k with 100 ps edges; each code dwells 1 us, so that a node's level at its end is
* the settled one, which leakage at 125 C makes depend on the code
vlow lowsrc 0 pwl(0 {supply} 300n {supply} 300.1n 0 1300n 0 1300.1n {supply} 2300n {supply} 2300.1n 0
+ 3300n 0 3300.1n {supply} 4300n {supply} 4300.1n 0)
vhigh highsrc 0 pwl(0 0 300n 0 300.1n {supply} 1300n {supply} 1300.1n 0 3300n 0 3300.1n {supply}
+ 4300n {supply} 4300.1n 0)
rb0 lowsrc b0 1k
rb1 lowsrc b1 1k
rb2 lowsrc b2 1k
rb3 highsrc b3 1k

.control
set num_threads=1
save xdut.vgate xdut.vmid vtap0 vtap1 vtap2 xdut.gate0p xdut.gate1p xdut.gate2p xdut.gate0n xdut.gate1n xdut.gate2n
tran 1n 5.3u
let worst = -1
let failed = 0
foreach node xdut.vgate xdut.vmid vtap0 vtap1 vtap2 xdut.gate0p xdut.gate1p xdut.gate2p xdut.gate0n xdut.gate1n xdut.gate2n
  foreach edge 300e-9 1300e-9 3300e-9 4300e-9
    let late = $edge + 200e-9
    let settled = $edge + 995e-9
    let final = -99
    let after = -99
    meas tran final find v($node) at=$&settled
    meas tran after find v($node) at=$&late
    if final > -99 & after > -99
      let error = 1000 * abs(after - final)
      echo "band_switch: $node at $edge: settles at $&final V, $&error mV off 200 ns after the switch"
      if error > worst
        let worst = error
      end
    else
      let failed = failed + 1
    end
  end
end
if failed = 0
  echo "band_switch_mv = $&worst"
else
  echo "band_switch: $&failed readings failed"
end
.endc
.end
