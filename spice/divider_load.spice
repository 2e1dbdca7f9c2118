.subckt divider_load clkp clkn vdd vss
* clock pair of each cml latch of the first divider stage, 4/0.15 um, two per side
xm1 d1 clkp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 clkn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d3 clkn t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 d4 clkp t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch loads and tails stand in for the rest of the divider
xr1 vdd d1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xr2 vdd d2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xr3 vdd d3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xr4 vdd d4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrt1 t1 vss vss sky130_fd_pr__res_high_po w=1.41 l=10
xrt2 t2 vss vss sky130_fd_pr__res_high_po w=1.41 l=10

* input wiring, 20 fF a side
cwp clkp vss 20f
cwn clkn vss 20f
.ends
