vco_tune differential capacitance and q at 2.44 ghz
.include spice/vco_tune.spice
.include benches/taps.spice

.param supply={vdd}
.param vcm=0.75
.param rbit=1k
.param rcontrol=1k
.param rbias=10meg

vsupply vdd 0 {supply}

.subckt tune_point vdd vtap0 vtap1 vtap2 code=0 control=0.9
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vtap0 vtap1 vtap2 vco_tune

* static bits
vb0 b0_level 0 {supply*(code-2*floor(code/2))}
vb1 b1_level 0 {supply*(floor(code/2)-2*floor(code/4))}
vb2 b2_level 0 {supply*(floor(code/4)-2*floor(code/8))}
vb3 b3_level 0 {supply*floor(code/8)}
rb0 b0_level b0 {rbit}
rb1 b1_level b1 {rbit}
rb2 b2_level b2 {rbit}
rb3 b3_level b3 {rbit}

vcontrol control_level 0 {control}
rcontrol control_level vctrl {rcontrol}

* tank common mode
vcm cm 0 {vcm}
rbiasp cm tankp {rbias}
rbiasn cm tankn {rbias}

* differential drive, floating so the common mode stays at vcm
vdrive drivep driven dc 0 ac 1
rdrivep drivep tankp 50
rdriven driven tankn 50
.ends

xcode0_low vdd vtap0 vtap1 vtap2 tune_point code=0 control=0.2
xcode0_mid vdd vtap0 vtap1 vtap2 tune_point code=0 control=0.9
xcode0_high vdd vtap0 vtap1 vtap2 tune_point code=0 control=1.6
xcode1_mid vdd vtap0 vtap1 vtap2 tune_point code=1 control=0.9
xcode8_mid vdd vtap0 vtap1 vtap2 tune_point code=8 control=0.9
xcode15_low vdd vtap0 vtap1 vtap2 tune_point code=15 control=0.2
xcode15_high vdd vtap0 vtap1 vtap2 tune_point code=15 control=1.6

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9

* admittance seen between tankp and tankn
let omega = 2*pi*2.44e9
let y0l = -i(v.xcode0_low.vdrive)/(v(xcode0_low.tankp)-v(xcode0_low.tankn))
let y0m = -i(v.xcode0_mid.vdrive)/(v(xcode0_mid.tankp)-v(xcode0_mid.tankn))
let y0h = -i(v.xcode0_high.vdrive)/(v(xcode0_high.tankp)-v(xcode0_high.tankn))
let y1m = -i(v.xcode1_mid.vdrive)/(v(xcode1_mid.tankp)-v(xcode1_mid.tankn))
let y8m = -i(v.xcode8_mid.vdrive)/(v(xcode8_mid.tankp)-v(xcode8_mid.tankn))
let y15l = -i(v.xcode15_low.vdrive)/(v(xcode15_low.tankp)-v(xcode15_low.tankn))
let y15h = -i(v.xcode15_high.vdrive)/(v(xcode15_high.tankp)-v(xcode15_high.tankn))

* capacitances in ff
let c_min = real(imag(y0h)/omega*1e15)
let c_max = real(imag(y15l)/omega*1e15)
let lsb = real(imag(y1m-y0m)/omega*1e15)
let msb = real(imag(y8m-y0m)/omega*1e15)
let range0 = real(imag(y0l-y0h)/omega*1e15)
let range15 = real(imag(y15l-y15h)/omega*1e15)
compose ranges values $&range0 $&range15
let var_range = vecmin(ranges)

let q0l = real(imag(y0l)/real(y0l))
let q0h = real(imag(y0h)/real(y0h))
let q15l = real(imag(y15l)/real(y15l))
let q15h = real(imag(y15h)/real(y15h))
compose q values $&q0l $&q0h $&q15l $&q15h
let q_min = vecmin(q)

* print only what was computed
if c_min gt 0
  echo "c_min_ff = $&c_min"
end
if c_max gt 0
  echo "c_max_ff = $&c_max"
end
if lsb gt 0
  echo "lsb_ff = $&lsb"
  if var_range gt 0
    let var_range_lsb = var_range/lsb
    echo "var_range_lsb = $&var_range_lsb"
  end
end
if msb gt 0
  echo "msb_ff = $&msb"
end
if q_min gt 0
  echo "q_min = $&q_min"
end
.endc

.end
