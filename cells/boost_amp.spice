.subckt boost_amp ds cd cg nbias track en vdd vss

* input pair
* W/L 0.5 gives a large gate drive, so the tail sits low enough for cg to reach 0.5 V at slow nfet and -40 C; 8 um2 for about 1.7 mV offset
XM1 mirror ds tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2 cg cd tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* mirror load
* LVT, W/L 2 so the mirror node sits near cg and the pair sees equal drain voltages; small to keep the mirror pole above 200 MHz
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM4 cg mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* tail
* the nbias reference size, 10 uA
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* compensation
* 0.1 pF on cg sets the loop's crossover near 45 MHz, below the cascode source pole; tied to vdd because cd follows vdd
XC1 cg vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cg pull-up in power-down
* minimum size, it only holds the output cascode off
XM6 cg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* idle state
* between reads nothing drives the copy drain, and with equal inputs the pair's offset alone would send cg to either
* rail; while track is low, between reads and early in a read until ds has risen, the copy drain is tied to ds and cg
* to the mirror node, so every read starts from the same state
* LVT with the well on ds, since a standard pfet is off at ss and -40 C with ds near 0.9 V
XM7 cd track ds ds sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* LVT with the well on cg, for the same reason near 0.8 V
XM8 mirror track cg cg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends boost_amp
