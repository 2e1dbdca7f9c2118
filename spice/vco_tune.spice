.subckt vco_tune tankp tankn vctrl b0 b1 b2 b3 vdd vss
* bit drivers, minimum size since the bits are static and the gates sit at a differential ground
* the buffers' high level is vgate, 4.3% under vdd, so that an on switch's gate less its channel stays under
* the supply while the channel carries up to 35 mV of the tank's current and of the start-up transient
xinv0n b0_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p b0_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf0n b0_gate b0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0p b0_gate b0_bar vgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xinv1n b1_bar b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p b1_bar b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1n b1_gate b1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p b1_gate b1_bar vgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xinv2n b2_bar b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p b2_bar b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n b2_gate b2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p b2_gate b2_bar vgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xinv3n b3_bar b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf3n b3_gate b3_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3p b3_gate b3_bar vgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit levels, vmid when the bit is off and vss when it is on
* an off switch biased at vdd saw its drain swing 0.4 V past the supply, so it sits at mid-supply instead
xlvp0 vmid b0_bar b0_level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvn0 b0_level b0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp1 vmid b1_bar b1_level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvn1 b1_level b1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp2 vmid b2_bar b2_level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvn2 b2_level b2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp3 vmid b3_bar b3_level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvn3 b3_level b3_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0, one unit
* 8 um mims give a 57 fF step over the off switch's 9 fF
* the bottom plate (c1) faces the tank, so its parasitic stays off the switch node
* 40 um switch is about 19 ohm, for a q near 50 when on
* 80k bias to the bit's level, which is vmid when off, so the swing rides on mid-supply
* 13 um mim on the switch gate, five times its channel, holds the gate against the tank's common mode
xcp0_0 p0_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn0_0 n0_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw0_0 p0_0 b0_gate n0_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg0_0 b0_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp0_0 p0_0 b0_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn0_0 n0_0 b0_level vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 1, two units
xcp1_0 p1_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn1_0 n1_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw1_0 p1_0 b1_gate n1_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg1_0 b1_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp1_0 p1_0 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn1_0 n1_0 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp1_1 p1_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn1_1 n1_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw1_1 p1_1 b1_gate n1_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg1_1 b1_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp1_1 p1_1 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn1_1 n1_1 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 2, four units
xcp2_0 p2_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_0 n2_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_0 p2_0 b2_gate n2_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg2_0 b2_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp2_0 p2_0 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn2_0 n2_0 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp2_1 p2_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_1 n2_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_1 p2_1 b2_gate n2_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg2_1 b2_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp2_1 p2_1 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn2_1 n2_1 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp2_2 p2_2 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_2 n2_2 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_2 p2_2 b2_gate n2_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg2_2 b2_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp2_2 p2_2 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn2_2 n2_2 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp2_3 p2_3 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_3 n2_3 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_3 p2_3 b2_gate n2_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg2_3 b2_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp2_3 p2_3 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn2_3 n2_3 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=80

* bit 3, eight units
xcp3_0 p3_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_0 n3_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_0 p3_0 b3_gate n3_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_0 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_0 p3_0 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_0 n3_0 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_1 p3_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_1 n3_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_1 p3_1 b3_gate n3_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_1 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_1 p3_1 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_1 n3_1 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_2 p3_2 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_2 n3_2 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_2 p3_2 b3_gate n3_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_2 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_2 p3_2 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_2 n3_2 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_3 p3_3 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_3 n3_3 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_3 p3_3 b3_gate n3_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_3 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_3 p3_3 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_3 n3_3 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_4 p3_4 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_4 n3_4 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_4 p3_4 b3_gate n3_4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_4 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_4 p3_4 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_4 n3_4 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_5 p3_5 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_5 n3_5 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_5 p3_5 b3_gate n3_5 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_5 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_5 p3_5 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_5 n3_5 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_6 p3_6 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_6 n3_6 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_6 p3_6 b3_gate n3_6 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_6 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_6 p3_6 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_6 n3_6 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

xcp3_7 p3_7 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_7 n3_7 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_7 p3_7 b3_gate n3_7 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcg3_7 b3_gate vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrp3_7 p3_7 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80
xrn3_7 n3_7 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=80

* varactor coupling, two 26 um mims a side are 5.2 times the varactor's 0.52 pF
xccp0 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccp1 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccn0 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccn1 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* varactor pair, twelve 10/0.5 devices a side for 1.7 bank steps of range at ff, 1.98 V, -40 C
* the model's body resistance is per device, so each device needs its own well tap in layout
xvarp0 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp1 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp2 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp3 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp4 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp5 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp6 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp7 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp8 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp9 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp10 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarp11 vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

xvarn0 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn1 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn2 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn3 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn4 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn5 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn6 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn7 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn8 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn9 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn10 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvarn11 vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* varactor gate bias
* 150k feeds set a 330 khz corner with the coupling mims, and above it kvco falls by up to 15%
xrgp gatep vbias vss sky130_fd_pr__res_high_po w=0.35 l=150
xrgn gaten vbias vss sky130_fd_pr__res_high_po w=0.35 l=150

* bias string, about 8 uA; its first 10 um tap the bit buffers' high level vgate
* vbias at 0.87 vdd keeps the gate to well peak under 1.95 V at 1.98 V and 0.2 V of control, and
* leaves the troughs short of inversion at 1.62 V and 125 C; no fixed fraction reaches both with margin
xrtap vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=10
xrtop vgate vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xrmid vbias vmid vss sky130_fd_pr__res_high_po w=0.35 l=85
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=115

* fixed padding, 0.81 pF, cut from 1.04 pF once the drawn network's own wiring was extracted; it places
* code 8 at 0.9 V near 2.40 GHz at tt and leaves about 2% to each band edge at ff_hot and ss_cold
xpad0 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xpad1 tankn tankp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
.ends
