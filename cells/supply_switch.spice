.subckt supply_switch en vddmf vddmr vdd vss

* mirror supply switches
* standard devices that break every LVT path of a leg in power-down; shunt and copy share one, so its drop cancels in the copy ratio
* W=64 keeps the drop near 20 mV at the 290 uA of an intact cell at ss
XM1 vddmf enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
XM2 vddmr enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1

* drives the 0.2 pF of the two switch gates within a few ns
XM3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM4 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends supply_switch
