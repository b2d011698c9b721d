.subckt fuse_bit bl wl vss
* 0.4 um strip of 7.1 squares gives about 400 ohm at tt, the narrowest width that stays clear of the minimum poly rule
XR1 bl fuse sky130_fd_pr__res_generic_po w=0.4 l=2.85
* W=16 L=0.15 in four fingers keeps the on-resistance under 100 ohm at every corner at a 0.1 V bitline
XM1 fuse wl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* about 40 fF across the strip absorbs the charge that the select gate couples into the fuse node at each wordline
* edge, which a blown fuse of high resistance cannot restore. At 4.5 um square an open fuse sees under 0.2 V
XC1 bl fuse sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends fuse_bit
