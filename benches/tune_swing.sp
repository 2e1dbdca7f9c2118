tuning network capacitance over vctrl with the tank swing
.param supply={vdd} amplitude=0.96 vcm=0.55

vsupply supply 0 {supply}
rsupply supply vdd 0.2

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
* a 2.44 GHz differential sine of the given peak through 2 ohm a side
.subckt swing_point tankp tankn vdd b0 b1 b2 b3 control=0.9 amplitude=0.96 vcm=0.55
xdut tankp tankn vctrl b0 b1 b2 b3 vdd 0 vco_tune
vcontrol controlsrc 0 {control}
rcontrol controlsrc vctrl 1k
vdrivep drivep 0 sin({vcm} {amplitude/2} 2.44g)
vdriven driven 0 sin({vcm} {-amplitude/2} 2.44g)
rdrivep drivep tankp 2
rdriven driven tankn 2
.ends

xpoint0 tp0 tn0 vdd b0 b1 b2 b3 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xpoint1 tp1 tn1 vdd b0 b1 b2 b3 swing_point control=0.3 amplitude={amplitude} vcm={vcm}
xpoint2 tp2 tn2 vdd b0 b1 b2 b3 swing_point control=0.4 amplitude={amplitude} vcm={vcm}
xpoint3 tp3 tn3 vdd b0 b1 b2 b3 swing_point control=0.5 amplitude={amplitude} vcm={vcm}
xpoint4 tp4 tn4 vdd b0 b1 b2 b3 swing_point control=0.6 amplitude={amplitude} vcm={vcm}
xpoint5 tp5 tn5 vdd b0 b1 b2 b3 swing_point control=0.7 amplitude={amplitude} vcm={vcm}
xpoint6 tp6 tn6 vdd b0 b1 b2 b3 swing_point control=0.8 amplitude={amplitude} vcm={vcm}
xpoint7 tp7 tn7 vdd b0 b1 b2 b3 swing_point control=0.9 amplitude={amplitude} vcm={vcm}
xpoint8 tp8 tn8 vdd b0 b1 b2 b3 swing_point control=1.0 amplitude={amplitude} vcm={vcm}
xpoint9 tp9 tn9 vdd b0 b1 b2 b3 swing_point control=1.1 amplitude={amplitude} vcm={vcm}
xpoint10 tp10 tn10 vdd b0 b1 b2 b3 swing_point control=1.2 amplitude={amplitude} vcm={vcm}
xpoint11 tp11 tn11 vdd b0 b1 b2 b3 swing_point control=1.3 amplitude={amplitude} vcm={vcm}
xpoint12 tp12 tn12 vdd b0 b1 b2 b3 swing_point control=1.4 amplitude={amplitude} vcm={vcm}
xpoint13 tp13 tn13 vdd b0 b1 b2 b3 swing_point control=1.5 amplitude={amplitude} vcm={vcm}
xpoint14 tp14 tn14 vdd b0 b1 b2 b3 swing_point control=1.6 amplitude={amplitude} vcm={vcm}

* one code step at each end of the range
xc15low tpc15low tnc15low vdd h0 h1 h2 h3 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xc15high tpc15high tnc15high vdd h0 h1 h2 h3 swing_point control=1.6 amplitude={amplitude} vcm={vcm}
xc14low tpc14low tnc14low vdd b0 h1 h2 h3 swing_point control=0.2 amplitude={amplitude} vcm={vcm}
xc1high tpc1high tnc1high vdd h0 b1 b2 b3 swing_point control=1.6 amplitude={amplitude} vcm={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 15 cycles, of which the last 12 are kept
tran 4p 6.2n 1.3n 4p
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
.endc
.end
