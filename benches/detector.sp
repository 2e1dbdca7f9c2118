peak detector against its replica with a known tank sine, read through the ota
.param supply={vdd} amplitude=0 steer=0
.include spice/vco_tail.spice
.include spice/vco_alc.spice

* bias from the tail block, en high; the ota's output is held at the level that a copy of the
* vsteer transconductor needs for 50 uA, 2.5 mA steered
* the source is stiff, so that the compensation network on vsteer takes almost none of the ota's current
iref iref 0 20u
riref iref 0 10meg
vsupply supply 0 {supply}
rsupply supply vdd 0.2
ren supply en 1k
xtail vdd 0 iref en vsteer tail ibn vco_tail
rtail tail 0 200
xalc tankp tankn en vsteer ibn vdd 0 vtap0 vtap1 vtap2 vco_alc

* tap decoupling as in the tuning network
xcvtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

vsteer steersource 0 {steer}
rsteer steersource vsteer 10
iworking vdd working 50u
xworking working working 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* differential 2.44 GHz sine of the given peak, 0.55 V common mode, through 50 ohm a side
vtankp drivep 0 sin(0.55 {amplitude/2} 2.44g)
vtankn driven 0 sin(0.55 {-amplitude/2} 2.44g)
rtankp drivep tankp 50
rtankn driven tankn 50

.control
set num_threads=1
save working xalc.det xalc.rep xalc.sinkdet xalc.sinkrep xalc.vbdet xalc.vbrep xalc.gdetp tankp tankn vsteer#branch
let failed = 0

* working level of vsteer
op
let working = v(working)
alterparam steer = $&working
echo "steer_working_v = $&working"
echo "peak gap sink_detector sink_replica gate_replica gate_detector gate_swing ota_current" > detector.txt

* without swing the detector is at rest, so the operating point is the settled state
* the ota's output current is positive when it would raise vsteer
reset
op
let gap = v(xalc.det) - v(xalc.rep)
let sinkdet = v(xalc.sinkdet)
let sinkrep = v(xalc.sinkrep)
let gatedet = v(xalc.vbdet)
let gaterep = v(xalc.vbrep)
let ota = i(vsteer)
echo "0 $&gap $&sinkdet $&sinkrep $&gaterep $&gatedet 0 $&ota" >> detector.txt

* the hold capacitors settle with a time constant of 9 to 13 ns; the ten cycles before the read
* window must agree with it, so that an unsettled case fails
let cycle = 1 / 2.44e9
let time = 190 * cycle
set before = $&time
let time = 200 * cycle
set read = $&time
let time = 210 * cycle
set end = $&time
foreach peak 0.64 0.96
  alterparam amplitude = $peak
  reset
  tran 10p $end 0 20p

  let gapwave = v(xalc.det) - v(xalc.rep)
  let tankwave = v(tankp) - v(tankn)
  let otawave = i(vsteer)
  let gap = -9
  let gapbefore = 9
  let sinkdet = -1
  let sinkrep = -1
  let swing = -1
  let gateswing = -1
  let gatedet = -1
  let gaterep = -1
  let ota = -1
  meas tran gap avg gapwave from=$read to=$end
  meas tran gapbefore avg gapwave from=$before to=$read
  meas tran sinkdet avg v(xalc.sinkdet) from=$read to=$end
  meas tran sinkrep avg v(xalc.sinkrep) from=$read to=$end
  meas tran swing pp tankwave from=$read to=$end
  meas tran gateswing pp v(xalc.gdetp) from=$read to=$end
  meas tran gatedet avg v(xalc.vbdet) from=$read to=$end
  meas tran gaterep avg v(xalc.vbrep) from=$read to=$end
  meas tran ota avg otawave from=$read to=$end
  let drift = abs(gap - gapbefore)
  if gap > -9 & drift < 2e-4 & sinkdet > 0 & sinkrep > 0 & swing >= 0 & gatedet > 0 & gaterep > 0 & gateswing >= 0 & ota > -1
    echo "$peak $&gap $&sinkdet $&sinkrep $&gaterep $&gatedet $&gateswing $&ota" >> detector.txt
  else
    echo "detector: case $peak not measured or not settled, gap moved by $&drift V"
    let failed = failed + 1
  end
end

* an unmeasured case voids the table, so that no balance is read from the others
if failed > 0
  echo "detector: $&failed cases not measured" > detector.txt
end
.endc
.end
