tuning over the control in 0.1 V steps at one code, whole circuit from enable
.param supply={vdd} qcoil=6 code=8 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice

iref iref 0 20u
riref iref 0 10meg

* control from 0.2 V, up by 0.1 V every 40 ns from 270 ns to 1.6 V, through 1k with 1 ns ramps; the
* varactor gates keep their bias, so each step settles through the wells in a few ns
vcontrol controlsrc 0 pwl(0 0.2 270n 0.2 271n 0.3 310n 0.3 311n 0.4 350n 0.4 351n 0.5 390n 0.5 391n 0.6 430n 0.6 431n 0.7 470n 0.7 471n 0.8 510n 0.8 511n 0.9 550n 0.9 551n 1.0 590n 1.0 591n 1.1 630n 1.1 631n 1.2 670n 1.2 671n 1.3 710n 1.3 711n 1.4 750n 1.4 751n 1.5 790n 1.5 791n 1.6)
rcontrol controlsrc vctrl 1k

.control
set num_threads=1
save tankp tankn
tran 4p 830n 0 8p
let vd = v(tankp) - v(tankn)
echo "control f_hz" > sweep.txt
let k = 0
let failed = 0
while k <= 14
  let start = 258n + 40n * k
  let control = 0.2 + 0.1 * k
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=$&start
  meas tran t2 when vd=0 rise=21 td=$&start
  if t1 > 0 & t2 > t1 & t2 < start + 12n
    let f = 20 / (t2 - t1)
    echo "$&control $&f" >> sweep.txt
  else
    let failed = failed + 1
  end
  let k = k + 1
end
echo "sweep_failures = $&failed"
.endc
.end
