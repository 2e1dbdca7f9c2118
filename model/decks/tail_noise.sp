* tail current's noise into the core at the operating current, near the carrier's offset and at twice
* the carrier
.param supply={vdd} steer=0.9
vsupply supply 0 {supply}
rsupply supply vdd 0.2
iref iref 0 20u
riref iref 0 10meg
ven en 0 {supply}

* the loop's output held by a source, which leaves the ota's own noise out
xtail vdd 0 iref en vsteer tail ibn vco_tail
vsteer vsteer 0 dc {steer} ac 1

* the tail's current into the core, read as a voltage by a noiseless transresistance
vammeter tail coretail 0
hsense sensed 0 vammeter 1
xcore coretail tankp tankn 0 vco_core
lshuntp tankp mid 1u
lshuntn tankn mid 1u

.control
set num_threads=1
dc vsteer 0 @SUPPLY@ 0.005
let current = i(vammeter)
let largest = vecmax(current)
echo "tail_largest $&largest" >> tail_noise.txt
let steer_op = -1
meas dc steer_op when current=@CURRENT@
if steer_op > 0
  alter vsteer dc = $&steer_op
else
  alter vsteer dc = 0
end
op
let current = i(vammeter)
echo "tail_current $&current" >> tail_noise.txt
noise v(sensed) vsteer dec 1 1e4 1e7
setplot noise1
let sv = real(onoise_spectrum)^2
let f = real(frequency)
let k = 0
while k < length(sv)
  let offset = f[k]
  let density = sv[k]
  echo "tail_noise_offset $&offset $&density" >> tail_noise.txt
  let k = k + 1
end
destroy all
noise v(sensed) vsteer lin 1 @DOUBLE@ @DOUBLE@
setplot noise1
let sv = real(onoise_spectrum)^2
echo "tail_noise_double $&sv" >> tail_noise.txt
.endc
.end
