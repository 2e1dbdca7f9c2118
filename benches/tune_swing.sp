tuning network capacitance over vctrl with the tank swing
.param supply={vdd} amplitude=0.96 vcm=0.55

vsupply supply 0 {supply}
rsupply supply vdd 0.2
.include benches/taps.spice

* bits low (b) and high (h) through 1k
vbits bitsrc 0 0
rb0 bitsrc b0 1k
rb1 bitsrc b1 1k
rb2 bitsrc b2 1k
rb3 bitsrc b3 1k
vhigh highsrc 0 {supply}
rh0 highsrc h0 1k
rh1 highsrc h1 1k
rh2 highsrc h2 1k
rh3 highsrc h3 1k

* one tuning network at each control from 0.2 to 1.6 V in 0.1 V steps, each driven by
* a 2.44 GHz differential sine of the given peak through 2 ohm a side; step is a common-mode
* step at 2 ns, as the tank's common mode moves at enable
.subckt swing_point tankp tankn vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 control=0.9 amplitude=0.96 vcm=0.55 step=0
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vtap0 vtap1 vtap2 vco_tune
vcontrol controlsrc 0 {control}
rcontrol controlsrc vctrl 1k
vstep stepsource 0 pulse(0 {step} 2n 100p 100p 1 2)
vdrivep drivep stepsource sin({vcm} {amplitude/2} 2.44g)
vdriven driven stepsource sin({vcm} {-amplitude/2} 2.44g)
rdrivep drivep tankp 2
rdriven driven tankn 2
.ends

xpoint0 tp0 tn0 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xpoint1 tp1 tn1 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.3 amplitude={amplitude} vcm={vcm}
xpoint2 tp2 tn2 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.4 amplitude={amplitude} vcm={vcm}
xpoint3 tp3 tn3 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.5 amplitude={amplitude} vcm={vcm}
xpoint4 tp4 tn4 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.6 amplitude={amplitude} vcm={vcm}
xpoint5 tp5 tn5 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.7 amplitude={amplitude} vcm={vcm}
xpoint6 tp6 tn6 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.8 amplitude={amplitude} vcm={vcm}
xpoint7 tp7 tn7 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0.9 amplitude={amplitude} vcm={vcm}
xpoint8 tp8 tn8 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.0 amplitude={amplitude} vcm={vcm}
xpoint9 tp9 tn9 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.1 amplitude={amplitude} vcm={vcm}
xpoint10 tp10 tn10 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.2 amplitude={amplitude} vcm={vcm}
xpoint11 tp11 tn11 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.3 amplitude={amplitude} vcm={vcm}
xpoint12 tp12 tn12 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.4 amplitude={amplitude} vcm={vcm}
xpoint13 tp13 tn13 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.5 amplitude={amplitude} vcm={vcm}
xpoint14 tp14 tn14 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.6 amplitude={amplitude} vcm={vcm}

* one code step at each end of the range
xc15low tpc15low tnc15low vdd h0 h1 h2 h3 vtap0 vtap1 vtap2 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xc15high tpc15high tnc15high vdd h0 h1 h2 h3 vtap0 vtap1 vtap2 swing_point control=1.6 amplitude={amplitude} vcm={vcm}
xc14low tpc14low tnc14low vdd b0 h1 h2 h3 vtap0 vtap1 vtap2 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xc1high tpc1high tnc1high vdd h0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=1.6 amplitude={amplitude} vcm={vcm}

* the control at its rails for the device voltages, code 0 with its units off and code 15 with
* them on; the step lifts the gates toward the top of the range and drops them toward the bottom
xrail0 tprail0 tnrail0 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control=0 amplitude={amplitude} vcm={vcm} step=0.1
xrail1 tprail1 tnrail1 vdd h0 h1 h2 h3 vtap0 vtap1 vtap2 swing_point control={supply} amplitude={amplitude} vcm={vcm} step=-0.1
xrail2 tprail2 tnrail2 vdd h0 h1 h2 h3 vtap0 vtap1 vtap2 swing_point control=0 amplitude={amplitude} vcm={vcm} step=0.1
xrail3 tprail3 tnrail3 vdd b0 b1 b2 b3 vtap0 vtap1 vtap2 swing_point control={supply} amplitude={amplitude} vcm={vcm} step=-0.1

* ground as a node, for the stress pairs
rground groundref 0 1

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 15 cycles, of which the last 12 are kept; no frequency is read, and the fundamental over whole cycles
* at 8 ps steps is within 0.1% of 4 ps ones
tran 4p 6.2n 1.3n 8p
let k = 0
set names = ( )
while k <= 14
  let vd{$&k} = v(tp{$&k}) - v(tn{$&k})
  let ip{$&k} = -i(v.xpoint{$&k}.vdrivep)
  set names = ( $names vd{$&k} ip{$&k} )
  let k = k + 1
end
foreach point c15low c15high c14low c1high
  let vd{$point} = v(tp{$point}) - v(tn{$point})
  let ip{$point} = -i(v.x{$point}.vdrivep)
  set names = ( $names vd{$point} ip{$point} )
end
wrdata tune_swing.txt $names

* every terminal pair that carries the swing or holds a static level, at the control's rails
echo "case code control first second peak_max peak_min settled_max settled_min" > tune_stress.txt
set codes = ( 0 15 15 0 )
set controls = ( 0 vdd 0 vdd )
foreach rail 0 1 2 3
  let index = $rail + 1
  set first = ( tprail{$rail} tnrail{$rail} )
  set second = ( tnrail{$rail} groundref )
  foreach group 0 1 2
    foreach side p n
      set first = ( $first xrail{$rail}.xdut.gate{$group}{$side} xrail{$rail}.xdut.gate{$group}{$side} )
      set second = ( $second xrail{$rail}.vctrl groundref )
    end
  end
  foreach bit 0 1 2 3
    set first = ( $first xrail{$rail}.xdut.p{$bit}_0 xrail{$rail}.xdut.p{$bit}_0 xrail{$rail}.xdut.n{$bit}_0 xrail{$rail}.xdut.p{$bit}_0 xrail{$rail}.xdut.n{$bit}_0 xrail{$rail}.xdut.b{$bit}_gate )
    set second = ( $second xrail{$rail}.xdut.n{$bit}_0 xrail{$rail}.xdut.b{$bit}_gate xrail{$rail}.xdut.b{$bit}_gate groundref groundref groundref )
  end
  let j = 1
  while j <= $#first
    let pair = v($first[$&j]) - v($second[$&j])
    let high = -99
    let low = 99
    let settledhigh = -99
    let settledlow = 99
    meas tran high max pair
    meas tran low min pair
    meas tran settledhigh max pair from=2.5n
    meas tran settledlow min pair from=2.5n
    echo "rail$rail $codes[$&index] $controls[$&index] $first[$&j] $second[$&j] $&high $&low $&settledhigh $&settledlow" >> tune_stress.txt
    let j = j + 1
  end
end
.endc
.end
