amplitude loop response to reference steps
.param supply={vdd} qcoil=6 code=8 control=0.9
.include benches/fixture.spice

* 20 uA, stepped to 16 uA at 300 ns and back at 550 ns with 2 ns edges
iref iref 0 pwl(0 20u 300n 20u 302n 16u 550n 16u 552n 20u)
riref iref 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn
tran 2p 800n 0 4p
wrdata alc_step.txt v(tankp)-v(tankn)
.endc
.end
