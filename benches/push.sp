supply pushing near 2.44 GHz
.param supply=1.75 qcoil=6 code=8 control=0.9 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save tankp tankn

* the same settled point at 1.75 V and 1.85 V
let failed = 0
foreach volts 1.75 1.85
  alterparam supply = $volts
  reset
  tran 4p 156n 0 8p
  let vd = v(tankp) - v(tankn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=130n
  meas tran t2 when vd=0 rise=51 td=130n
  if t1 > 0 & t2 > t1
    let f = 50 / (t2 - t1) / 1e6
  else
    let failed = failed + 1
  end
end

if failed = 0
  let pushing = abs(tran2.f - tran1.f) / 0.1
  let f_mhz = tran1.f
  echo "f_mhz = $&f_mhz"
  echo "mhz_per_v = $&pushing"
else
  echo "push: $&failed supplies gave no steady oscillation"
end
.endc
.end
