set-point reference, loop gain of its amplifier
.param supply={vdd}
.include spice/vco_alc.spice

vsupply supply 0 {supply}
rsupply supply vdd 0.2

* the amplifier's tail bias, 20 uA into a diode as in vco_tail
ibias vdd ibn 20u
xnbias ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop broken at both amplifier inputs; dc through the inductors, a differential test signal through the caps
xref vbrep vbdet nodea nodeb ampa ampb ibn vdd 0 vtap0 vtap1 vtap2 vco_alc_ref
lbreaka nodea ampa 1g
lbreakb nodeb ampb 1g
cinjecta ampa injecta 1
cinjectb ampb injectb 1
vinjecta injecta 0 dc 0 ac 0.5 180
vinjectb injectb 0 dc 0 ac 0.5

* the string's caps as in vco_alc
xcset vbrep vbdet sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbias vbdet 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tap decoupling as in the tuning network
xcvtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcvtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.control
set num_threads=1
save nodea nodeb ampa ampb
ac dec 20 10 1g

* the returned difference against the injected one, positive at low frequency for negative feedback
let loop = -(v(nodeb) - v(nodea)) / (v(ampb) - v(ampa))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let unity = -1
let phase_unity = -1000
let gain_low = -1000
meas ac unity when magnitude=0 fall=1
meas ac phase_unity find phase when magnitude=0 fall=1
meas ac gain_low find magnitude at=100
if unity > 0 & phase_unity > -999 & gain_low > -999
  let margin = 180 + phase_unity
  let unity_mhz = unity / 1e6
  echo "reference_loop_gain_db = $&gain_low"
  echo "reference_unity_mhz = $&unity_mhz"
  echo "reference_phase_margin_deg = $&margin"
else
  echo "reference_loop: no unity-gain crossing measured"
end
.endc
.end
