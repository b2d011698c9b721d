# pistil-fuse datasheet

pistil-fuse is a 16-word by 8-bit eFuse array with its read path and an autoload sequencer, on SKY130 1.8 V devices.
It holds the trim of a sensor interface chip and reads all 16 words into the chip after reset. An intact fuse is a
poly strip of about 400 ohm and reads 0. A blown fuse is 5 kohm or more and reads 1.

Each bit is read by comparing the current of its fuse with that of a matched reference leg. A flipped voltage
follower clamps the bitline at 0.10 V, and a 1:4 copy of its shunt current, held accurate by a local boost loop,
develops a sense voltage on a 64 kohm poly load. The reference leg is the same circuit on a 2 kohm poly resistor in
series with a replica of the select device, which puts the trip resistance at about 2.1 kohm with the select
device included. A StrongARM latch compares the two sense nodes.

## Block diagram

```
 clk rst_n read_en addr[3:0]                                  iref (10 uA in)
    |                                                              |
    v                                                              v
 +--------------+ en rd a[3:0]   +------------+               +----------+  vclamp vcasp vlim pbias nbias
 | autoload_seq |--------------->| read_timer |               | bias_gen |-------------------------------+
 | sky130hd     |<---------------|            |<-- done[7:0] -----------------------------+              |
 +--------------+   dvalid       +------------+                                           |              |
    |         ^                    | ck wlen | rel kick track sae                         |              |
    v         |                    v         |            8 x sense_channel               |              |
 data[7:0]    |             +-------------+  |    +--------------------------------------------+         |
 data_valid   |             | row_decoder |  +--->| fvf_clamp(bl) -> boost_mirror -> snf       |<--------+
 autoload_done|             | wl_driver   |------>| fvf_clamp(rl) -> boost_mirror -> snr       |
 read_error   |             +-------------+ wr    | ref_branch on rl          sense_latch      |--+
              |                | wl[15:0]         +--------------------------------------------+  |
              |                v                             ^                                    |
              |             +-------------+                  |                                    |
              |             | 16 x 8      |------ bl[7:0] ---+                                    |
              |             | fuse_bit    |                                                       |
              |             +-------------+                                                       |
              +--------------------------------- dout[7:0] ---------------------------------------+
```

Everything except autoload_seq is the analog macro fuse_core. Its ports and the changes from the plan are given in
the project overview, under Ports of fuse_core and Changes from the plan.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | clock, 20 MHz at most |
| rst_n | in | reset, asserted low; autoload starts when it is released |
| read_en | in | user read request, sampled at a rising clock edge |
| addr[3:0] | in | word address, captured with an accepted read_en |
| data[7:0] | out | the last word read, 0 for an intact fuse and 1 for a blown fuse |
| data_valid | out | high for one cycle when data holds a new word |
| autoload_done | out | high once all 16 words have been read after reset |
| read_error | out | asserted for a word whose reads all ended without dvalid after the fixed number of retries |
| iref | in | 10 uA reference current into the macro, shorted to vss while the core is powered down |
| vdd, vss | supply | 1.60 V to 1.98 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.60 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into iref | 8 | 10 | 12 | uA |
| Clock frequency | | | 20 | MHz |

## Electrical characteristics

The figures are the worst over the sign-off corners below, each at both temperature ends where the row asks for it,
and over 40 fixed-seed mismatch samples at each temperature where the row has samples. Drawn channel means the
sense channel as drawn, extracted for capacitance, with every other block as its schematic. The pattern rows drive
the core from its ports with the sequencer's timing, and the autoload rows and the supply current hold the
sequencer as the transistors of its routed netlist. Every row that CI runs gives the figure of the CI run on commit
c8d9b62.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss | ss | 1.60 V | -40 C | high |
| ff | ff | 1.98 V | 125 C | low |
| sf | sf | 1.60 V | 125 C | typical |
| fs | fs | 1.60 V | -40 C | typical |

