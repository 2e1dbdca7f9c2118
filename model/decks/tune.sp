* tuning network admittance over code and control
.param supply={vdd} code=0
vsupply vdd 0 {supply}

vb0 b0 0 {supply*(code-2*floor(code/2))}
vb1 b1 0 {supply*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {supply*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {supply*floor(code/8)}
vcontrol vctrl 0 0.9
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vco_tune

* differential drive about a common mode that the mims block
vcm cm 0 0.5
vdrivep tankp cm dc 0 ac 0.5
vdriven cm tankn dc 0 ac 0.5

.control
set num_threads=1
let code = 0
while code <= 15
  alterparam code = $&code
  reset
  let k = 0
  while k < @POINTS@
    let control = @START@ + k * @STEP@
    alter vcontrol dc = $&control
    ac lin 1 @FREQUENCY@ @FREQUENCY@
    let y = -i(vdrivep)
    let c = real(imag(y) / (2 * pi * @FREQUENCY@))
    let g = real(real(y))
    let ratio = real(mag(v(xdut.gatep))) / 0.5
    echo "tune $&code $&control $&c $&g $&ratio" >> tune.txt
    destroy
    let k = k + 1
  end
  let code = code + 1
end
.endc
.end
