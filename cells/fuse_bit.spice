.subckt fuse_bit bl wl vss
* 0.4 um strip of 7.1 squares gives about 400 ohm at tt, the narrowest width that stays clear of the minimum poly rule
XR1 bl fuse sky130_fd_pr__res_generic_po w=0.4 l=2.85
* W=16 L=0.15 in four fingers keeps the on-resistance under 100 ohm at every corner at a 0.1 V bitline
XM1 fuse wl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends fuse_bit
