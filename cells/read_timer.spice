.subckt read_timer_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nfet, hvt at 0.18 um, since a 0.15 um pfet_01v8 leaks about 0.2 uA/um at ff and 125 C
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ small and 0.18 um long for leakage at ff and 125 C
.ends read_timer_inv

.subckt read_timer_weak a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper, loses to the input pass device
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper, loses to the input pass device
.ends read_timer_weak

.subckt read_timer_slow a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the stage delay
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the stage delay
.ends read_timer_slow

.subckt read_timer_buffer a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ drives up to 0.3 pF of gates and wire (rel, wlen) within 0.5 ns at ss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half the pfet for balanced edges
.ends read_timer_buffer

.subckt read_timer_nand2 a b y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, twice the inverter nfet
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, twice the inverter nfet
.ends read_timer_nand2

.subckt read_timer_nand3 a b c y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPC y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XNA y a upper vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three in series, three times the inverter nfet
XNB upper b lower vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three in series, three times the inverter nfet
XNC lower c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three in series, three times the inverter nfet
.ends read_timer_nand3

.subckt read_timer_nand4 a b c d y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPC y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPD y d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XNA y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four in series, four times the inverter nfet
XNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four in series, four times the inverter nfet
XNC n2 c n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four in series, four times the inverter nfet
XND n3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four in series, four times the inverter nfet
.ends read_timer_nand4

.subckt read_timer_nor2 a b y vdd vss
XPA top a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, twice the inverter pfet
XPB y b top vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, twice the inverter pfet
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
.ends read_timer_nor2

.subckt read_timer_nor3 a b c y vdd vss
XPA upper a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter pfet
XPB lower b upper vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter pfet
XPC y c lower vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter pfet
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
.ends read_timer_nor3

.subckt read_timer_pass a b n p vdd vss
XN a n b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ drives one gate input
XP a p b vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches the nfet drive
.ends read_timer_pass

* reset forces both latches, so q stays low after rst falls in either clock phase
.subckt read_timer_flop d ck rst rstb q vdd vss
XCKB ck ckb vdd vss read_timer_inv
XTM d m1 ckb ck vdd vss read_timer_pass
XGM m1 rstb m2 vdd vss read_timer_nand2
XIM m2 mf vdd vss read_timer_inv
XTMF mf m1 ck ckb vdd vss read_timer_pass
XTS m2 s1 ck ckb vdd vss read_timer_pass
XGS s1 rst q vdd vss read_timer_nor2
XIS q sf vdd vss read_timer_inv
XTSF sf s1 ckb ck vdd vss read_timer_pass
.ends read_timer_flop

* the delay is side squared times 2 fF/um2, times the swing to the detector trip, over 10 uA
.subckt read_timer_ramp start trip nbias vdd vss side=8 pre=1
XSB start startb vdd vss read_timer_inv
XPRE ramp start vdd vdd sky130_fd_pr__pfet_01v8_hvt w={pre} l=0.18 ad={0.29*pre} as={0.29*pre} pd={2*(pre+0.29)} ps={2*(pre+0.29)} nf=1 $ width set per instance, so that its ramp is restored within 2 ns between events at ss, 1.60 V, -40 C
XSW ramp start sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small drop at 10 uA, keeps the mirror off between events
XMIR sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of the bias reference device, 10 uA
XC ramp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ side set per instance for its delay
XDP detect ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trips about one pfet threshold below vdd, so the delay tracks the threshold and not the supply
XDN detect nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about 5 uA load sets the trip point
XDR detect startb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ clears the detector at once when start falls
XB1 detect tripb vdd vss read_timer_inv
XB2 tripb trip vdd vss read_timer_inv
.ends read_timer_ramp

.subckt read_timer clk en rd done0 done1 done2 done3 done4 done5 done6 done7 nbias ck wlen rel kick track sae dvalid vdd vss

* enables
XENB en enb vdd vss read_timer_inv
XENT enb ent vdd vss read_timer_inv

* clock gate
* en sits at the top of both nand stacks, so a running clk moves no charge from vdd while en is low
XCG1 ent clk clkg vdd vss read_timer_nand2
XLT ent latch1 clkg clk vdd vss read_timer_pass
XLI1 latch1 latch2 vdd vss read_timer_inv
XLI2 latch2 latch3 vdd vss read_timer_weak
XLF latch3 latch1 clk clkg vdd vss read_timer_pass
XLO latch2 enlatched vdd vss read_timer_inv
XCG2 enlatched clk ckb vdd vss read_timer_nand2
XCKO ckb ck vdd vss read_timer_buffer

