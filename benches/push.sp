supply pushing at 2.44 GHz
.param supply=1.75 qcoil=6 t_enable=1n
.include benches/carrier.spice
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save tankp tankn

* the same point at 1.75 V and 1.85 V, each read over 50 cycles from 250 ns after enable
let failed = 0
foreach volts 1.75 1.85
  alterparam supply = $volts
  reset
  tran 4p 282n 0 8p
  let vd = v(tankp) - v(tankn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=251n
  meas tran t2 when vd=0 rise=51 td=251n
  if t1 > 0 & t2 > t1
    let f = 50 / (t2 - t1) / 1e6
  else
    let failed = failed + 1
  end
end

* pushing is held at 2.44 GHz only, so a run that lands elsewhere gives no figure
if failed = 0
  let f_mhz = (tran1.f + tran2.f) / 2
  echo "f_mhz = $&f_mhz"
  if f_mhz >= 2435 & f_mhz <= 2445
    let pushing = abs(tran2.f - tran1.f) / 0.1
    echo "mhz_per_v = $&pushing"
  else
    echo "push: ran at $&f_mhz MHz, outside 2435 to 2445 MHz"
  end
else
  echo "push: $&failed supplies gave no steady oscillation"
end
.endc
.end
