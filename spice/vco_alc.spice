.subckt vco_alc tankp tankn en vsteer ibn vdd vss
* local pmos bias, 20 uA from ibn
xnref pbias ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* set point string: 20 uA through res_high_po, replica gates at the top, detector gates one set point lower
xmset vbrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrset vbrep vbdet vss sky130_fd_pr__res_high_po w=0.35 l=12.3
xrbias vbdet vss vss sky130_fd_pr__res_high_po w=0.35 l=38

* the tank's common-mode step at enable reaches the string through the coupling caps; these keep the set point steady
xcset vbrep vbdet sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbias vbdet vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* detector, wide followers stay in weak inversion at the peaks; 0.4 pF coupling is ten times their gate
xccp tankp gdetp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn tankn gdetn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrgp vbdet gdetp vss sky130_fd_pr__res_high_po w=0.35 l=49
xrgn vbdet gdetn vss sky130_fd_pr__res_high_po w=0.35 l=49
xmdp vdd gdetp det vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmdn vdd gdetn det vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xchd det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnsd det ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica, the same pair, sink and hold cap with its gates at the bias alone
* its gate feeds copy the detector's, so that a move of the string reaches both pairs alike
xcrp grepp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcrn grepn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrrp vbrep grepp vss sky130_fd_pr__res_high_po w=0.35 l=49
xrrn vbrep grepn vss sky130_fd_pr__res_high_po w=0.35 l=49
xmrp vdd grepp rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrn vdd grepn rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xchr rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnsr rep ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota tail, 20 uA, cut in its drain while en is low
xmota otasw pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmotasw otatail enb otasw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos pair, degenerated to about 70 uS so that 2.8 pF gives 5 MHz and 7 V/us
xmin1 pmirror rep src1 otatail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmin2 vsteer det src2 otatail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrdg1 otatail src1 vss sky130_fd_pr__res_high_po w=0.35 l=9
xrdg2 otatail src2 vss sky130_fd_pr__res_high_po w=0.35 l=9

* nmos mirror load
xnm1 pmirror pmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2 vsteer pmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop compensation on vsteer; the 5k series resistor places a zero for phase margin at ff_hot, and is
* kept small because at enable the ota slews with its whole tail current, stepping vsteer by i x r
xcc vsteer comp sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xrcomp comp vss vss sky130_fd_pr__res_high_po w=0.35 l=4.5

* preset: a diode copy of the vsteer transconductor at 7.5 uA, about 0.37 mA steered, holds vsteer
* while en is low; set so that the ota's slew after enable does not overshoot the highest band at q 8
xmpre0 vpreset pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnpre0 vpreset vpreset vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnpre vsteer enb vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre vsteer en vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable inverter
xmie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
