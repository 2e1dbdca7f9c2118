.subckt vco_core tail tankp tankn vss
* lvt pmos pair, l 0.35 is the shortest lvt pfet; well on tail keeps vsg free of body effect
xmp1 tankp tankn tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
xmp2 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4

* lvt nmos pair, gates ac-coupled so that vgs no longer adds to the stack
xmn1 tankp gatep vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmn2 tankn gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* coupling caps, ten times the nmos gate so the swing is not divided down
xcc1 tankn gatep sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc2 tankp gaten sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* common-mode tap, 10k a side loads the tank by under 1%, and the divider current shifts cm by only 40 mV
xrcm1 tankp cm vss sky130_fd_pr__res_high_po w=0.35 l=9
xrcm2 tankn cm vss sky130_fd_pr__res_high_po w=0.35 l=9

* nmos gate bias sits 0.45 vsg above the common mode, so it tracks the pmos across corners
xrtop tail bias vss sky130_fd_pr__res_high_po w=0.35 l=54
xrshift bias cm vss sky130_fd_pr__res_high_po w=0.35 l=44

* gate feeds, 20k with the coupling cap settles the bias within about 15 ns of enable
xrg1 bias gatep vss sky130_fd_pr__res_high_po w=0.35 l=19
xrg2 bias gaten vss sky130_fd_pr__res_high_po w=0.35 l=19
.ends
