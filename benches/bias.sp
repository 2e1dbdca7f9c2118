tail headroom at the enable current, and the varactor taps
.param supply={vdd} qcoil=6
.include spice/coil.spice
.include spice/vco_core.spice
.include spice/vco_tail.spice
.include spice/vco_alc.spice

* the loop's enable stays low so that its preset holds vsteer, while the tail is enabled
iref iref 0 20u
riref iref 0 10meg
vsupply supply 0 {supply}
rsupply supply vdd 0.2
rtailen vdd tailen 1k
rloopen 0 loopen 1k
xtail vdd 0 iref tailen vsteer tail ibn vco_tail
xalc tankp tankn loopen vsteer ibn vdd 0 vtap0 vtap1 vtap2 vco_alc
xcore tail tankp tankn 0 vco_core
xcoil tankp tankn 0 coil qcoil={qcoil}

* tap decoupling as in the tuning network
xcvtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.control
set num_threads=1
op
let vsd = v(vdd) - v(xtail.drain)
let satfix = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let satsteer = @m.xtail.xmheld.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let enable_ma = abs(@m.xtail.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]) * 1000
let saturation = abs(satfix)
if abs(satsteer) > saturation
  let saturation = abs(satsteer)
end
let headroom = vsd - saturation
echo "tail_headroom_v = $&headroom"
echo "enable_current_ma = $&enable_ma"

* taps against their tt levels; the preset vectors stay if the operating point failed
compose tap_target values 0.62 0.70 1.40
let taps = tap_target * 0 - 1
let taps[0] = v(vtap0)
let taps[1] = v(vtap1)
let taps[2] = v(vtap2)
if taps[0] > 0 & taps[0] < taps[1] & taps[1] < taps[2] & taps[2] < v(vdd)
  let tap_error = 1000 * vecmax(abs(taps - tap_target))
  let tap0 = taps[0]
  let tap1 = taps[1]
  let tap2 = taps[2]
  echo "vtap0_v = $&tap0"
  echo "vtap1_v = $&tap1"
  echo "vtap2_v = $&tap2"
  echo "tap_error_mv = $&tap_error"
else
  echo "bias: taps not measured or out of order"
end

* mirror copies at both ends of the supply range, as a share of their mean
alterparam supply = 1.62
reset
op
let ibn_low = @m.xtail.xnibn.msky130_fd_pr__nfet_01v8[id]
let fix_low = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[id]
let supply_low = v(vdd)
let mirror_vds = v(vdd) - v(vtap2)
alterparam supply = 1.98
reset
op
let ibn_high = @m.xtail.xnibn.msky130_fd_pr__nfet_01v8[id]
let fix_high = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[id]
let ibn_spread = 100 * abs(ibn_high - op2.ibn_low) / abs(ibn_high + op2.ibn_low)
let fix_spread = 100 * abs(fix_high - op2.fix_low) / abs(fix_high + op2.fix_low)
echo "ibn_spread_pct = $&ibn_spread"
echo "fix_spread_pct = $&fix_spread"

* the top tap's mirror at the low supply, read only from an operating point that reached 1.62 V
if abs(op2.supply_low - 1.62) < 0.01 & op2.mirror_vds > 0
  let tap_vds = op2.mirror_vds
  echo "tap_mirror_vds_v = $&tap_vds"
else
  echo "bias: no operating point at 1.62 V for the tap mirror"
end
.endc
.end
