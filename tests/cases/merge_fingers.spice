* pair, extracted by Magic
.subckt pair tankp tankn tail vss
X0 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X1 tail tankp tankn tail sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=1.5 ps=8 w=6 l=0.35
X2 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0 ps=0 w=6 l=0.35
X3 tankp tankn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X4 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X5 tankn tankp tail tail sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X6 tankp tankn vss sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X7 tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=21.75 ps=1.5k w=5 l=0.15
X8 tankp cm vss sky130_fd_pr__res_high_po_0p35 l=9
X9 tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
Cw0 tankp tankn 2.69555e-15
Cw1 tankp vss 4.2641e-16
.ends pair
