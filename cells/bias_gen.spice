.subckt bias_gen iref en vclamp vcasp vlim pbias nbias vdd vss

* nbias reference
* W=2 L=1 diode, the size at which nbias is defined
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 10 kohm from the pin to the mirror gates, which filters pin noise with their gate capacitance
XR1 iref nbias vss sky130_fd_pr__res_high_po w=1.41 l=42.2
* shorts iref in power-down so that the bench current never reaches vdd; 2 um holds it near 10 mV at 10 uA
XM2 iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* pbias reference
* four nbias units, 40 uA, so that pbias falls onto the ib1 gates within the wake time
XM3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM16 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM17 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM18 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* four diodes of W=4 L=1, the size at which pbias is defined, at 10 uA each
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM19 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM20 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM21 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* vclamp replica
* two pbias units give ib1, 20 uA
XM5 vclamp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM6 vclamp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* same size as the clamp device, so the bitline sits at the voltage across XR2
XM7 vclamp vclamp clampsource vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
* half of the 0.10 V is ib1 in XR2 and XR4 in parallel, and half is the diode voltage divided by XR4 and XR2
* the divided half does not follow the resistor corner, and the diode voltage falls with temperature as the resistors rise
XR2 clampsource vss vss sky130_fd_pr__res_high_po w=1.41 l=9.2
XR4 diode clampsource vss sky130_fd_pr__res_high_po w=1.41 l=110.8
* four pbias units, 40 uA, so the diode keeps about half of it beside the 20 uA taken by XR4
XM35 diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM36 diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM37 diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM38 diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* W=16 L=0.5, whose fall with temperature gave the narrowest level over corners
XM39 diode diode vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* vcasp replica
* 4.17 kohm stands in for the shunt at the trip current, 0.25 V at 60 uA
XR3 vdd shuntdrain vss sky130_fd_pr__res_high_po w=1.41 l=16.9
* three units of the shunt cascode at the 60 uA trip-point shunt current, so vcasp slews onto its 48 gates within the wake time
XM8 shuntdrain vcasp vcasp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XM22 shuntdrain vcasp vcasp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XM23 shuntdrain vcasp vcasp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
* six nbias units, 60 uA, saturated down to 0.3 V
XM9 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM10 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM24 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM25 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM26 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM27 vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* vlim replica
* standard switch at the top, so the LVT stack draws nothing in power-down
XM34 replicatop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* ten shunt units at one nbias unit, 1 uA each, so the preslew stops where the shunt carries about 16 uA, below the 30 uA of a blown cell
XM30 shuntlevel shuntlevel replicatop vdd sky130_fd_pr__pfet_01v8_lvt w=67.5 l=2 ad=19.575 as=19.575 pd=136.08 ps=136.08 nf=1
* one preslew device with its well on its source, so vlim sits one preslew gate drive below the shunt level
XM31 vlim vlim shuntlevel shuntlevel sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* one nbias unit, 10 uA; at ss and -40 C vlim sits near 0.1 V and this device leaves saturation, which only lowers the stop level's current
XM32 vlim nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* power-down
* minimum devices, each only holds a bias node at a rail
XM11 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM12 vcasp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM13 vclamp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM33 vlim enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM14 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM15 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
.ends bias_gen
