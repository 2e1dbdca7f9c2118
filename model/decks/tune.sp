* tuning network admittance over code and control, and each varactor group's own c-v; the taps are held
* by sources at the levels that the loop block's string gives at this corner
.param supply={vdd} code=0
vsupply vdd 0 {supply}

vb0 b0 0 {supply*(code-2*floor(code/2))}
vb1 b1 0 {supply*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {supply*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {supply*floor(code/8)}
vcontrol vctrl 0 0.9
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vtap0 vtap1 vtap2 vco_tune

* differential drive about a common mode that the mims block
vcm cm 0 0.5
vdrivep tankp cm dc 0 ac 0.5
vdriven cm tankn dc 0 ac 0.5

* every operating point of this deck falls back to gmin stepping, so the direct iteration is skipped;
* the figures are the same
.option noopiter

.control
set num_threads=1
op
let taps = vector(3)
let taps[0] = v(biastap0)
let taps[1] = v(biastap1)
let taps[2] = v(biastap2)
set levels = ( $&taps )
echo "taps $levels[1] $levels[2] $levels[3]" >> tune.txt
destroy all
alter vtap0source dc = $levels[1]
alter vtap1source dc = $levels[2]
alter vtap2source dc = $levels[3]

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
    let ratio0 = real(mag(v(xdut.gate0p))) / 0.5
    let ratio1 = real(mag(v(xdut.gate1p))) / 0.5
    let ratio2 = real(mag(v(xdut.gate2p))) / 0.5
    echo "tune $&code $&control $&c $&g $&ratio0 $&ratio1 $&ratio2" >> tune.txt
    destroy
    let k = k + 1
  end
  let code = code + 1
end

* each group alone, at every control of the grid: its tap swept a little either side of its level, as
* its gate swings in the circuit, with its source and drain at vss and its well at that control, so that
* the body's bias is the circuit's; the gate never comes near inverting
alterparam code = 0
reset
foreach group 0 1 2
  let index = $group + 1
  let k = 0
  while k < @POINTS@
    let control = @START@ + k * @STEP@
    alter vcontrol dc = $&control
    let j = 0
    while j < @LOCAL_POINTS@
      let delta = -@LOCAL_SPAN@ + j * @LOCAL_STEP@
      let level = $levels[$&index] + delta
      alter vtap{$group}source dc = $&level
      ac lin 1 @FREQUENCY@ @FREQUENCY@
      let c = real(imag(-i(vdrivep)) / (2 * pi * @FREQUENCY@))
      echo "group $group $&control $&delta $&c" >> tune.txt
      destroy
      let j = j + 1
    end
    let k = k + 1
  end
  alter vtap{$group}source dc = $levels[$&index]
end
.endc
.end
