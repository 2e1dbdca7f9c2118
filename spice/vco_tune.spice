.subckt vco_tune tankp tankn vctrl b0 b1 b2 b3 vdd vss vtap0 vtap1 vtap2
* bit drivers; the bits are static and the gates sit at a differential ground, so the inverters are
* minimum size, while the buffers are 8 um so that a band switch charges the msb's gates from vgate in
* a few ns; the gates carry no decoupling mim, because recharging one from the string after a switch
* took microseconds
* the buffers' high level is vgate, 11% under vdd: an on gate holds no mim, so the tank's common-mode step
* at enable lifts it and vgate by about 0.14 V for 10 ns, and it must still stay under the supply
xinv0n b0_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p b0_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf0n b0_gate b0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf0p b0_gate b0_bar vgate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xinv1n b1_bar b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p b1_bar b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1n b1_gate b1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p b1_gate b1_bar vgate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xinv2n b2_bar b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p b2_bar b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n b2_gate b2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p b2_gate b2_bar vgate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xinv3n b3_bar b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf3n b3_gate b3_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3p b3_gate b3_bar vgate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit levels, vmid when the bit is off and vss when it is on
* an off switch biased at vdd saw its drain swing 0.4 V past the supply, so it sits at mid-supply instead;
* the 2 um pass devices recharge a bit's units from vmid within about 25 ns of a switch
xlvp0 vmid b0_bar b0_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvn0 b0_level b0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp1 vmid b1_bar b1_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvn1 b1_level b1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp2 vmid b2_bar b2_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvn2 b2_level b2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlvp3 vmid b3_bar b3_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvn3 b3_level b3_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0, one unit
* 8 um mims give a 57 fF step over the off switch's 9 fF
* the bottom plate (c1) faces the tank, so its parasitic stays off the switch node
* 40 um switch is about 19 ohm, for a q near 50 when on
* 40k bias to the bit's level, which is vmid when off, so the swing rides on mid-supply; 80k left the unit
* nodes, and with them vgate and vmid, settling for 200 ns after a band switch
xcp0_0 p0_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn0_0 n0_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw0_0 p0_0 b0_gate n0_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp0_0 p0_0 b0_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn0_0 n0_0 b0_level vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 1, two units
xcp1_0 p1_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn1_0 n1_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw1_0 p1_0 b1_gate n1_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp1_0 p1_0 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn1_0 n1_0 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp1_1 p1_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn1_1 n1_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw1_1 p1_1 b1_gate n1_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp1_1 p1_1 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn1_1 n1_1 b1_level vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 2, four units
xcp2_0 p2_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_0 n2_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_0 p2_0 b2_gate n2_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp2_0 p2_0 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn2_0 n2_0 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp2_1 p2_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_1 n2_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_1 p2_1 b2_gate n2_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp2_1 p2_1 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn2_1 n2_1 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp2_2 p2_2 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_2 n2_2 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_2 p2_2 b2_gate n2_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp2_2 p2_2 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn2_2 n2_2 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp2_3 p2_3 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn2_3 n2_3 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw2_3 p2_3 b2_gate n2_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp2_3 p2_3 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn2_3 n2_3 b2_level vss sky130_fd_pr__res_high_po w=0.35 l=40

* bit 3, eight units
xcp3_0 p3_0 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_0 n3_0 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_0 p3_0 b3_gate n3_0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_0 p3_0 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_0 n3_0 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_1 p3_1 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_1 n3_1 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_1 p3_1 b3_gate n3_1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_1 p3_1 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_1 n3_1 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_2 p3_2 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_2 n3_2 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_2 p3_2 b3_gate n3_2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_2 p3_2 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_2 n3_2 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_3 p3_3 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_3 n3_3 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_3 p3_3 b3_gate n3_3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_3 p3_3 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_3 n3_3 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_4 p3_4 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_4 n3_4 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_4 p3_4 b3_gate n3_4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_4 p3_4 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_4 n3_4 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_5 p3_5 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_5 n3_5 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_5 p3_5 b3_gate n3_5 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_5 p3_5 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_5 n3_5 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_6 p3_6 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_6 n3_6 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_6 p3_6 b3_gate n3_6 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_6 p3_6 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_6 n3_6 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

