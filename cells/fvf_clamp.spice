.subckt fvf_clamp x ga ds vclamp vcasp vlim pbias nbias rel kick en vdd vss

* clamp device
* 12 um2 for the clamp pair's share of the trip spread; W/L 48 for gm at ib1, which speeds the clamp loop and keeps x from dipping while ga slews
XM1 ga vclamp x vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* ib1 into ga
* two units of the pbias reference, 20 uA
XM2 ga pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM3 ga pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ga pull-up between reads
* 8 um at minimum length lifts the 2 pF of ga within about 2 ns at ss
XM4 ga rel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* shunt cascode
* three units, as in the vcasp replica at 60 uA; LVT because a standard pfet needs 1.3 V gate drive at ss, -40 C
* drains straight on x: a switch between them and x would hold a node near vdd in power-down and dump it onto the bitline at wake
XM5 ds vcasp x vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XM6 ds vcasp x vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XM7 ds vcasp x vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1

* bleed sink
* runs in triode at the 0.1 V bitline, W/L 8 for 30 uA there at nbias; 8 um2 because every gate on nbias slows the wake
XM9 x nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* bitline pull-down in power-down
* 1 um discharges the bitline within a few ns and leaks little in a read
XM10 x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* minimum inverter, it drives one gate
XM11 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM12 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* ga preslew
* pulls ga from vdd to the shunt level of vlim within a few ns at the start of a read, while kick is high; the clamp
* loop alone would slew its 2 pF with only the cell, bleed and ib1 difference, about 20 ns for a blown cell at ss
* LVT with its well on ga, as the replica in bias_gen, so body effect cancels
XM13 ga vlim preslew ga sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* standard device, so the preslew path is open between reads and in power-down
XM14 preslew kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends fvf_clamp
