supply current with enable low
.param supply={vdd} qcoil=6 code=8 control=0.9 t_enable=1
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save vsupply#branch

* the operating point can fall back to a transient one, so the current is read from a transient
tran 100p 400n 0 1n
let current = 1
meas tran current avg vsupply#branch from=300n to=400n
if current < 0
  let standby = -current * 1e6
  echo "standby_ua = $&standby"
else
  echo "standby: no supply current measured"
end
.endc
.end
