.subckt vco_tail vdd vss iref en vsteer tail ibn
* reference diode, one unit at 20 uA
* l 2 in the diode and its mirrors holds each copy within 1.5% between 1.62 and 1.98 V
xmdio iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias filter, corner near 110 kHz; the caps sit on vdd so supply ripple is common to gate and source
xrf iref gfix vss sky130_fd_pr__res_high_po w=0.35 l=99
xcf1 gfix vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcf2 gfix vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* fixed part, 72.5 units for 1.45 mA, 29% of the 5 mA nominal, so that in the highest band at q 8 the loop
* keeps authority at ff and -40 C; two devices, since one of 1160 um has no model bin
xmfix0 drain gfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=2 nf=100 ad=84.1 as=85.8 pd=604 ps=616
xmfix1 drain gfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=2 nf=100 ad=84.1 as=85.8 pd=604 ps=616

* steered part, 50 times its diode
xmsteer drain gsteer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=700 l=0.5 nf=100 ad=101.5 as=103.5 pd=729 ps=743.6
xmsdio gsteer gsteer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* vsteer transconductor, wide so that 150 uA, 7.5 mA steered, needs vsteer below 0.9 V
xnsteer gsteer vsteer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* enable switch in the drain, so that the gates keep their bias and caps while disabled; l 0.5 because
* at l 0.35 it leaked 0.25 mA at ff_hot while off
xmsw tail enb drain drain sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* 10 uA trickle while disabled holds the core just on, so the tank, the core's gate bias and its
* common-mode tap sit near their running levels and enable steps the varactor coupling by under 0.1 V
xmtrk trickle gfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtrks tail en trickle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable inverter
xmie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnie enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos bias for the loop and the buffer, 20 uA, long devices for matching
xmibn ibn iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnibn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcibn ibn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
