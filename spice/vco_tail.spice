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

* steered part, 50 times its diode: 2 trim fingers on the diode, 98 on gheld, which tracks the diode through
* start-up and follows it only slowly once held, so that the ota's noise reaches the tail through the trim
* fingers alone
xmtrim drain gsteer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmheld drain gheld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=686 l=0.5 nf=98 ad=99.5 as=101.5 pd=715 ps=729
xmsdio gsteer gsteer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* vsteer transconductor, wide so that 150 uA, 7.5 mA steered, needs vsteer below 0.9 V
xnsteer gsteer vsteer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* track switch, closed while en is low and through start-up; its gates move slowly, so the channel
* charge returns to the diode's side
xmtrack gsteer timer gheld vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntrack gsteer track gheld vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold gheld vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* follower, about 3 nA, that keeps gheld on the diode's level with a time constant near 0.1 ms, so the held
* current follows temperature and the switch's junction leakage, while at 1 MHz the ota reaches the tail
* through the trim fingers alone; at 1 nA klu lost convergence at ss and 125 C
xmfin fmirror gsteer ftail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfout gheld gheld ftail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfm1 fmirror fmirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfm2 gheld fmirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmft ftail fbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* its bias, 52 nA from gfix, a fifth of it into the diode and a quarter of that into the follower
xmfb1 fdiv gfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfb1 fdiv fdiv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfb2 fbias fdiv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfb2 fbias fbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold timer: about 0.3 uA from gfix charges the timer cap from enable, so the switch opens near 0.8 us;
* the cap is emptied while en is low
xmtch tsource gfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsw timer enb tsource vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xntd timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xmti track timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnti track timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
