.subckt ref_branch rl wr vss
* 2 kohm trip resistor, 2.85 um wide so that its mismatch is small against the mirror's
XR1 rl mid vss sky130_fd_pr__res_high_po w=2.85 l=16.3
* replica of the fuse_bit select device, so that its on-resistance cancels in the trip point
XM1 mid wr vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends ref_branch
