.subckt sense_channel bl wr rel kick track sae vclamp vcasp vlim pbias nbias en dout done vddmf vddmr snf snr vload vdd vss

* the bitline wire, about 0.15 pF, is an estimate placed with the array in its benches, not here
* vddmf and vddmr are the mirror supplies of the two legs, switched off in power-down by supply_switch outside the cell
* vload is the lower end of both sense loads, tied to vss outside; the mirror bench leaves it open

* fuse side
xclampfuse bl gafuse dsfuse vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorfuse gafuse dsfuse cdfuse cgfuse snf vddmf vdd boost_mirror
xampfuse dsfuse cdfuse cgfuse nbias track en vdd vss boost_amp

* reference side
xclampref rl garef dsref vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorref garef dsref cdref cgref snr vddmr vdd boost_mirror
xampref dsref cdref cgref nbias track en vdd vss boost_amp
xreference rl wr vss ref_branch
* stands in for the bitline wire and the 16 select junctions, so both legs settle alike
XC1 rl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sense-node loads
* 64 kohm puts the sense nodes near 1.0 V at the trip current, 0.69 um wide to keep their capacitance small
XR1 snf vload vss sky130_fd_pr__res_high_po w=0.69 l=133.9
XR2 snr vload vss sky130_fd_pr__res_high_po w=0.69 l=133.9

* latch
xlatch snr snf sae en dout done vdd vss sense_latch
.ends sense_channel