| Parameter | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| Bits misread in the 128-bit pattern | 0 | 0 | tt | drawn channel, other blocks schematic | CI, c8d9b62 |
| Bits misread in the 128-bit pattern at 1.60 V | 0 | 0 | every corner, -40 C and 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Bits misread or not presented in the autoload through the sequencer | 0 | 0 | tt; ss, 1.60 V, -40 C; ff, 1.60 V, 125 C | drawn channel, other blocks schematic, sequencer as transistors | CI, c8d9b62 |
| Highest voltage across any fuse, blown fuses of 5 kohm, 20 kohm, 100 kohm, 1 Mohm and open | 0.25 V | 0.191 V, on the open fuse | ff, -40 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Read current, all eight bits intact, 20 MHz, sequencer included | 5 mA | 1.69 mA | tt | drawn channel, other blocks schematic, sequencer as transistors | CI, c8d9b62 |
| Power-down current, sequencer included | 5 uA | 2.28 uA (macro 1.82 uA, sequencer 0.46 uA) | ff | drawn channel, other blocks schematic, sequencer as transistors | CI, c8d9b62 |
| Mirror copy error at the trip current, sense node 0.45 V to vdd-0.45 V | 1% | 0.353% | ff, 1.60 V | drawn channel | CI, c8d9b62 |
| 500 ohm reads 0 and 5 kohm reads 1, before trim | every sample | all 80 samples | ss, 1.60 V, -40 C and 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Trip resistance, sigma over mean | 0.0833 (stretch 0.05) | 0.0636, stretch missed | ss, 1.60 V, 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Access time, clock edge to dvalid | 40 ns (stretch 20 ns) | 27.3 ns, stretch missed | ss, -40 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Sense-node difference at sae over its settled value, 500 ohm and 5 kohm, first read after a wake | 0.95 or more | 0.286, not met at any point | ff, 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Strobed trip resistance without mismatch against the DC trip point of the held read state | 2% | 11.17%, not met at nine points | sf, 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Latch decision, sae to done, 1 mV between the settled sense nodes | 3 ns | 2.14 ns | ss, 125 C | drawn channel, other blocks schematic | CI, c8d9b62 |
| Clamp loop phase margin | 45 deg | 71.0 deg | ss | schematic | CI, c8d9b62 |
| Boost loop phase margin | 45 deg | 66.5 deg | tt | schematic | CI, c8d9b62 |
| Bits misread, each word taken at the next edge of a 5 MHz clock | 0 | 0 | tt and ss | drawn channel, other blocks schematic | CI, c8d9b62 |
| Sense-node settling to 1% after a 5 uA step of cell current | 50 ns | 45.7 ns | ff | drawn channel, other blocks schematic | CI, c8d9b62 |
| Sense-node overshoot after the same step | 10% | 0.15% | ss | drawn channel, other blocks schematic | CI, c8d9b62 |
| Trip resistance, model against transistors | 10% | 4.02% (model 1930 ohm, transistors 2011 ohm) | ff | model, and drawn channel, other blocks schematic | CI, c8d9b62 |
| Sequencer bench failures, on the RTL and on the routed netlist | 0 | 0 | | model of the core | CI, c8d9b62 |
| Sequencer outputs unknown after reset, released at four clock phases | 0 | 0 | | RTL and routed netlist | CI, c8d9b62 |
| Sequencer routing and antenna violations | 0 | 0 | | stock flow | CI, c8d9b62 |
| Sequencer slack, worst of setup and hold, 5% derate | 0 ns | 0.115 ns (slow), 0.099 ns (fast) | hold | routed netlist | CI, c8d9b62 |
| Sense-node noise at the trip current | | 1.48 mV rms in the band, 2.52 mV rms to 10 GHz | ss, 1.60 V, -40 C and 125 C | schematic | `make noise`, b9186e3 |

The loop bench breaks both loops at cell ports, so its margins are taken on the schematic leaves. The step rows
close the same loops on the drawn channel. The power-down current is the sum of two settled figures from two runs of the
same bench: the macro's from its operating point with en low, which is the state that its leakage reaches about
1.5 us after en falls, and the sequencer's, its transistors alone beside a stand-in core that answers each request a
cycle later, after its autoload, with its clock gate closed and the clock still running at 20 MHz. The read current
is the sum of the macro's back-to-back reads of the all-intact word and the sequencer's current in the same run. The sequencer's slack is timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, one corner loaded at a time. The noise row is an estimate from .noise and is described under Noise
below.

