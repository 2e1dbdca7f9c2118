* each varactor group's gate response to a small-signal control over modulation frequency, at the
* operating code and control, with the taps at the levels that the loop block's string gives
.param supply={vdd} code=@CODE@ control=@OPERATING_CONTROL@
vsupply vdd 0 {supply}

vb0 b0 0 {supply*(code-2*floor(code/2))}
vb1 b1 0 {supply*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {supply*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {supply*floor(code/8)}
vcontrol vctrl 0 dc {control} ac 1
xdut cm cm vctrl b0 b1 b2 b3 vdd 0 biastap0 biastap1 biastap2 vco_tune

* the tank's common mode, which the coil and the core hold at modulation frequencies
vcm cm 0 0.5

.control
set num_threads=1
ac dec 10 1e3 1e8
let f = real(frequency)
let k = 0
while k < length(f)
  let at = f[k]
  let r0 = real(v(xdut.gate0p)[k])
  let i0 = imag(v(xdut.gate0p)[k])
  let r1 = real(v(xdut.gate1p)[k])
  let i1 = imag(v(xdut.gate1p)[k])
  let r2 = real(v(xdut.gate2p)[k])
  let i2 = imag(v(xdut.gate2p)[k])
  echo "modulation $&at $&r0 $&i0 $&r1 $&i1 $&r2 $&i2" >> tune_modulation.txt
  let k = k + 1
end
.endc
.end
