.subckt sense_channel bl wr rel kick sae vclamp vcasp vlim pbias nbias en dout done vdd vss

* the bitline wire, about 0.15 pF, is an estimate placed with the array in its benches, not here

* fuse side
xclampfuse bl gafuse dsfuse vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorfuse gafuse dsfuse cdfuse cgfuse snf supplyfuse vss boost_mirror
xampfuse dsfuse cdfuse cgfuse nbias rel en vdd vss boost_amp

* reference side
xclampref rl garef dsref vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorref garef dsref cdref cgref snr supplyref vss boost_mirror
xampref dsref cdref cgref nbias rel en vdd vss boost_amp
xreference rl wr vss ref_branch
* stands in for the bitline wire and the 16 select junctions, so both legs settle alike
XC1 rl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sense-node loads
* 64 kohm puts the sense nodes near 1.0 V at the trip current, 0.69 um wide to keep their capacitance small
XR1 snf vss vss sky130_fd_pr__res_high_po w=0.69 l=133.9
XR2 snr vss vss sky130_fd_pr__res_high_po w=0.69 l=133.9

* mirror supply switches
* standard devices that break every LVT path of a leg in power-down; shunt and copy share one, so its drop cancels in the copy ratio
* W=64 keeps the drop near 20 mV at the 290 uA of an intact cell at ss
XM1 supplyfuse enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
XM2 supplyref enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
* drives the 0.2 pF of the two switch gates within a few ns
XM3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM4 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* latch
xlatch snr snf sae en dout done vdd vss sense_latch
.ends sense_channel