Every bias of the core and every ramp of the read timer are mirrored from iref, so the reference-current range was
run on the trip search without mismatch and the access bench, both on the drawn channel with the other blocks as schematics, at tt and at ss, 1.60 V,
each at -40 C and 125 C, and at 8 uA, 10 uA and 12 uA. The table below is written by `make iref-range`, which runs
`signoff sim records/iref_range.toml trip access --corner tt_iref_min,tt,tt_iref_max,ss_iref_min,ss,ss_iref_max
--at temp=-40,125 --samples 0 -j 2` and collects the figures with `scripts/iref_table.tcl`.

| Reference current | Corner | Temperature | Trip resistance | 500 ohm and 5 kohm reads | Access time | Run |
|---|---|---|---|---|---|---|
| 8 uA | tt, 1.80 V | -40 C | 1950 ohm | right | 23.6 ns | `make iref-range`, fb7a6df |
| 10 uA | tt, 1.80 V | -40 C | 1928 ohm | right | 21.2 ns | `make iref-range`, fb7a6df |
| 12 uA | tt, 1.80 V | -40 C | 1888 ohm | right | 18.8 ns | `make iref-range`, fb7a6df |
| 8 uA | tt, 1.80 V | 125 C | 2307 ohm | right | 24.3 ns | `make iref-range`, fb7a6df |
| 10 uA | tt, 1.80 V | 125 C | 2331 ohm | right | 21.9 ns | `make iref-range`, fb7a6df |
| 12 uA | tt, 1.80 V | 125 C | 2344 ohm | right | 20.1 ns | `make iref-range`, fb7a6df |
| 8 uA | ss, 1.60 V | -40 C | 2177 ohm | right | 37.6 ns | `make iref-range`, fb7a6df |
| 10 uA | ss, 1.60 V | -40 C | 2177 ohm | right | 27.1 ns | `make iref-range`, fb7a6df |
| 12 uA | ss, 1.60 V | -40 C | 2283 ohm | right | 24.4 ns | `make iref-range`, fb7a6df |
| 8 uA | ss, 1.60 V | 125 C | 2620 ohm | right | 28.5 ns | `make iref-range`, fb7a6df |
| 10 uA | ss, 1.60 V | 125 C | 2661 ohm | right | 25.3 ns | `make iref-range`, fb7a6df |
| 12 uA | ss, 1.60 V | 125 C | 2704 ohm | right | 23.5 ns | `make iref-range`, fb7a6df |

At both ends of the range, and at 10 uA, every read of the 500 ohm and the 5 kohm cell is right (reads_ok is 1) at
every point, and the access bench reads both of its words right. No figure misses its limit. The stretch access time
of 20 ns is missed at 11 of the 12 points, as it is at 10 uA. The trip resistance moves by at most 4.9% from its
figure at 10 uA (ss, -40 C, 12 uA), against the trip search's resolution of 0.5%.

The low end is set by the wake at ss, 1.60 V, -40 C. The bias references are charged from iref, so they settle later
at a lower current, and the first read after a wake takes 37.6 ns at 8 uA against 24.8 ns at 10 uA, 2.4 ns within
the 40 ns limit. At 7 uA the clamp bias has not settled by the first read, and both reads of the access bench end
without dvalid, while at 9 uA the access time, the later of its two reads, is 28.6 ns (`signoff sim signoff/pistil_fuse.toml access --corner ss --at temp=-40
--at iref=7e-6,9e-6 -j 2` on commit fb7a6df). The range is therefore not taken below 8 uA. It is not taken above
12 uA either, because half of the bitline level is IB1 in a resistor, so the fuse voltage of the column bench rises
with iref, and the other rows of the table above were run at 10 uA only.

## Read timing

With en low every bias branch, clamp and boost amplifier of the core is off, iref is shorted to vss, the bitlines are
held at vss, the latches are reset and the core's clock is stopped. After en rises the bias settles within 200 ns,
four cycles of the 20 MHz clock.

The core registers rd and a at a rising clock edge and holds dout and dvalid until a short hold time after the next
rising edge. Reads can follow each other every cycle.

| Clock edge | Sequencer | Core |
|---|---|---|
| n | drives rd and a = w after the edge | |
| n+1 | drives a = w+1 after the edge | registers rd and w and starts the read; dvalid and dout of w follow within the access time |
| n+2 | takes dout and dvalid of w | registers w+1 and starts its read, holding dout and dvalid of w past the edge |

