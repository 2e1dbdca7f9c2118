supply power at steady state
.param supply={vdd} qcoil=6 code=8 control=0.9 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

iref iref 0 20u
riref iref 0 10meg

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
save vsupply#branch tankp tankn
* no frequency is read, so 12 ps steps serve
tran 4p 200n 0 12p

* mean over 40 ns once the amplitude loop has settled; the reference sink is counted
let current = -1
meas tran current avg vsupply#branch from=160n to=200n
if current < 0
  let supply_volts = @vsupply[dc]
  let p = -current * supply_volts * 1000
  echo "p_mw = $&p"
else
  echo "power: no supply current measured"
end
.endc
.end
