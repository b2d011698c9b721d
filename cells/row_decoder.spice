.subckt row_decoder_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nfet, hvt at 0.18 um, since a 0.15 um pfet_01v8 leaks about 0.2 uA/um at ff and 125 C
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ small and 0.18 um long for leakage at ff and 125 C
.ends row_decoder_inv

.subckt row_decoder_buffer a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives four row gates and the predecode wire
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the pfet for balanced edges
.ends row_decoder_buffer

.subckt row_decoder_nand2 a b y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the inverter pfet
XNA y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, twice the inverter nfet
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, twice the inverter nfet
.ends row_decoder_nand2

.subckt row_decoder_nor2 a b y vdd vss
XPA top a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, twice the inverter pfet
XPB y b top vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two in series, twice the inverter pfet
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as the inverter nfet
.ends row_decoder_nor2

.subckt row_decoder_nand3 a b c y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ lifts the driver input within 0.3 ns at ss
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ lifts the driver input within 0.3 ns at ss
XPC y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ lifts the driver input within 0.3 ns at ss
XNA y a upper vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stack of three pulls the driver input down within 0.3 ns at ss
XNB upper b lower vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stack of three pulls the driver input down within 0.3 ns at ss
XNC lower c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stack of three pulls the driver input down within 0.3 ns at ss
.ends row_decoder_nand3

.subckt row_decoder_pass a b n p vdd vss
XN a n b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ drives one gate input
XP a p b vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches the nfet drive
.ends row_decoder_pass

* reset forces both latches, so q stays low after rst falls in either clock phase
.subckt row_decoder_flop d ck ckb rst rstb q vdd vss
XTM d m1 ckb ck vdd vss row_decoder_pass
XGM m1 rstb m2 vdd vss row_decoder_nand2
XIM m2 mf vdd vss row_decoder_inv
XTMF mf m1 ck ckb vdd vss row_decoder_pass
XTS m2 s1 ck ckb vdd vss row_decoder_pass
XGS s1 rst q vdd vss row_decoder_nor2
XIS q sf vdd vss row_decoder_inv
XTSF sf s1 ckb ck vdd vss row_decoder_pass
.ends row_decoder_flop

.subckt row_decoder a0 a1 a2 a3 ck rd en wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrb vdd vss

* clock, reset and load
XCKB ck ckb vdd vss row_decoder_buffer
* the address is held until wlen is low, so a fall of en in a read cannot switch the row under a raised wordline
XRST en wlen reset vdd vss row_decoder_nor2
XRSTB reset resetb vdd vss row_decoder_inv
XRDB rd rdb vdd vss row_decoder_inv

* address registers with hold
XH0A a0 d0 rd rdb vdd vss row_decoder_pass
XH0Q q0 d0 rdb rd vdd vss row_decoder_pass
XR0 d0 ck ckb reset resetb q0 vdd vss row_decoder_flop
XH1A a1 d1 rd rdb vdd vss row_decoder_pass
XH1Q q1 d1 rdb rd vdd vss row_decoder_pass
XR1 d1 ck ckb reset resetb q1 vdd vss row_decoder_flop
XH2A a2 d2 rd rdb vdd vss row_decoder_pass
XH2Q q2 d2 rdb rd vdd vss row_decoder_pass
XR2 d2 ck ckb reset resetb q2 vdd vss row_decoder_flop
XH3A a3 d3 rd rdb vdd vss row_decoder_pass
XH3Q q3 d3 rdb rd vdd vss row_decoder_pass
XR3 d3 ck ckb reset resetb q3 vdd vss row_decoder_flop
XQ0 q0 q0b vdd vss row_decoder_inv
XQ1 q1 q1b vdd vss row_decoder_inv
XQ2 q2 q2b vdd vss row_decoder_inv
XQ3 q3 q3b vdd vss row_decoder_inv

* predecode a1 a0
XPX0 q1b q0b x0b vdd vss row_decoder_nand2
XPX1 q1b q0 x1b vdd vss row_decoder_nand2
XPX2 q1 q0b x2b vdd vss row_decoder_nand2
XPX3 q1 q0 x3b vdd vss row_decoder_nand2
XBX0 x0b x0 vdd vss row_decoder_buffer
XBX1 x1b x1 vdd vss row_decoder_buffer
XBX2 x2b x2 vdd vss row_decoder_buffer
XBX3 x3b x3 vdd vss row_decoder_buffer

* predecode a3 a2
XPY0 q3b q2b y0b vdd vss row_decoder_nand2
XPY1 q3b q2 y1b vdd vss row_decoder_nand2
XPY2 q3 q2b y2b vdd vss row_decoder_nand2
XPY3 q3 q2 y3b vdd vss row_decoder_nand2
XBY0 y0b y0 vdd vss row_decoder_buffer
XBY1 y1b y1 vdd vss row_decoder_buffer
XBY2 y2b y2 vdd vss row_decoder_buffer
XBY3 y3b y3 vdd vss row_decoder_buffer

* rows, wlen nearest the output
XW0 wlen x0 y0 wlb0 vdd vss row_decoder_nand3
XW1 wlen x1 y0 wlb1 vdd vss row_decoder_nand3
XW2 wlen x2 y0 wlb2 vdd vss row_decoder_nand3
XW3 wlen x3 y0 wlb3 vdd vss row_decoder_nand3
XW4 wlen x0 y1 wlb4 vdd vss row_decoder_nand3
XW5 wlen x1 y1 wlb5 vdd vss row_decoder_nand3
XW6 wlen x2 y1 wlb6 vdd vss row_decoder_nand3
XW7 wlen x3 y1 wlb7 vdd vss row_decoder_nand3
XW8 wlen x0 y2 wlb8 vdd vss row_decoder_nand3
XW9 wlen x1 y2 wlb9 vdd vss row_decoder_nand3
XW10 wlen x2 y2 wlb10 vdd vss row_decoder_nand3
XW11 wlen x3 y2 wlb11 vdd vss row_decoder_nand3
XW12 wlen x0 y3 wlb12 vdd vss row_decoder_nand3
XW13 wlen x1 y3 wlb13 vdd vss row_decoder_nand3
XW14 wlen x2 y3 wlb14 vdd vss row_decoder_nand3
XW15 wlen x3 y3 wlb15 vdd vss row_decoder_nand3

* replica row, always selected
XWR wlen vdd vdd wrb vdd vss row_decoder_nand3

.ends row_decoder
