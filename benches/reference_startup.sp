set-point reference started by a supply ramp, with en low
.param supply={vdd}
.include spice/vco_tail.spice
.include spice/vco_alc.spice

* both supplies ramp from 0 over 1 us; vco_alc has its own, so that its standby current is read alone
vsupply supply 0 pwl(0 0 1u {supply})
rsupply supply vdd 0.2
valc alcsupply 0 pwl(0 0 1u {supply})
ralc alcsupply alcvdd 0.2

* iref ramps with the supply; the tank nodes rest on 1k
iref iref 0 pwl(0 0 1u 20u)
riref iref 0 10meg
ren 0 en 1k
xtail vdd 0 iref en vsteer tail ibn vco_tail
rtail tail 0 200
xalc tankp tankn en vsteer ibn alcvdd 0 vtap0 vtap1 vtap2 vco_alc

* tap decoupling as in the tuning network
xcvtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

rtankp tankp 0 1k
rtankn tankn 0 1k

.control
set num_threads=1
save xalc.vbrep xalc.vbdet valc#branch
tran 2n 6u

* final value over the last 0.5 us, then the last time the set point left its 1% band
let setpoint = v(xalc.vbrep) - v(xalc.vbdet)
let final = -1
let standby = 1
meas tran final avg setpoint from=5.5u to=6u
meas tran standby avg valc#branch from=5.5u to=6u
if final > 0 & standby < 0
  let error = abs(setpoint / final - 1)
  let settle = -1
  meas tran settle when error=0.01 fall=last
  let standby_ua = -standby * 1e6
  echo "reference_set_point_v = $&final"
  echo "alc_standby_ua = $&standby_ua"
  if settle > 0
    let settle_us = settle * 1e6
    echo "reference_settle_us = $&settle_us"
  else
    echo "reference_startup: the set point never settled within 1%"
  end
else
  echo "reference_startup: no final set point or supply current measured"
end
.endc
.end
