.subckt sense_channel bl wr rel sae vclamp vcasp pbias nbias en dout done vdd vss

* the bitline wire, about 0.15 pF, is an estimate placed with the array in its benches, not here

* fuse side
xclampfuse bl gafuse dsfuse vclamp vcasp pbias nbias rel en vdd vss fvf_clamp
xmirrorfuse gafuse dsfuse cdfuse cgfuse snf vdd vss boost_mirror
xampfuse dsfuse cdfuse cgfuse nbias en vdd vss boost_amp

* reference side
xclampref rl garef dsref vclamp vcasp pbias nbias rel en vdd vss fvf_clamp
xmirrorref garef dsref cdref cgref snr vdd vss boost_mirror
xampref dsref cdref cgref nbias en vdd vss boost_amp
xreference rl wr vss ref_branch
* stands in for the bitline wire and the 16 select junctions, so both legs settle alike
XC1 rl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sense-node loads
* 64 kohm puts the sense nodes near 1.0 V at the trip current, 0.69 um wide to keep their capacitance small
XR1 snf loadfuse vss sky130_fd_pr__res_high_po w=0.69 l=133.9
XR2 snr loadref vss sky130_fd_pr__res_high_po w=0.69 l=133.9
* standard devices that break the LVT copy paths in power-down; 4 um adds about 0.3% to the load
XM1 loadfuse en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM2 loadref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* latch
xlatch snr snf sae dout done vdd vss sense_latch
.ends sense_channel
