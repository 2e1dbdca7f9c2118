startup from enable at the two ends of the tuning range
.param supply={vdd} qcoil=6 code=15 control=0.2 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

* cascoded 20 uA reference
iref iref 0 20u
riref iref 0 10meg

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn

* lowest band, where the tank loss is highest
* 12 ps steps sample each cycle's peak within 0.4%, which the final value's mean over 50 ns halves
tran 4p 250n 0 12p
wrdata startup_low.txt v(tankp)-v(tankn)

* highest band
alterparam code=0
alterparam control=1.6
reset
tran 4p 250n 0 12p
wrdata startup_high.txt v(tankp)-v(tankn)
.endc
.end
