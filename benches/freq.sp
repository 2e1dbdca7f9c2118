frequency at the corners of the tuning range
.param supply={vdd} qcoil=6 code=15 control=0.2
.include benches/fixture.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save tankp tankn

* codes 14 and 1 give the code step beside each end; the plots tran1 to tran6 keep each case
set codes = ( 15 15 14 0 0 1 )
set controls = ( 0.2 1.6 0.2 1.6 0.2 1.6 )
let failed = 0
let k = 1
while k <= 6
  alterparam code = $codes[$&k]
  alterparam control = $controls[$&k]
  reset
  tran 2p 66n 0 4p
  let vd = v(tankp) - v(tankn)

  * 50 cycles once the loop has taken the swing near its set point; a failed meas keeps its old value
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=40n
  meas tran t2 when vd=0 rise=51 td=40n
  if t1 > 0 & t2 > t1
    let f = 50 / (t2 - t1) / 1e9
  else
    let failed = failed + 1
  end
  let k = k + 1
end

if failed = 0
  let f_low = tran1.f
  let f_low_top = tran2.f
  let f_low_next = tran3.f
  let f_high = tran4.f
  let f_high_bottom = tran5.f
  let f_high_next = tran6.f
  let range_low = (f_low_top - f_low) / (f_low_next - f_low)
  let range_high = (f_high - f_high_bottom) / (f_high - f_high_next)
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "range_steps_low = $&range_low"
  echo "range_steps_high = $&range_high"
else
  echo "freq: $&failed cases did not oscillate through 50 cycles"
end
.endc
.end
