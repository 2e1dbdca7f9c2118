* whole circuit from enable at the band's two ends, frequency read 250 ns on
.param supply={vdd} qcoil=@QCOIL@ code=15 control=0.2 t_enable=1n
@FIXTURE@
@BITS@
@CONTROL@
@TANK_MODE@
iref iref 0 20u
riref iref 0 10meg

* the sparse solver that the freq bench uses for the same two cases
.option klu

.control
set num_threads=1
save tankp tankn
set codes = ( 15 0 )
set controls = ( 0.2 1.6 )
let k = 1
while k <= 2
  alterparam code = $codes[$&k]
  alterparam control = $controls[$&k]
  reset
  tran 4p 262n 0 8p
  let vd = v(tankp) - v(tankn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=251n
  meas tran t2 when vd=0 rise=21 td=251n
  if t1 > 0 & t2 > t1
    let f = 20 / (t2 - t1)
    if f > tank_mode_low & f < tank_mode_high
      echo "transient $codes[$&k] $controls[$&k] $&f" >> transient.txt
    else
      echo "transient: code $codes[$&k] at $controls[$&k] V ran at $&f Hz, outside the tank mode"
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
