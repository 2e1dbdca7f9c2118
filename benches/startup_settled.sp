start-up from enable in the lowest band, read against the swing settled 2.5 us on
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
* 12 ps steps as in startup; the settled swing is the mean over 2.0 to 2.5 us, after the hold and the
* trim that follows it
tran 4p 2.5u 0 12p
wrdata startup_settled.txt v(tankp)-v(tankn)
.endc
.end