A read that has not decided when the core's timeout ramp runs out ends with dvalid low. The sequencer retries such a
word three times, and after the fourth attempt asserts read_error for one cycle in place of data_valid, and autoload
goes on with the next word. In autoload a retry costs two cycles, because the next word is already in flight.

rst_n can be asserted at any time and is released inside the sequencer through two flops, so the third rising edge
after its release raises en. After four wake cycles the sequencer requests words 0 to 15 back to back. It presents
each word on data with data_valid for one cycle, raises autoload_done with the data_valid of word 15, and lowers en.
autoload_done rises at the 24th edge after reset is released, 1.15 us after the first at 20 MHz and 4.6 us at 5
MHz. A read_en in this idle state captures addr at once, wakes the core, and after the wake reads
that word, so a one-cycle request whose address then changes still returns the requested word. A read_en while the
sequencer is busy waits, one deep, with its address, and is served as soon as the current word is taken.

| Event, from the edge that raises en | Edge |
|---|---|
| first request (rd and a = 0) | 4 |
| core starts word 0 | 5 |
| word w taken, data_valid high for the next cycle | 6 + w |
| autoload_done high, en low | 21 |

## Sense timing

sae fires from a ramp biased from iref, about 20 ns after the read edge. The sense bench reads a 500 ohm and a
5 kohm cell as the first read after a wake, holds the same read with sae low until the sense nodes have settled, and
gives the share of the settled difference at sae, the earliest strobe after the edge from which both shares stay at
0.95 or more, the strobed trip against the DC trip point of the held read state, and the latch decision on 1 mV.
The read does not yet compare settled sense nodes, so the share and the trip rows of the characteristics
above are not met. The figures are from the CI run on c8d9b62, on the drawn channel with the other
blocks as schematics.

| Corner | Temperature | Share at sae, 500 ohm | Share at sae, 5 kohm | Earliest settled strobe after the edge | Strobed trip | DC trip | Trip error | Latch, 1 mV |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V | -40 C | 0.909 | 0.784 | 33.5 ns | 1924 ohm | 1985 ohm | 3.07% | 1.39 ns |
| tt, 1.80 V | 125 C | 0.797 | 0.422 | 42.8 ns | 2352 ohm | 2176 ohm | 8.11% | 1.76 ns |
| ss, 1.60 V | -40 C | 0.965 | 0.813 | 40.9 ns | 2143 ohm | 2254 ohm | 4.94% | 2.10 ns |
| ss, 1.60 V | 125 C | 1.211 | 0.565 | 48.9 ns | 2686 ohm | 2473 ohm | 8.60% | 2.14 ns |
| ff, 1.98 V | -40 C | 0.709 | 0.707 | 33.4 ns | 1743 ohm | 1699 ohm | 2.58% | 1.19 ns |
| ff, 1.98 V | 125 C | 0.434 | 0.286 | 53.6 ns | 2011 ohm | 1866 ohm | 7.80% | 1.67 ns |
| sf, 1.60 V | -40 C | 1.043 | 0.925 | 38.3 ns | 2146 ohm | 1988 ohm | 7.95% | 2.01 ns |
| sf, 1.60 V | 125 C | 0.960 | 0.336 | 44.8 ns | 2423 ohm | 2180 ohm | 11.17% | 1.95 ns |
| fs, 1.60 V | -40 C | 0.941 | 0.697 | 41.7 ns | 1988 ohm | 1992 ohm | 0.19% | 1.81 ns |
| fs, 1.60 V | 125 C | 0.796 | 0.381 | 46.6 ns | 2282 ohm | 2186 ohm | 4.39% | 2.12 ns |

A share above 1 comes from a difference that overshoots its settled value while the nodes rise. The 500 ohm read
sets the earliest settled strobe at every point, because its sense node creeps up to its clipped level. The strobed
trip is the trip bench's search without mismatch, and both trip resistances include the select device.

## Curves

Each figure names the run that it was drawn from. `make datasheet-plots RUN=build/signoff/pistil_fuse COMMIT=...`
redraws them from a sign-off run folder.

The trip resistance of every mismatch sample of the trip bench at ss, 1.60 V, with the mean and the two read points:

![Trip resistance under mismatch](datasheet/trip_resistance.png)

