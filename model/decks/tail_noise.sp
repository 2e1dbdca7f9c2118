* tail current's noise into the core near the carrier's offset and at twice the carrier, with the
* amplitude loop's own devices in it
.param supply={vdd} steer=0.9 balance=0
vsupply supply 0 {supply}
rsupply supply vdd 0.2
iref iref 0 20u
riref iref 0 10meg
ven en 0 {supply}

* vsteer keeps its level at d.c. alone, so the loop is open only at d.c.; en has been high for longer
* than the hold, so the steered part's bulk follows its diode through the slow follower and the ota
* trims the rest
xtail vdd 0 iref en vsteer tail ibn vco_tail
lsteer vsteer steerlevel 1G
vsteer steerlevel 0 dc {steer}

* the loop block with its ota's detector input brought out, balanced by a source in series at its
* operating point
xalc tankp tankn en vsteer ibn vdd 0 vtap0 vtap1 vtap2 detector balanced vco_alc_balanced
vbalance balanced detector dc {balance} ac 1
xloadtap0 vtap0 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xloadtap1 vtap1 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xloadtap2 vtap2 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xbuf tankp tankn outp outn ibn en vdd 0 vco_buf
xdivider outp outn vdivider 0 divider_load
vdivider vdivider 0 {supply}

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

* the ota's output current nulled at that vsteer
dc vbalance -0.8 0.8 0.005
let output = i(vsteer)
let balance_op = -10
meas dc balance_op when output=0
if balance_op > -1
  alter vbalance dc = $&balance_op
  echo "tail_balance $&balance_op" >> tail_noise.txt
end
op
let current = i(vammeter)
echo "tail_current $&current" >> tail_noise.txt
destroy all
noise v(sensed) vbalance dec 1 1e4 1e7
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
noise v(sensed) vbalance lin 1 @DOUBLE@ @DOUBLE@
setplot noise1
let sv = real(onoise_spectrum)^2
echo "tail_noise_double $&sv" >> tail_noise.txt

* the tail's response to the ota's input, for the loop's gain once held
destroy all
ac dec 10 10 1e7
let response = v(sensed)
let f = real(frequency)
let k = 0
while k < length(f)
  let offset = f[k]
  let in_phase = real(response[k])
  let quadrature = imag(response[k])
  echo "loop_response $&offset $&in_phase $&quadrature" >> tail_noise.txt
  let k = k + 1
end
.endc
.end
