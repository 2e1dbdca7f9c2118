.subckt vco_alc tankp tankn en vsteer ibn vdd vss vtap0 vtap1 vtap2
* set point and varactor taps, always on; the amplifier's inputs are tied to its branch nodes here
xref vbrep vbdet refa refb refa refb ibn vdd vss vtap0 vtap1 vtap2 vco_alc_ref

* the tank's common-mode step at enable reaches the string through the coupling caps; these keep the set point steady
xcset vbrep vbdet sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbias vbdet vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* local pmos bias, 5 uA from ibn
xnref pbias ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* detector, wide followers stay in weak inversion at the peaks; 0.4 pF coupling is ten times their gate
xccp tankp gdetp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn tankn gdetn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrgp vbdet gdetp vss sky130_fd_pr__res_high_po w=0.35 l=49
xrgn vbdet gdetn vss sky130_fd_pr__res_high_po w=0.35 l=49
xmdp vdd gdetp det vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmdn vdd gdetn det vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xchd det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica, the same pair, sink and hold cap with its gates at the bias alone
* its gate feeds copy the detector's; the caps return to vbdet, not vss, because charging them from
* the set point's own string would hold the set point low for microseconds after power-up
xcrp grepp vbdet sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcrn grepn vbdet sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrrp vbrep grepp vss sky130_fd_pr__res_high_po w=0.35 l=49
xrrn vbrep grepn vss sky130_fd_pr__res_high_po w=0.35 l=49
xmrp vdd grepp rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrn vdd grepn rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xchr rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sinks, about 4.5 uA, long for matching; off while en is low
xnsd sinkdet ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=6.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsr sinkrep ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=6.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnswd det en sinkdet vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnswr rep en sinkrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keepers, about 0.3 uA, always on; while en is low they hold both nodes near their working level,
* which they would otherwise leave by 0.4 V, blinding the detector for 85 ns after enable
xkeepdet det ibn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeeprep rep ibn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ota tail, 20 uA, cut in its drain while en is low
xmota otasw pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmotasw otatail enbd otasw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 2 uA kept on while disabled, so the load mirror is biased when the tail returns and vsteer takes no kick
xmotakeep otatail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* long pmos pair and load, 8/4 and 4/4, for the offset; the load stays small so that it settles fast at enable
xmin1 pmirror rep otatail otatail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin2 vsteer det otatail otatail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos mirror load
xnm1 pmirror pmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2 vsteer pmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop compensation on vsteer; the 5k series resistor places a zero for phase margin at ff_hot, and is
* kept small because at enable the ota slews with its whole tail current, stepping vsteer by i x r
xcc vsteer comp sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xrcomp comp vss vss sky130_fd_pr__res_high_po w=0.35 l=4.5

* preset: a diode copy of the vsteer transconductor at 2.5 uA, about 0.12 mA steered, holds vsteer
* while en is low and through the hold; the core starts on the fixed part, which alone nearly reaches
* the set amplitude in the highest band at q 8
xmpre0 vpreset pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpre0 vpreset vpreset vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnpre vsteer enbd vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre vsteer end vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold: the preset keeps vsteer for about 15 ns after enable, so the ota acts only once the swing it reads has built
xrhold en enslow vss sky130_fd_pr__res_high_po w=0.35 l=90
xchold enslow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmhb enbd enslow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhb enbd enslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhd end enbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhd end enbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt vco_alc_ref vbrep vbdet nodea nodeb ampa ampb ibn vdd vss vtap0 vtap1 vtap2
* mirror of 8/8 units at 0.55 uA: four in each core branch, five into the set-point string, eight into the tap string
* xm3 sets the set point one for one, so the units are long for matching
xm1 nodea gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xm2 nodeb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xm3 vbrep gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 nf=5 ad=6.96 as=6.96 pd=51.48 ps=51.48
* the gate's own mim is gone: the tap mirror's 8 units hold about 10 pF on it, which compensates the
* loop alone, and with the mim the reference took 4.3 to 4.7 us to settle

* v_be branch; every resistor is res_high_po, so that the set point is a ratio of like resistors
xq1 vss vss nodea sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2a nodea vss vss sky130_fd_pr__res_high_po w=0.35 l=580

* delta v_be branch, eight units
* r2a/r1 of 11.0 gives the taps their least spread over corners and supply, just above the zero-tc ratio of
* about 10.6; the resistors are twice their first length so that the units run at 0.55 uA, where the tap
* string's top unit still saturates with 0.2 V across it at 125 C
xr1 nodeb emitter vss sky130_fd_pr__res_high_po w=0.35 l=52.73
xq2a vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
* 5% short of xr2a: with the junctions off the amplifier then sees nodeb below nodea and raises the current
xr2b nodeb vss vss sky130_fd_pr__res_high_po w=0.35 l=550

* set point across r3, the detector's bias below it; r3 places the balance at 0.80 V
xr3 vbrep vbdet vss sky130_fd_pr__res_high_po w=0.35 l=100.78
xr4 vbdet vss vss sky130_fd_pr__res_high_po w=0.35 l=345.42

* varactor taps, about 4.4 uA into a string of like resistors, so that each tap is a resistor ratio
* times a current flat over temperature; the top tap at 1.40 V leaves its mirror 0.22 V at 1.62 V, and
* the units are 12/12 so that their mismatch moves the top tap by about 47 mV at 3 sigma; at 16/16 (35 mV)
* their gates slowed the reference's start-up past 4 us
xmt0 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt1 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt2 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt3 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt4 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt5 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt6 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt7 vtap2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrt2 vtap2 vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=153.65
xrt1 vtap1 vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=17.56
xrt0 vtap0 vss vss sky130_fd_pr__res_high_po w=0.35 l=136.08

* amplifier, lvt nmos pair for an input common mode down to 0.5 V; wide, so that its tail keeps
* its drain-source voltage at 125 C
* the tail is a copy of ibn; a tail mirrored from the reference's own gate would latch with the
* gate at vss, the tail sinking more than the long loads can give
xna amirror ampb atail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xnb gate ampa atail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xpa amirror amirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb gate amirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt atail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: while the v_be node is low the weak pull-up turns xnk on, which pulls the mirror gate down
xpu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns kick nodea vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk gate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
