coil differential impedance at 2.44 GHz
.param qcoil=6
.include spice/coil.spice

xcoil tankp tankn 0 coil qcoil={qcoil}

* opposite drives through 50 ohm, so the centre of the coil is a virtual ground
vp drivep 0 dc 0 ac 0.5
vn driven 0 dc 0 ac 0.5 180
rp drivep tankp 50
rn driven tankn 50

* carries qcoil into the control block
vqcoil qcoilref 0 dc {qcoil}

.control
set num_threads=1
ac lin 11 2.39g 2.49g

let zdiff = (v(tankp) - v(tankn)) / (-i(vp))
let qdiff = imag(zdiff) / real(zdiff)
let ldiff = imag(zdiff) / (2 * pi * frequency) * 1e9
meas ac coil_q find qdiff at=2.44g
meas ac coil_l find ldiff at=2.44g

* print only what the measures produced
if length(coil_q) > 0
  let qcoil_set = @vqcoil[dc]
  let q_error = 100 * (coil_q - qcoil_set) / qcoil_set
  echo "coil_q = $&coil_q"
  echo "coil_q_error_pct = $&q_error"
end
if length(coil_l) > 0
  echo "coil_l_nh = $&coil_l"
end
.endc

.end
