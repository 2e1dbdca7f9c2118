whole circuit from enable at the centre code, then a second code loaded through the control logic
.param supply={vdd} qcoil=6 control=0.9 t_enable=1n
.include benches/fixture.spice
.include benches/control.spice
.include build/ctrl/vco_ctrl.spice

iref iref 0 20u
riref iref 0 10meg

* the control logic's synthesised cells drive the bits; reset holds code 8 from power-up to 50 ns,
* and code 7 waits on b_in for load, high across the clock edge at 1 us
* four 16 MHz clock periods around the load, rising at 875, 937.5, 1000 and 1062.5 ns, through 1k with
* 100 ps edges; the clock is held low elsewhere, which keeps the frequency readings free of its edges
vclk clksrc 0 pwl(0 0 875n 0 875.1n {supply} 906.25n {supply} 906.35n 0 937.5n 0 937.6n {supply}
+ 968.75n {supply} 968.85n 0 1000n 0 1000.1n {supply} 1031.25n {supply} 1031.35n 0 1062.5n 0 1062.6n {supply}
+ 1093.75n {supply} 1093.85n 0)
rclk clksrc clk 1k
vreset resetsrc 0 pwl(0 0 50n 0 50.1n {supply})
rreset resetsrc reset_n 1k
vload loadsrc 0 pwl(0 0 970n 0 970.1n {supply} 1030n {supply} 1030.1n 0)
rload loadsrc load 1k
vbin0 bin0src 0 {supply}
vbin1 bin1src 0 {supply}
vbin2 bin2src 0 {supply}
vbin3 bin3src 0 0
rbin0 bin0src b_in0 1k
rbin1 bin1src b_in1 1k
rbin2 bin2src b_in2 1k
rbin3 bin3src b_in3 1k
* the logic has its own supply, as the divider has, so that the power counts the ip alone
vlogic logicsrc 0 {supply}
rlogic logicsrc vlogic 0.2
xctrl clk reset_n load b_in0 b_in1 b_in2 b_in3 b0 b1 b2 b3 vlogic 0 vco_ctrl

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
save tankp tankn outp outn b0 b1 b2 b3
* to 1 us at code 8, so that the frequency at 250 ns can be held against the one at 1 us, then
* 400 ns for the band switch, whose bias string recovers in about that time, and 20 ns to read code 7
* 16 ps steps read every frequency 0.36% below 8 ps ones at tt, q 6, the same at each reading
* of a run
tran 4p 1.425u 0 16p
let vd = v(tankp) - v(tankn)
let vdiv = v(outp) - v(outn)
let code = (v(b0) gt 0.9) + 2 * (v(b1) gt 0.9) + 4 * (v(b2) gt 0.9) + 8 * (v(b3) gt 0.9)

* a failed meas keeps its old value, so each starts from a mark
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let vmax = -1
let vmin = 1
let first = -1
let second = -1
meas tran t1 when vd=0 rise=1 td=251n
meas tran t2 when vd=0 rise=51 td=251n
meas tran t3 when vd=0 rise=1 td=975n
meas tran t4 when vd=0 rise=51 td=975n
meas tran t5 when vd=0 rise=1 td=1.4u
meas tran t6 when vd=0 rise=41 td=1.4u
meas tran vmax max vdiv from=950n to=1u
meas tran vmin min vdiv from=950n to=1u
meas tran first find code at=990n
meas tran second find code at=1.05u
if t1 > 0 & t2 > t1 & t3 > t2 & t4 > t3 & t5 > t4 & t6 > t5 & vmax > vmin
  let f_early = 50 / (t2 - t1) / 1e9
  let f = 50 / (t4 - t3) / 1e9
  let f_loaded = 40 / (t6 - t5) / 1e9
  let settle = abs(f - f_early) / f * 100
  let step = (f_loaded / f - 1) * 100
  let vdiv_peak = (vmax - vmin) / 2
  echo "f_ghz = $&f"
  echo "f_250ns_ghz = $&f_early"
  echo "settle_pct = $&settle"
  echo "vdiv_v = $&vdiv_peak"
  echo "code_before = $&first"
  echo "code_after = $&second"
  echo "f_loaded_ghz = $&f_loaded"
  echo "load_step_pct = $&step"
else
  echo "top: no steady oscillation at the divider"
end
.endc
.end
