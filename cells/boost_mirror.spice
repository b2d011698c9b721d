.subckt boost_mirror ga ds cd cg out vddm vdd

* shunt device
* sources on the leg's switched supply vddm, bodies on vdd, since both legs share one n-well in the drawn mirror array
* 16 units of 13.5 um2, 216 um2 in all for the mirror's share of the trip spread at 10.9 mV um
* L=2 keeps the units out of weak inversion, where gm/Id would turn that area into 3% of copy error; ga still stays 0.4 V above the bitline at 230 uA
XS1 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS2 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS3 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS4 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS5 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS6 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS7 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS8 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS9 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS10 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS11 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS12 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS13 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS14 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS15 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XS16 ds ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1

* copy device
* four units of the shunt's, so the copy is exactly a quarter of the shunt current
XC1 cd ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XC2 cd ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XC3 cd ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1
XC4 cd ga vddm vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1

* output cascode
* W/L 80 stays saturated with 0.2 V across it at the top of the sense-node swing
* LVT with its well on cd, the least gate drive, so cg stays above the boost pair's tail at slow nfet and -40 C
XM1 out cg cd cd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XM2 out cg cd cd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
.ends boost_mirror
