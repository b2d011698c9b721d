.subckt wl_driver in wl vdd vss
XP wl in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 0.22 pF of select gates and wire to 90% within 1 ns at ss, hvt at 0.18 um for leakage at ff and 125 C
XN wl in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ a fall of about 1 ns, so the select gates inject less charge into the fuse node of a blown cell than a fast edge would, and the capacitor in fuse_bit takes the rest
.ends wl_driver
