* core, loop and buffer at the core's bias: their noise across the tank and its admittance
.param supply={vdd} itail=@CURRENT@

* dc path across the tank in place of the coil
lshuntp tankp mid 1u
lshuntn tankn mid 1u
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let ymag = real(mag(1 / (v(tankp) - v(tankn))))
echo "fixed_y $&ymag" >> fixed.txt
noise v(tankp, tankn) itest lin 1 @FREQUENCY@ @FREQUENCY@
setplot noise1
let sv = real(onoise_spectrum)^2
echo "fixed_noise $&sv" >> fixed.txt
.endc
.end
