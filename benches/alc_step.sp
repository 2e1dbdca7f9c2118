amplitude loop response to a step of the tank's loss
.param supply={vdd} qcoil=6 code=8 control=0.9 t_enable=1n
.include benches/fixture.spice
.include benches/bits.spice
.include benches/control.spice

iref iref 0 20u
riref iref 0 10meg

* about 1.5 kOhm across the tank, ten times its parallel resistance, switched in at 250 ns and out at 450 ns
xrlossp tankp lossp 0 sky130_fd_pr__res_high_po w=1.41 l=3.4
xrlossn lossn tankn 0 sky130_fd_pr__res_high_po w=1.41 l=3.4
xnloss lossp lossgate lossn 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vloss losssrc 0 pwl(0 0 250n 0 250.1n {supply} 450n {supply} 450.1n 0)
rloss losssrc lossgate 1k

* sparse solver klu, for speed
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn
* 12 ps steps sample each cycle's peak within 0.4%, which the envelope's nine-cycle average reduces
tran 4p 650n 0 12p
wrdata alc_step.txt v(tankp)-v(tankn)
.endc
.end
