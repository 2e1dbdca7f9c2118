* tuning network's noise at the operating code and control, at the tank and on each group's varactor gates,
* with the taps from the loop block's string
.param supply={vdd} code=@CODE@ control=@OPERATING_CONTROL@
vsupply vdd 0 {supply}

vb0 b0 0 {supply*(code-2*floor(code/2))}
vb1 b1 0 {supply*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {supply*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {supply*floor(code/8)}
vcontrol vctrl 0 {control}
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 biastap0 biastap1 biastap2 vco_tune

* the coil's dc path, noiseless, and a test current across the tank
vcm cm 0 0.5
lshuntp tankp cm 1u
lshuntn tankn cm 1u
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let ymag = real(mag(1 / (v(tankp) - v(tankn))))
echo "tune_tank_y $&ymag" >> tune_noise.txt
noise v(tankp, tankn) itest lin 1 @FREQUENCY@ @FREQUENCY@
setplot noise1
let sv = real(onoise_spectrum)^2
echo "tune_tank_noise $&sv" >> tune_noise.txt
destroy all
* each gate alone, and the pair's difference, in which the shared tap's noise cancels
foreach group 0 1 2
  foreach probe single pair
    if $probe eq single
      noise v(xdut.gate{$group}p) itest dec 1 1e4 1e7
    else
      noise v(xdut.gate{$group}p, xdut.gate{$group}n) itest dec 1 1e4 1e7
    end
    setplot noise1
    let sv = real(onoise_spectrum)^2
    let f = real(frequency)
    let k = 0
    while k < length(sv)
      let offset = f[k]
      let density = sv[k]
      echo "gate_noise_$probe $group $&offset $&density" >> tune_noise.txt
      let k = k + 1
    end
    destroy all
  end
end
.endc
.end
