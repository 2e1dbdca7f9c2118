core negative differential conductance at 2.44 GHz with 2.3 mA of tail
.param supply={vdd}
.include spice/vco_core.spice

vsupply supply 0 {supply}
rsupply supply vdd 0.2

* tail: 2.3 mA with a mirror's output resistance, through a pfet the size of the tail's enable switch
itail vdd feed 2.3m
rfeed vdd feed 100k
rswitch 0 switchgate 1k
xswitch switched switchgate feed feed sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
vsense switched tail 0

xdut tail tankp tankn 0 vco_core

* dc path across the tank in place of the coil, far above the core's admittance at 2.44 GHz
lshuntp tankp mid 1u
lshuntn tankn mid 1u

* differential test current
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
save tankp tankn tail vsense#branch
ac lin 1 2.44g 2.44g
let z = v(tankp) - v(tankn)
if mag(z) > 0
  let gneg_ms = -real(1 / z) * 1000
  let cdiff_ff = imag(1 / z) / (2 * pi * 2.44e9) * 1e15
  echo "gneg_ms = $&gneg_ms"
  echo "cdiff_ff = $&cdiff_ff"
else
  echo "core_gm: no tank impedance at 2.44 GHz"
end

* bias point the ac run linearised about
op
let tail_ma = vsense#branch * 1000
let tail_v = v(tail)
echo "tail_ma = $&tail_ma"
echo "tail_v = $&tail_v"
.endc
.end
