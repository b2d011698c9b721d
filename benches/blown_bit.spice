* blown fuse of the array benches: the poly strip is replaced by a bench resistor, 5 kohm unless the instance gives r

.subckt blown_bit bl wl vss r=5k
rblown bl fuse {r}
* select device and capacitor, copies of those in fuse_bit
xsel fuse wl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcap bl fuse sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends blown_bit
