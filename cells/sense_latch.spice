.subckt sense_latch inp inn sae en dout done vdd vss

* strongarm
* tail at minimum length for a fast start, 4 um so that the pair, not the tail, limits the current
* standard threshold, so that it breaks the lvt pair's paths from vdd while sae is low
XM1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 4 um2 each for 4 to 7 mV sigma of offset at ss, near a 1% step of cell resistance, with about 35 fF of gate on each sense node
* lvt so that a 10 mV difference resolves in 2 ns down to 0.75 V at ss and -40 C, where a standard pair needs 0.9 V
XM2 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
XM3 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
* cross-coupled pair at L=0.3, its offset is divided by the input pair's gain
XM4 xa xb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM5 xb xa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* pfets LVT at their shortest length; with standard pfets both pairs sat in weak inversion near 0.65 V at ss, 1.60 V,
* -40 C and held xa and xb there for more than 18 ns with 20 mV between the inputs
XM6 xa xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM7 xb xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* precharge while sae is low
* 1 um restores the outputs within a nanosecond after sae falls
XM8 xa sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM9 xb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* inner nodes precharged too, so that no decision of the last read is left on them
XM10 da sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XM11 db sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* sr latch, set by ya and reset by yb, cleared while en is low
* driven from ya and yb rather than xa and xb: gates of a held latch on xa and xb load the two sides unequally and made the decision favour the last one by 4.4 mV
* clear; hvt, since it stands off against a low doutb whenever dout is 1
XM12 doutb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 3 um stacks so that dout settles before done rises at every corner
XM13 doutb ya hold vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* hvt since it stands off against vdd in power-down
XM14 hold dout vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* set path, 3 um for the same reason as XM13
XM15 doutb en clear vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XM16 clear ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* holding device, minimum logic size
XM17 clear dout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* dout pull-up stack, 3 um as XM13; XM19 stands off against vdd in power-down, so 0.2 um long rather than 0.15 (1 nA/um against 0.2 uA/um at ff and 125 C)
XM18 dout yb output vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XM19 output doutb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* reset, one device where the set path has two in series, so 2 um is enough
XM34 dout yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* holding device, minimum logic size
XM35 dout doutb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* completion detect
* weak pull-up, so that ya and yb rise only once their output is below about 0.75 V; 0.2 um long, since ya and yb rest low in power-down
XM20 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM21 ya xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM22 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM23 yb xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* and-or-invert of (ya, xb) and (yb, xa), low only when the outputs are complementary
* pull-up at twice the logic width because two devices stand in series; both its ends rest at vdd in power-down
XM24 pullup ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM25 pullup xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM26 doneb yb pullup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM27 doneb xa pullup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM28 doneb ya leftn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM29 leftn xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM30 doneb yb rightn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM31 rightn xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* output inverter for the timer's done tree and its wire; hvt since done rests low in power-down, 4 um to make up its drive
XM32 done doneb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM33 done doneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends sense_latch
