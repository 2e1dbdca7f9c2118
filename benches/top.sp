whole circuit from enable at the centre code
.param supply={vdd} qcoil=6 code=8 control=0.9 t_enable=1n
.include benches/fixture.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save tankp tankn outp outn
* to 1 us, so that the frequency at 250 ns can be held against the one at 1 us
tran 4p 1u 0 8p
let vd = v(tankp) - v(tankn)
let vdiv = v(outp) - v(outn)

* a failed meas keeps its old value, so each starts from a mark
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let vmax = -1
let vmin = 1
meas tran t1 when vd=0 rise=1 td=251n
meas tran t2 when vd=0 rise=51 td=251n
meas tran t3 when vd=0 rise=1 td=975n
meas tran t4 when vd=0 rise=51 td=975n
meas tran vmax max vdiv from=950n to=1u
meas tran vmin min vdiv from=950n to=1u
if t1 > 0 & t2 > t1 & t3 > t2 & t4 > t3 & vmax > vmin
  let f_early = 50 / (t2 - t1) / 1e9
  let f = 50 / (t4 - t3) / 1e9
  let settle = abs(f - f_early) / f * 100
  let vdiv_peak = (vmax - vmin) / 2
  echo "f_ghz = $&f"
  echo "f_250ns_ghz = $&f_early"
  echo "settle_pct = $&settle"
  echo "vdiv_v = $&vdiv_peak"
else
  echo "top: no steady oscillation at the divider"
end
.endc
.end
