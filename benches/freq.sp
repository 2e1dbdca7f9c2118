frequency at the corners of the tuning range
.param supply={vdd} qcoil=6 code=15 control=0.2 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice
.include benches/tank_mode.spice

iref iref 0 20u
riref iref 0 10meg

* ground as a node, for the stress pairs
rground groundref 0 1

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
save tankp tankn vctrl groundref xdut.tail xdut.xcore.gatep xdut.xcore.gaten
save xdut.xtune.gate0p xdut.xtune.gate0n xdut.xtune.gate1p xdut.xtune.gate1n xdut.xtune.gate2p xdut.xtune.gate2n
save xdut.xtune.p0_0 xdut.xtune.n0_0 xdut.xtune.b0_gate xdut.xtune.p1_0 xdut.xtune.n1_0 xdut.xtune.b1_gate
save xdut.xtune.p2_0 xdut.xtune.n2_0 xdut.xtune.b2_gate xdut.xtune.p3_0 xdut.xtune.n3_0 xdut.xtune.b3_gate

* terminal pairs of the core devices, the varactors (gate to well and to source and drain) and the first
* unit of each bit
set first = ( tankp tankp tankn tankp tankp xdut.xcore.gatep tankn tankn xdut.xcore.gaten )
set second = ( tankn xdut.tail xdut.tail xdut.xcore.gatep groundref groundref xdut.xcore.gaten groundref groundref )
foreach group 0 1 2
  foreach side p n
    set first = ( $first xdut.xtune.gate{$group}{$side} xdut.xtune.gate{$group}{$side} )
    set second = ( $second vctrl groundref )
  end
end
foreach bit 0 1 2 3
  set first = ( $first xdut.xtune.p{$bit}_0 xdut.xtune.p{$bit}_0 xdut.xtune.n{$bit}_0 xdut.xtune.p{$bit}_0 xdut.xtune.n{$bit}_0 xdut.xtune.b{$bit}_gate )
  set second = ( $second xdut.xtune.n{$bit}_0 xdut.xtune.b{$bit}_gate xdut.xtune.b{$bit}_gate groundref groundref groundref )
end
echo "case code control first second peak_max peak_min settled_max settled_min" > stress.txt

* the band's two ends, code 15 at 0.2 V and code 0 at 1.6 V; the plots tran1 and tran2 keep each case;
* 8 ps steps read the frequency about 0.1% below 4 ps ones
set codes = ( 15 0 )
set controls = ( 0.2 1.6 )
let failed = 0
let k = 1
while k <= 2
  alterparam code = $codes[$&k]
  alterparam control = $controls[$&k]
  reset
  tran 4p 282n 0 8p
  let vd = v(tankp) - v(tankn)

  * 50 cycles from 250 ns after enable, once the core's gate bias and the tank's common mode have settled
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=251n
  meas tran t2 when vd=0 rise=51 td=251n
  if t1 > 0 & t2 > t1
    let f = 50 / (t2 - t1) / 1e9
    if f < tank_mode_low / 1e9 | f > tank_mode_high / 1e9
      echo "freq: case $&k ran at $&f GHz, outside the tank mode"
      let failed = failed + 1
    end
  else
    let failed = failed + 1
  end

  * peak voltage of every pair over the whole run and over the settled window
  let j = 1
  while j <= $#first
    let pair = v($first[$&j]) - v($second[$&j])
    let high = -99
    let low = 99
    let settledhigh = -99
    let settledlow = 99
    meas tran high max pair
    meas tran low min pair
    meas tran settledhigh max pair from=251n
    meas tran settledlow min pair from=251n
    echo "$&k $codes[$&k] $controls[$&k] $first[$&j] $second[$&j] $&high $&low $&settledhigh $&settledlow" >> stress.txt
    let j = j + 1
  end
  let k = k + 1
end

if failed = 0
  let f_low = tran1.f
  let f_high = tran2.f
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
else
  echo "freq: $&failed cases did not oscillate in the tank mode through 50 cycles"
end
.endc
.end
