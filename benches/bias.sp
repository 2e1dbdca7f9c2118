tail headroom at the enable current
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
xalc tankp tankn loopen vsteer ibn vdd 0 vco_alc
xcore tail tankp tankn 0 vco_core
xcoil tankp tankn 0 coil qcoil={qcoil}

.control
set num_threads=1
op
let vsd = v(vdd) - v(xtail.drain)
let satfix = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let satsteer = @m.xtail.xmsteer.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let enable_ma = abs(@m.xtail.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]) * 1000
let saturation = abs(satfix)
if abs(satsteer) > saturation
  let saturation = abs(satsteer)
end
let headroom = vsd - saturation
echo "tail_headroom_v = $&headroom"
echo "enable_current_ma = $&enable_ma"

* mirror copies at both ends of the supply range, as a share of their mean
alterparam supply = 1.62
reset
op
let ibn_low = @m.xtail.xnibn.msky130_fd_pr__nfet_01v8[id]
let fix_low = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[id]
alterparam supply = 1.98
reset
op
let ibn_high = @m.xtail.xnibn.msky130_fd_pr__nfet_01v8[id]
let fix_high = @m.xtail.xmfix0.msky130_fd_pr__pfet_01v8_lvt[id]
let ibn_spread = 100 * abs(ibn_high - op2.ibn_low) / abs(ibn_high + op2.ibn_low)
let fix_spread = 100 * abs(fix_high - op2.fix_low) / abs(fix_high + op2.fix_low)
echo "ibn_spread_pct = $&ibn_spread"
echo "fix_spread_pct = $&fix_spread"
.endc
.end