Access time at each corner and temperature end:

![Access time](datasheet/access_time.png)

Copy error of both legs over the sense-node swing at 1.60 V and the trip current, on the drawn channel:

![Mirror copy error](datasheet/copy_error.png)

Loop gain of both loops, with the case of least phase margin at each corner among the 5 kohm, 2 kohm and 400 ohm
cells and both ends of the sense-node swing:

![Clamp loop gain](datasheet/loop_fvf.png)

![Boost loop gain](datasheet/loop_boost.png)

Trip resistance against supply and temperature at each process corner, from the real-number model with its
parameters from block simulations at every point (`make model-records` on commit 1c72875, the bias_gen of the CI
run), with the model bench's transistor trip search at each sign-off corner as circles. At those five points the
model is within 3.6% of the transistors. It has no mismatch, so these curves are the nominal trip resistance, about
which the trip bench's samples spread:

![Trip resistance from the model](model_trip.png)

The drawn sense channel, one column of the eight, 80 um by 196 um, with the legs above the compare part (`make plot`
on commit 00966eb, the layout of every run since). It passes DRC and LVS in the CI run on c8d9b62:

![Sense channel layout](sense_channel_layout.png)

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient. The read's noise is therefore
an estimate from .noise on one sense channel held in the read state at DC. The bench (`make noise`, outside sign-off
because the sign-off decks run with KLU, which breaks .noise) holds the wordline, wr, rel and track high, kick and
sae low and en high, with bias_gen and the reference leg as in the circuit. The fuse is a bench resistor in series
with the select device, set to the DC trip point where both sense nodes sit at one voltage. The output is
v(snf, snr). The 64 kohm loads, the trip resistor and the fuse resistor each make thermal noise in the run. The 10 uA
reference and the supply are ideal sources and make none.

The band runs from 1 Hz to the bandwidth of the sense-node difference for a change of cell current, where it is 3 dB
down. A single pole there settles to 1% in 22 ns at tt and 16 ns at ss, -40 C, close to the schematic channel's step
settling in the CI run on c8d9b62 (23.4 ns and 19.7 ns). This is the band in which the sense nodes follow the cell. The read has
no auto-zero, and slow noise acts as an offset of the read, which is why the band starts at 1 Hz. Each decade below 1
Hz would add about 0.13 mV in quadrature at tt. The latch resolves in about 2 ns and also sees the sense nodes' noise
above the band, and the integral to 10 GHz is given as the bound.

| Figure | tt, 1.80 V, 27 C | ss, 1.60 V, -40 C | ss, 1.60 V, 125 C |
|---|---|---|---|
| DC trip resistance, select device included | 2047 ohm | 2254 ohm | 2473 ohm |
| Sense-node bandwidth | 32.7 MHz | 46.7 MHz | 26.1 MHz |
| Noise of v(snf, snr), 1 Hz to the bandwidth | 1.30 mV rms | 1.48 mV rms | 1.46 mV rms |
| Noise of v(snf, snr), 1 Hz to 10 GHz | 2.37 mV rms | 2.27 mV rms | 2.52 mV rms |
| The same as trip resistance, in the band and to 10 GHz | 3.5 ohm, 6.3 ohm | 4.3 ohm, 6.6 ohm | 4.6 ohm, 7.8 ohm |
| Sense-node difference with a 500 ohm fuse | +742 mV | +443 mV | +544 mV |
| Sense-node difference with a 5 kohm fuse | -460 mV | -433 mV | -408 mV |

The DC trip point is not the trip bench's, whose means of 2163 ohm at -40 C and 2672 ohm at 125 C in the CI run on
c8d9b62 come from reads strobed by the timer on the drawn channel under mismatch. The smallest sense-node difference at a read point is about
160 times the wide-band noise. Referred to the trip resistance, the noise is under 8 ohm rms against a mismatch sigma
of 136 ohm at -40 C and 170 ohm at 125 C, and it adds less than 0.2% to the trip spread. The loads, the trip resistor
and the fuse contribute 0.26 mV, 0.22 mV and 0.22 mV of the 1.30 mV at tt, and the transistors most of the rest. The
figures are from `make noise` on commit b9186e3, on the schematic channel. The ss runs take the kit's ss section with
the high resistor and capacitor parameters, as the sign-off corner does.
