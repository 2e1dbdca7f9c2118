* whole circuit at the 2.44 GHz point after the hold, with or without a step of current drawn out of the tail
.param supply={vdd} qcoil=@QCOIL@ t_enable=1n
@CARRIER@
@FIXTURE@
@BITS@
@CONTROL@
iref iref 0 20u
riref iref 0 10meg
istep xdut.tail 0 pwl(0 0 @T_STEP@ 0 @T_RISE@ @STEP@)

* the sparse solver that the whole circuit's other transients use
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn xdut.xtail.track
tran 4p @T_END@ 0 @MAX_STEP@
let held = -1
meas tran held find v(xdut.xtail.track) at=@T_STEP@
echo "held $&held" > @NAME@.txt
wrdata @NAME@_run.txt v(tankp)-v(tankn)
.endc
.end
