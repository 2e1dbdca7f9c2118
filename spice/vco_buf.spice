.subckt vco_buf tankp tankn outp outn ibn en vdd vss
* input coupling, about ten times the pair's gate
xccp tankp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn tankn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias near 0.9 V from a 36 uA divider, cut at its foot while en is low
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=24
xrbot gbias gfoot vss sky130_fd_pr__res_high_po w=0.35 l=24
xnfoot gfoot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgp gbias gatep vss sky130_fd_pr__res_high_po w=0.35 l=49
xrgn gbias gaten vss sky130_fd_pr__res_high_po w=0.35 l=49

* cml pair, fully steered by the 0.8 V tank swing
xmp outn gatep source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmn outp gaten source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* loads, 500 ohm for 0.5 V differential peak at 1 mA
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.6
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.6

* tail, 50 times ibn; switch in the drain and an rc on the gate keep the enable kick off ibn
xnen source en sw vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrtail ibn gtail vss sky130_fd_pr__res_high_po w=0.35 l=49
xctail gtail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xntail sw gtail vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
.ends
