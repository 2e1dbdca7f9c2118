tuning at one code and control, whole circuit from enable, read as the freq bench reads it
.param supply={vdd} qcoil=6 code=8 control=0.9 t_enable=1n
.csparam setting={control}
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice
.include benches/tank_mode.spice

iref iref 0 20u
riref iref 0 10meg

* the freq bench's solver, since the sweep is held against it
.option klu

.control
set num_threads=1
save tankp tankn
tran 4p 282n 0 8p
let vd = v(tankp) - v(tankn)

* 50 cycles from 250 ns after enable, once the core's gate bias and the tank's common mode have settled
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=251n
meas tran t2 when vd=0 rise=51 td=251n
let f = 0
if t1 > 0 & t2 > t1
  let f = 50 / (t2 - t1)
end
let f_ghz = f / 1e9
if f > tank_mode_low & f < tank_mode_high
  echo "control f_hz" > sweep.txt
  echo "$&setting $&f" >> sweep.txt
  echo "f_ghz = $&f_ghz"
else
  echo "sweep: no steady oscillation in the tank mode through 50 cycles"
end
.endc
.end
