whole circuit from enable at the centre code
.param supply={vdd} qcoil=6 code=8 control=0.9
.include benches/fixture.spice

iref iref 0 20u
riref iref 0 10meg

.control
set num_threads=1
save tankp tankn outp outn
* 200 ns from enable, so that the slowest start (ss_cold, t90 near 120 ns) has settled
tran 2p 200n 0 4p
let vd = v(tankp) - v(tankn)
let vdiv = v(outp) - v(outn)

* a failed meas keeps its old value, so each starts from a mark
let t1 = -1
let t2 = -1
let vmax = -1
let vmin = 1
meas tran t1 when vd=0 rise=1 td=175n
meas tran t2 when vd=0 rise=51 td=175n
meas tran vmax max vdiv from=180n to=200n
meas tran vmin min vdiv from=180n to=200n
if t1 > 0 & t2 > t1 & vmax > vmin
  let f = 50 / (t2 - t1) / 1e9
  let vdiv_peak = (vmax - vmin) / 2
  echo "f_ghz = $&f"
  echo "vdiv_v = $&vdiv_peak"
else
  echo "top: no steady oscillation at the divider"
end
.endc
.end