xcp3_7 p3_7 tankp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn3_7 n3_7 tankn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw3_7 p3_7 b3_gate n3_7 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrp3_7 p3_7 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40
xrn3_7 n3_7 b3_level vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactor groups, staggered so that their c-v transitions tile the control range
* each device has its source and drain on vss and its well on vctrl, so its channel cannot invert
* when its gate sits below the control, and its capacitance falls monotonically into depletion
* every group has the same 0.9 pF coupling mim a side; the outer groups have more devices, so they take
* a smaller share of the swing, which keeps their gates under 1.95 V from their wells at the control's rails
* the model's body resistance is per device, so each device needs its own well tap in layout

* group 0, 8 devices a side, gates at vtap0 (0.62 V at tt)
xcc0p gate0p tankp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc0n gate0n tankn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar0p0 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p1 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p2 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p3 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p4 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p5 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p6 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0p7 vss gate0p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n0 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n1 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n2 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n3 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n4 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n5 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n6 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar0n7 vss gate0n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* group 1, 4 devices a side, gates at vtap1 (0.70 V at tt)
xcc1p gate1p tankp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc1n gate1n tankn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar1p0 vss gate1p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1p1 vss gate1p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1p2 vss gate1p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1p3 vss gate1p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1n0 vss gate1n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1n1 vss gate1n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1n2 vss gate1n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar1n3 vss gate1n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* group 2, 12 devices a side, gates at vtap2 (1.40 V at tt)
xcc2p gate2p tankp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc2n gate2n tankn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar2p0 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p1 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p2 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p3 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p4 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p5 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p6 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p7 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p8 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p9 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p10 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2p11 vss gate2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n0 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n1 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n2 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n3 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n4 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n5 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n6 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n7 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n8 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n9 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n10 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xvar2n11 vss gate2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate feeds, about 390k; with the group's 1.2 pF this is a 330 khz corner, above which kvco falls by
* the varactor's share of its coupling
xrf0p gate0p vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=390
xrf0n gate0n vtap0 vss sky130_fd_pr__res_high_po w=0.35 l=390
xrf1p gate1p vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=390
xrf1n gate1n vtap1 vss sky130_fd_pr__res_high_po w=0.35 l=390
xrf2p gate2p vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=390
xrf2n gate2n vtap2 vss sky130_fd_pr__res_high_po w=0.35 l=390

* control decoupling beside the wells, which draw the varactors' charge at twice the carrier
xdctrl0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdctrl1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap decoupling, so that the feeds' kick at enable and the string's noise stay off the gates
xdt0 vtap0 vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xdt1 vtap1 vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xdt2 vtap2 vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* switch bias strings; vgate, about 12 uA so that it recharges the gates within 200 ns of a band switch, is
* the bit buffers' high level, and vmidref, about 1.5 uA on a string of its own so that vgate's dip at a band
* switch stays off it, sets vmid
xrtap vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=17.3
xrgate vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=140.7
xrref vdd vmidref vss sky130_fd_pr__res_high_po w=0.35 l=270
xrrefb vmidref vss vss sky130_fd_pr__res_high_po w=0.35 l=960

* vmid biases the off units near mid-supply through a follower, because a band switch recharges up to
* 30 unit nodes from it at once and the string alone took microseconds to recover; its last few mV settle
* with the follower's gm, so its load draws about 5 uA, which hot crossings with high resistance need
xmidf vdd vmidref vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrmidload vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=120

* fixed padding, 0.75 pF, cut from 0.81 pF once the staggered varactor and the redrawn network were extracted; it places
* code 8 at 0.9 V near 2.40 GHz at tt and leaves about 2% to each band edge at ff_hot and ss_cold
xpad0 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xpad1 tankn tankp sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
.ends
