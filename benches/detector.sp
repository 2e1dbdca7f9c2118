peak detector against its replica with a known tank sine
.param supply={vdd} amplitude=0
.include spice/vco_tail.spice
.include spice/vco_alc.spice

* bias from the tail block; vsteer and tail are loaded as in the circuit, en low
iref iref 0 20u
riref iref 0 10meg
vsupply supply 0 {supply}
rsupply supply vdd 0.2
ren 0 en 1k
xtail vdd 0 iref en vsteer tail ibn vco_tail
rtail tail 0 200
xalc tankp tankn en vsteer ibn vdd 0 vco_alc

* differential 2.44 GHz sine of the given peak, 0.55 V common mode, through 50 ohm a side
vtankp drivep 0 sin(0.55 {amplitude/2} 2.44g)
vtankn driven 0 sin(0.55 {-amplitude/2} 2.44g)
rtankp drivep tankp 50
rtankn driven tankn 50

.control
set num_threads=1
save xalc.det xalc.rep xalc.vbdet xalc.vbrep xalc.gdetp tankp tankn
echo "peak gap sink_detector sink_replica gate_replica gate_detector gate_swing" > detector.txt
let failed = 0
foreach peak 0 0.64 0.8 0.96 1.2
  alterparam amplitude = $peak
  reset
  tran 5p 120n 0 10p
  let gapwave = v(xalc.det) - v(xalc.rep)
  let tankwave = v(tankp) - v(tankn)
  let gap = -1
  let sinkdet = -1
  let sinkrep = -1
  let swing = -1
  meas tran gap avg gapwave from=100n to=120n
  meas tran sinkdet avg v(xalc.det) from=100n to=120n
  meas tran sinkrep avg v(xalc.rep) from=100n to=120n
  meas tran swing pp tankwave from=100n to=120n
  let gateswing = -1
  meas tran gateswing pp v(xalc.gdetp) from=100n to=120n
  let gatedet = -1
  let gaterep = -1
  meas tran gatedet avg v(xalc.vbdet) from=100n to=120n
  meas tran gaterep avg v(xalc.vbrep) from=100n to=120n
  if sinkdet > 0 & sinkrep > 0 & swing >= 0 & gatedet > 0 & gaterep > 0 & gateswing >= 0
    echo "$peak $&gap $&sinkdet $&sinkrep $&gaterep $&gatedet $&gateswing" >> detector.txt
  else
    let failed = failed + 1
  end
end
if failed > 0
  echo "detector: $&failed cases not measured"
end
.endc
.end