* read start
* a fall of en drops rel at once but resets the read only after this rc, so the wordline falls after ga is back at vdd; the ramps cannot time it, since nbias collapses with en
XODR enb offslow vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, with the capacitor about 3 ns to mid-supply at every corner
XODC offslow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, with the resistor about 3 ns to mid-supply at every corner
XOD1 offslow offd1 vdd vss read_timer_inv
XOD2 offd1 offd2 vdd vss read_timer_inv
XOFF enb offd2 offb vdd vss read_timer_nand2
XRR finb offb runrst vdd vss read_timer_nand2
XRRI runrst runrstb vdd vss read_timer_inv
XRUN rd ck runrst runrstb run vdd vss read_timer_flop
XRUNB run runb vdd vss read_timer_inv

* wordline enable after the decode has settled
XD1 run rund1 vdd vss read_timer_slow
XD2 rund1 rund vdd vss read_timer_slow
XWN run rund wlenb vdd vss read_timer_nand2
XWO wlenb wlen vdd vss read_timer_buffer
XLN run rund endingb ent relb vdd vss read_timer_nand4
XLO2 relb rel vdd vss read_timer_buffer

* ga preslew window
* side 4.3 keeps kick high about 7 ns after rel at ss, 1.60 V, -40 C, long enough for ga to reach the shunt level and short of sae
XRK rel kicktrip nbias vdd vss read_timer_ramp side=4.3 pre=2
XKI kicktrip kicktripb vdd vss read_timer_inv
XKN rel kicktripb kickb vdd vss read_timer_nand2
XKO kickb kick vdd vss read_timer_buffer

* boost loops track
* the boost amplifiers keep the copy drain on ds and cg on their mirror node until ds has risen to its level in the
* read; released at rel, they had to lift cg with ds and slew it back, and the sense nodes rose late
* side 5.6 releases them about 13 ns after rel and 10 ns before sae at ss, 1.60 V, -40 C
XRB rel tracktrip nbias vdd vss read_timer_ramp side=5.6 pre=2
XBN rel tracktrip trackb vdd vss read_timer_nand2
XBO trackb track vdd vss read_timer_buffer

* sense enable from the bias-tracking ramp
* side 8 puts sae about 24 ns after wlen at ss, 1.60 V, -40 C with all eight columns reading; the delay scales with side squared
* pre 3 restores the ramp after a read that the time-out ends only 4 ns before the next one starts
XRS wlen saetrip nbias vdd vss read_timer_ramp side=8 pre=3
XSN saetrip wlen saeb vdd vss read_timer_nand2
XSO saeb sae vdd vss read_timer_buffer

* all done
XAD1 done0 done1 done2 done3 donel vdd vss read_timer_nand4
XAD2 done4 done5 done6 done7 doneh vdd vss read_timer_nand4
XAD3 donel doneh alldone vdd vss read_timer_nor2

* read end, from all done or from the time-out
* a read whose done never arrives is ended by the time-out ramp about 16.5 ns after sae at ss, 1.60 V, -40 C, with dvalid left low, so the next edge with rd high starts from the idle state
XRT sae timeout nbias vdd vss read_timer_ramp side=7.1 pre=3
XE1 alldone timeout ending endingq vdd vss read_timer_nor3
XE2 runb endingq ending vdd vss read_timer_nor2
XE3 ending endingb vdd vss read_timer_inv
* wordline and sae fall about 3 ns after rel, once ga is back at vdd
XRF ending endtrip nbias vdd vss read_timer_ramp side=2.7
XFN ending endtrip finb vdd vss read_timer_nand2

* data valid, cleared a hold time after the next clock edge
XRH ck holdtrip nbias vdd vss read_timer_ramp side=2
XH1 holdtrip hold1 vdd vss read_timer_slow
XH2 hold1 hold2 vdd vss read_timer_slow
XH3 hold2 hold3 vdd vss read_timer_slow
XHN holdtrip hold3 clearb vdd vss read_timer_nand2
XHC clearb ent clear vdd vss read_timer_nand2
XV1 clear validq valid vdd vss read_timer_nor2
XV2 alldone valid validq vdd vss read_timer_nor2
XV3 valid validb vdd vss read_timer_inv
XV4 validb dvalid vdd vss read_timer_inv

.ends read_timer
