# pistil-fuse

pistil-fuse is the read path and 16-word by 8-bit eFuse array that holds the trim of an automotive sensor
interface chip, on SKY130 1.8 V devices. The chip loads its trim from the array at power-up, so every bit must read
correctly from 1.60 V to 1.98 V and from -40 C to 125 C under mismatch.

Each bit is read by comparing the current of its fuse with that of a matched reference leg. A flipped voltage
follower (FVF) clamps the bitline at 0.10 V, so no fuse sees more than 0.25 V, and its shunt device carries the cell
current. A 1:4 copy of the shunt current, held accurate by a local feedback loop on the copy's drain, develops a sense
voltage on a resistor load. The reference leg is the same circuit on a 2 kohm res_high_po resistor in series with a
replica of the select device, so the trip resistance is about 2.1 kohm, select device included. A StrongARM latch
compares the two sense nodes. An intact fuse (about 400 ohm) reads 0 and a blown fuse (5 kohm or more) reads 1.

The analog macro fuse_core is driven by autoload_seq, a small synthesisable SystemVerilog sequencer on the kit's
sky130hd cells, which reads all 16 words after reset and serves single reads afterwards. A real-number SystemVerilog
model of the read path, with its parameters taken from block simulations, is compared with the transistors at every
corner and gives the records that are too long to simulate. The reference manual is the Datasheet in `doc/`.

## Block diagram

```
 clk rst_n read_en addr[3:0]                  data[7:0] data_valid autoload_done read_error
    |                                                   ^
    v                                                   |
 +------------------------------------------------------------+
 | autoload_seq (sky130hd cells, clock gate)                  |<------------- dout[7:0], dvalid ------+
 +------------------------------------------------------------+                                        |
    | clk en rd a[3:0]                                         iref (10 uA in)                          |
    v                                                             v                                     |
 +------------+  ck wlen   +-------------+               +----------+                                   |
 | read_timer |----------->| row_decoder |               | bias_gen |  vclamp vcasp vlim pbias nbias    |
 |            |            | 17 wl_driver|               +----------+-------------------------------+   |
 +------------+            +-------------+                                                          |   |
   |  ^   rel kick sae        | wl[15:0]     | wr                                                   |   |
   |  |   |                   v              |                                                      |   |
   |  |   |            +--------------+      |    8 x sense_channel                                 |   |
   |  |   |            | 16 x 8       |      |   +------------------------------------------------+ |   |
   |  |   |            | fuse_bit     |--bl--+-->| fvf_clamp -> boost_mirror (+ boost_amp) -> snf |<+   |
   |  |   |            | array        |      +-->| ref_branch, fvf_clamp -> boost_mirror -> snr   |     |
   |  |   |            +--------------+          | sense_latch(snr, snf)                          |-----+
   |  |   +------------------------------------->|                                                | dout
   |  +---- done[7:0] ---------------------------+------------------------------------------------+
   v
 dvalid (to autoload_seq)
```

## Results

Every figure below is from the CI run on commit c8d9b62 on a clean clone, `signoff run signoff/pistil_fuse.toml` and
`signoff run signoff/sense_channel.toml`. The drawn channel's configuration ends with SIGNOFF PASS. The macro's ends
with SIGNOFF OPEN, because its rows sense_settled and trip_settled are missed and stand in `signoff/pending`: the
read does not yet compare settled sense nodes, so the macro is not signed off. That commit puts a capacitor across
the strip of every fuse_bit and gives the column bench blown cells of 5 kohm, 20 kohm, 100 kohm, 1 Mohm and an open
fuse (1 Gohm). The currents, the copy error, the boost loop's margin, the sequencer and the flow give the figures of
the CI run on commit 2d94d08, before it, to the digits given here. Every bench that holds the sense
channel simulates the drawn channel, extracted for capacitance, with the other blocks as their schematics, so
signoff's own table says "met on the schematic" for those rows. The loop bench breaks the loops at cell ports and so
runs on the schematic leaves. The array bench drives the core from its ports with the sequencer's timing, and the
autoload bench and the sequencer's part of the supply bench hold the sequencer's routed netlist as transistors. A
corner named with a temperature is that corner's process and supply at the temperature that the row asks for.

| Row | Limit | Figure, worst over corners | Simulated | Status |
|---|---|---|---|---|
| pattern_typical, bits misread in the fixed pattern | 0 | 0 at tt | drawn channel, other blocks schematic | met |
| pattern_low_supply, the same at 1.60 V | 0 | 0 at all ten points | drawn channel, other blocks schematic | met |
| autoload_typical, the autoload through the sequencer (own row) | 0 | 0 at tt | the same, with the sequencer's transistors | met |
| autoload_slow, the same (own row) | 0 | 0 at ss, 1.60 V, -40 C | the same | met |
| autoload_fast, the same (own row) | 0 | 0 at ff, 1.60 V, 125 C | the same | met |
| fuse_voltage, blown cells of 5 kohm, 20 kohm, 100 kohm, 1 Mohm and open | 0.25 V | 0.191 V at ff, -40 C, on the open fuse | drawn channel, other blocks schematic | met |
| powerdown_current, sequencer included | 5 uA | 2.28 uA at ff (macro 1.82 uA, sequencer 0.46 uA) | the same, with the sequencer's transistors | met |
| read_current | 5 mA | 1.69 mA at tt (sequencer 16 uA of it) | the same | met |
| copy_error, mirror copy error at the trip current, sense node 0.45 V to vdd-0.45 V | 1% | 0.353% at ff | drawn channel | met |
| read_margin | 1 | 1 in all 80 samples | drawn channel, other blocks schematic | met |
| trip_spread, sigma/mean | 0.0833 | 0.0636 at 125 C, 0.0627 at -40 C | drawn channel, other blocks schematic | met |
| trip_spread_stretch | 0.05 | 0.0636 at 125 C | drawn channel, other blocks schematic | missed, stretch |
| access_time | 40 ns | 27.3 ns at ss, -40 C | drawn channel, other blocks schematic | met |
| access_time_stretch | 20 ns | 27.3 ns, missed at nine of ten points | drawn channel, other blocks schematic | missed, stretch |
| sense_settled, share of the settled sense-node difference at sae, 500 ohm and 5 kohm (own row) | 0.95 | 0.286 at ff, 125 C, missed at all ten points | drawn channel, other blocks schematic | missed, pending |
| trip_settled, strobed trip against the DC trip of the held read state (own row) | 2% | 11.17% at sf, 125 C, missed at nine points | drawn channel, other blocks schematic | missed, pending |
| latch_decision, sae to done at 1 mV (own row) | 3 ns | 2.14 ns at ss, 125 C | drawn channel, other blocks schematic | met |
| fvf_stability, phase margin | 45 deg | 71.0 deg at ss | schematic leaves | met |
| boost_stability, phase margin | 45 deg | 66.5 deg at tt | schematic leaves | met |
| model_agreement | 10% | 4.02% at ff (model 1930 ohm, transistors 2011 ohm) | model, and drawn channel with other blocks schematic | met |
| sequencer_bench, failures | 0 | 0 (RTL and routed netlist, 671 checks each) | Icarus, around the core model | met |
| sequencer_reset, unknown outputs | 0 | 0 (release at four clock phases) | Icarus, RTL and routed netlist | met |
| flow_violations | 0 | 0 | stock flow | met |
| slack_slow, 5% derate | 0 ns | 0.115 ns (hold) | routed netlist | met |
| slack_fast, 5% derate | 0 ns | 0.099 ns (hold) | routed netlist | met |
| slow_clock_read, bits misread at 5 MHz (own row) | 0 | 0 at tt and ss | drawn channel, other blocks schematic | met |
| sense_step_settling, 1% after a 5 uA step (own row) | 50 ns | 45.7 ns at ff | drawn channel beside the schematic channel | met |
| sense_step_overshoot (own row) | 10% | 0.15% at ss | the same | met |
| channel_read_margin, drawn channel alone | 1 | 1 at all ten points | drawn channel, other blocks schematic | met |

The trip spread of this run comes from another draw of the 40 mismatch samples than the run on commit 884b7d2
(0.0713 at 125 C and 0.0654 at -40 C). Removing the compare part's rel track changed the order of the devices in the
channel's extraction, and the seeded draws are taken in netlist order, so every sample drew anew (per sample the
trip moved by -20% to +22%, the means by under 2%). On the old extraction the new trip search gave each sample within
0.37% of the bisection and the same spread (section Simulation time below).

The six planted faults are caught: halved_threshold and swapped_polarity by the trip finder's tests,
small_compensation (boost amplifier) by boost_stability, short_trip_resistor (the trip resistor written 13.6 um long in
the schematic where the layout has 16.3 um, which moves the model's trip_resistor_ohm from 2000 ohm to 1692 ohm at
tt) by model_agreement, early_sample (the sequencer taking each word one edge early) by sequencer_bench, and
crossed_copy_drain (layout) by the drawn channel's configuration. The stretch rows are missed and stay in
`signoff/pending` with their figures and three recorded attempts each (the records Access time stretch and Trip
spread stretch in `doc/attempts/`). The sense bench's earliest settled strobe is 33.4 ns to 53.6 ns after the read
edge, against sae at about 20 ns, and the Datasheet's section Sense timing gives it at every point. The note on
sense-path settling gives the changes measured towards a settled read. The sequencer's autoload at 5 MHz, as transistors with the macro, read all 16
words right (`make autoload-5mhz` on commit 70e6d5c, before the reset synchroniser, 16 min on one core). The drawn
channel is 80 um by 196 um (15,694 um2) and passes DRC and LVS.

## Ports of fuse_core

| Port | Direction | Function |
|---|---|---|
| iref | in | 10 uA reference current into the macro, shorted to vss while en is low |
| en | in | power enable; low stops the clock inside the macro, turns every bias branch off and pulls the bitlines to vss |
| rd | in | read request, sampled at the rising clock edge |
| clk | in | clock, 20 MHz at most |
| a0 to a3 | in | word address, registered at the rising clock edge that starts a read |
| dout0 to dout7 | out | read data, 0 for an intact fuse and 1 for a blown fuse |
| dvalid | out | high once all eight latches have decided |
| bl0 to bl7, wl0 to wl15 | inout | bitlines and wordlines to the fuse array |
| vdd, vss | supply | 1.60 V to 1.98 V |

## Read sequence

With en low every bias branch, clamp and booster is off, iref is shorted to vss, the bitlines are held at vss, the
wordlines are low, the latches are reset and the clock is stopped inside the macro. After en rises the bias settles
within 200 ns, four cycles of the fastest clock.

Between reads ga of every clamp is held at vdd, so the shunt is off and the clamp device alone holds the bitline
below 0.10 V. In boost_amp the copy drain is tied to ds and cg to the amplifier's mirror node, so every read starts
from the same state.

A read starts at a rising clock edge with rd high. The address is registered, and after the decode has settled wlen
rises, so one wordline and the reference select gates rise together. rel releases ga, and for about 7 ns at ss,
1.60 V, -40 C kick lets the preslew device pull ga down to the level at which the shunt carries about 16 uA. The clamp
loop then takes over the cell current. sae fires from a ramp biased from iref, so that its delay tracks the sense
path. When every latch reports done, dvalid rises, rel falls and pulls ga back to vdd while the wordline is still
high, and about 3 ns later the wordline and sae fall. If a latch has not decided when a second ramp runs out, the read
is ended the same way with dvalid low. dout and dvalid hold until a hold time after the next rising clock edge, so a
sequencer that samples at that edge sees them at any clock up to 20 MHz.

## Sequencer

autoload_seq (`rtl/autoload_seq.sv`) is the only logic outside fuse_core. Its description, with its registers,
timing constraints and flow figures, is the document autoload_seq beside the RTL.

| Port | Direction | Function |
|---|---|---|
| clk | in | clock, 20 MHz at most, also fuse_core's clock |
| rst_n | in | reset, asserted low; autoload starts when it is released |
| read_en | in | read request, sampled at a rising clock edge |
| addr[3:0] | in | word address, captured at the edge that accepts read_en |
| data[7:0] | out | the last word read, held in power-down |
| data_valid | out | high for one cycle when data holds a new word |
| autoload_done | out | high from the end of the autoload until the next reset |
| read_error | out | high for one cycle in place of data_valid when a word failed every attempt |
| en, rd, a[3:0] | out to fuse_core | power enable, read request and word address |
| dout[7:0], dvalid | in from fuse_core | read data and its flag |

rst_n is asserted at once and released through two flops on the gated clock, so every flop leaves reset at the same
edge, and the third edge after the release raises en. After four wake cycles the sequencer requests words 0 to 15, one every cycle,
and takes each word at the second rising edge after its request, while the core already starts the next one. Each
word is presented on data with data_valid for one cycle. After word 15 autoload_done rises and en falls. A read_en in
power-down loads addr into the core's address at once and holds it through the wake until the word is taken, so a
one-cycle request whose address then changes returns the word that it asked for. A read_en while the sequencer is
busy waits, one deep, and is served as soon as the current word is taken. A read that ends without dvalid is
retried three times, and a word that fails all four attempts gives read_error in place of data_valid, so the
autoload always ends. Every flop is clocked through one sky130_fd_sc_hd__dlclkp_1, which stops the clock in
power-down and stays open until data_valid has fallen.

`make all` runs the kit's stock OpenROAD flow on the sequencer for sky130hd (`flow/`, slow and fast corners, a 5%
derate, no port buffers) and types its final netlist out as SPICE over the kit's cell netlists
(`build/seq/autoload_seq.spice`). The autoload bench simulates that netlist as transistors with the macro, and the
supply bench simulates it alone beside a stand-in core for its share of the supply current.
The Icarus bench around the core model, the reset test and the flow's timing are the command benches `sequencer`
and `flow`.

## Model

The model (`model/fuse_core_model.sv`) holds the read path as the circuit's equations. The bitline sits at the clamp
voltage, the cell current is that voltage over the fuse and select resistance, the shunt carries the cell current and
the bleed less IB1, the copy is a quarter of it corrected by its output resistance, and each sense node is its copy
current times its load. The latch decides on the two sense nodes as far as each has settled when it decides, and the
access time is the sum of the decode, wordline, settling, strobe and done delays. As the core does, the model holds
dout and dvalid until just after the next clock edge. Its description, with every parameter and the block simulation
that gives it, is the document Read-path model beside it.

The command bench `model` runs the block simulations at each corner through the sign-off netlists, searches the
model's trip resistance in Icarus, searches the transistors' trip resistance with the trip bench's own finder, and
prints their difference (row model_agreement). `make model-records` runs the model over supply and temperature at
every process corner, which is too long for the transistors, and draws `doc/model_trip.png`.

## Layout

One column's sense_channel is drawn by `layout/sense_channel.tcl`, which places the kit's device generators in Magic
and joins them with straight wires: a metal2 drop from each terminal to a metal3 track in the channel beside its row,
and metal4 spines between channels. `make layout` writes `build/layout/sense_channel.gds`, and `make plot` draws
`doc/sense_channel_layout.png`. The cell is 80 um wide and 198 um tall, with the legs (clamps, cascodes and the mirror
array) above the compare part (latch, loads, trip resistor, select replica, bitline stand-in and both boost
amplifiers). The nets shared by all eight columns (wr, rel, kick, sae, vclamp, vcasp, vlim, pbias, nbias, en, vdd,
vss) run the full width, so channels placed side by side form the whole bus. The bias lines run between a vss and a
vdd track, with en, rel and kick beyond vdd, because eight columns' coupling from rel and kick otherwise pulls nbias
down over successive reads.

Every group that sets a leg's current or sense voltage holds both legs' devices in one common-centroid arrangement:

| Group | Arrangement |
|---|---|
| mirror (16 shunt and 4 copy units a leg) | two rows of 20 units between dummies, the upper row the lower one with the legs exchanged, so that the fuse shunt, fuse copy, reference shunt and reference copy each have their centroid at the array's centre; one n-well on vdd |
| clamp devices | four fingers of 6 um a leg, ABBA ABBA |
| shunt cascodes | six devices of 15 um a leg, ABBA three times |
| ib1 sources and bleed sinks | ABBA, the pfets in one row and the nfets in another |
| sense loads | two segments of 66.39 um a load, D A B B A D |
| trip resistor | one segment between dummy segments, beside the loads |
| latch input pair | D A B B A D |
| boost amplifier input pair | D A B B A D within each leg |

Each load has two segments because every segment adds its own head resistance. Two segments of 66.39 um give the
schematic's 64 kohm within 0.05% at tt, ss and ff, while their summed length, which LVS compares, is within 1% of
the schematic's 133.9 um.

![sense_channel layout](doc/sense_channel_layout.png)

## Changes from the plan

| Block | Change | Reason |
|---|---|---|
| boost_mirror, boost_amp | The boost amplifier is a cell of its own (ds cd cg nbias rel en), and boost_mirror holds the shunt, the copy and the output cascode (ga ds cd cg out) | each loop then crosses a cell port, where the loop bench breaks it |
| boost_amp | Port track added; while it is low (between reads, and in a read until ds has risen) it ties the copy drain to ds and cg to the mirror node | otherwise the pair's offset sends cg to a rail in idle, and the first read after a wake is late in one leg |
| fvf_clamp | The shunt device is in boost_mirror, its cascode in fvf_clamp; ports vlim and kick added for the ga preslew | the shunt and its copy are one matched group; the preslew removes most of the ga slew from vdd |
| bias_gen | Port vlim added, from ten shunt units at 10 uA in series with one preslew device. vcasp comes from three units of the shunt cascode at 60 uA above a 4.17 kohm resistor that stands in for the shunt at the trip current | the preslew stops above a blown cell's ga; ds sits 0.26 V to 0.29 V below vdd at the trip current |
| read_timer | Ports nbias (its ramps are biased from iref), ck (the gated clock for the decoder), kick (the preslew window) and track added; track rises about 13 ns after rel at ss, 1.60 V, -40 C | the delays track the sense path, and the boost loops start once ds has risen |
| sense_channel | Ports kick and vlim added for the ga preslew, and track, which in place of rel releases both boost amplifiers | on the drawn channel the boost loops released at rel had to lift cg with ds and slew it back, and the latch decided on rising sense nodes |
| sense_channel, supply_switch | The two standard pfet switches (W=64 um) that cut each boost_mirror's supply in power-down are the cell supply_switch in fuse_core, and sense_channel has the test ports vddmf, vddmr (each leg's mirror supply), snf, snr (the sense nodes) and vload (the lower end of both loads, tied to vss in fuse_core) | the LVT mirror paths leak in power-down, and the mirror bench measures the copy error through these ports on the drawn channel |
| boost_mirror | Every shunt, copy and dummy unit has its body on vdd and its source on its leg's mirror supply | both legs' units share one n-well in the drawn mirror array |
| row_decoder | Ports ck, rd and en added, and wrb for the reference select driver | the address register needs the gated clock, and the reference gates follow the wordline timing |
| sense_latch | Port en added; the cross-coupled pfets are LVT (W/L 2/0.35) | it resets the latch in power-down; with standard pfets the latch held both outputs near 0.65 V for more than 18 ns at ss, 1.60 V, -40 C with 20 mV at its inputs |
| fuse_core | Ports bl0 to bl7 and wl0 to wl15 added | the array is a bench netlist of its own, so that a blown bit can be a bench resistor |
| bias_gen | The vclamp replica's 0.10 V is half IB1 in two res_high_po resistors in parallel and half a diode voltage divided by the same two resistors (W=16 L=0.5 diode fed by four pbias units) | IB1 times one resistor followed the resistor corner and temperature, and the bitline left 0.08 V to 0.12 V at two crossings (0.0746 V and 0.121 V); now 0.0903 V to 0.1096 V at the sign-off corners and every crossing (the record Bitline level over corners) |
| autoload_seq | Port read_error added; a read_en while busy waits with its address; the reset is released through two flops; 27 flops (13 of control, 8 of data, 4 for the waiting address, 2 that release the reset) where the plan has about a dozen | a word whose reads all fail must be reported and the autoload must still end; a request during the autoload must not be lost; the transistors leak 0.22 uA at ff, 1.98 V, 125 C with the clock stopped (make sequencer-spice on 9830391), a tenth of the 2 uA that the plan gives the sequencer; rst_n comes from the chip's power-on reset, asynchronous to clk |
| fuse_bit | A sky130_fd_pr__cap_mim_m3_1 of 4.5 um square (about 43 fF) across the strip, and the same capacitor in every bench cell that stands a resistor in for the strip | at each wordline edge the select gate couples charge into the fuse node, which a blown fuse of tens of kohm or more cannot restore, and without the capacitor an open fuse saw 0.434 V at ff, 1.98 V, -40 C |

## Running it

The main job is the typical autoload of the whole array through the sequencer's transistors, which prints each of the
16 words against the pattern. It is one ngspice run at tt, 1.80 V and 27 C of about 6 minutes on one core, and it
prints nothing until the words at its end:

```
make read
```

The project's own tests (the trip finder, the phase-margin and read checkers, the supply, model and sense benches'
measurements, the sequencer and flow benches' parsing, the crossings page writer, the reference-current
table, the datasheet's figures and the array generator's check):

```
make test
```

`make all` builds everything that the sign-off reads: the array netlists from their patterns, the drawn sense channel
with Magic, and the sequencer through the stock flow (about 80 s on two cores, `FLOW_HOME` pointing at
OpenROAD-flow-scripts) and as SPICE. `make signoff` runs the whole sign-off, as CI does, and `.ci/run` is the CI
script.

Records outside sign-off, each run once and kept in `doc/` or `model/`:

| Command | What it runs | Time |
|---|---|---|
| `make model-records` | the model bench at the five corners, then the model's trip resistance at 90 points of supply, temperature and process, and its plot | about 45 CPU min |
| `make autoload-5mhz` | the autoload bench's run through the sequencer's transistors at a 5 MHz clock, at tt | about 30 CPU min |
| `make sequencer-spice` | the sequencer's transistor netlist alone: its outputs at tt, and its supply current in power-down at ff, 1.98 V, 125 C with the clock running and stopped | about 5 min |
| `make noise` | .noise of one sense channel at its trip current, at tt and at ss at both temperature ends | about 1 min |
| `make iref-range` | the trip search without mismatch and the access bench at tt and at ss, 1.60 V, at -40 C and 125 C, with 8 uA, 10 uA and 12 uA into iref, and the Datasheet's table of them | about 28 CPU min, two runs at a time |
| `make datasheet-plots RUN=... COMMIT=...` | the Datasheet's curves from a sign-off run folder | seconds |

The shortest bench of each block also runs at the crossings of the specification's ranges that the sign-off corners
leave out (slow and cold at both supply ends, fast and hot at low supply, passives against transistors), on the
drawn channel, and the trip search with 40 mismatch samples runs at the three crossings of the passives at 1.60 V.
This run is outside sign-off and CI. It takes about 70 CPU minutes, four runs at a time (set `JOBS` to change
that), and rewrites the Crossings document in `doc/` from its results:

```
make crossings
```

The sign-off command `signoff` must be installed on the machine, with ngspice, Tcl, Icarus Verilog, Yosys, OpenROAD
and its flow scripts, and the SKY130 kit under `$PDK_ROOT`. It is the project's sign-off: only a run whose last line
is `SIGNOFF PASS` is signed off. `signoff/pending` lists what is still open: the two stretch rows that are missed,
the rows sense_settled and trip_settled, which wait for a read on settled sense nodes, the two misses of the trip
search at the crossings of the passives, and the CPU budget of the CI run, missed on the machine of the last run
(section Simulation time).

## Simulation time

The whole CI run has a budget of 180 CPU minutes, GNU time's user plus system time of `.ci/run`, which it prints at
its end, so that it fits a CI machine of two cores within CI's 120 minutes. The CI run on commit 00966eb took 144.7
CPU minutes (8534.9 s user, 149.1 s system) and 25 min 44 s of wall time on 8 cores: 23 min 32 s for the macro's
configuration (20 min 32 s of rows and 2 min 59 s of planted faults), 38 s for the drawn channel's, and the rest to
build the layout and run the flow and the tests. A second CI run, on commit ffd5977 (which changes only how four
scripts read their figures), gave every figure of the first to the last digit and took 162.6 CPU minutes (9590.0 s
user, 165.4 s system) and 28 min 59 s. Its long benches ran 5% to 16% slower than in the first run, and its short
ones up to 44%, on the same machine with nothing else on it, so the budget is judged on the larger figure. A third
CI run, on commit d832eb9 (which runs the supply and model benches' batch ngspice calls through one procedure), gave
every figure of the first again and took 135.9 CPU minutes (8007.0 s user, 147.6 s system) and 24 min 33 s. A fourth
CI run, on commit 2d94d08, added the sense bench's ten runs (13.3 min), gave every earlier figure again and took
135.0 CPU minutes (7941.5 s user, 155.7 s system) and 22 min 26 s, its other benches running faster than in the first
run. A fifth, on commit e59c2e9 (whose changes since the fourth are to documents), gave every figure of the fourth again and took 161.4 CPU
minutes (9516.8 s user, 169.3 s system) and 25 min 40 s, its long benches up to 62% slower than in the fourth, so
the budget now holds with 18.6 CPU minutes to spare on the larger figure. Before the changes below, `signoff run signoff/pistil_fuse.toml -j 6`
of commit 4285852 alone took 224.5 CPU minutes (13330 s user, 141 s system) on the same machine.

The CI run on commit c8d9b62, which adds the capacitor in fuse_bit and the column bench's blown cells above 5 kohm,
took 287.4 CPU minutes (17006.9 s user, 238.9 s system) and 46 min 25 s on 8 cores, 107.4 over the budget. The
budget is therefore missed on the machine of that run and stands in `signoff/pending`. Its benches took 1.5 to 3.0
times their time in the run on 2d94d08. On the three benches compared, the change costs little of that. Run side by
side on the same machine, the parent commit e2d6078 and commit b9186e3 (the circuit of c8d9b62) took 110 s and 117 s
for the access bench at tt, -40 C, 202 s and 206 s for the column bench at tt, -40 C and 18 s and 19 s for the step
bench at tt (`signoff sim`, wall time, six runs at once). The parent's column run thus took three times the 68 s
that a column run took in the run on 2d94d08. On two cores of this speed the whole run would take about 144 minutes,
over CI's 120.

Every transient bench states its largest time step and simulates only its 200 ns wake, its reads and the windows of
its figures. A step was chosen against a run of the same bench at the print step of 0.1 ns, at every point that
sign-off runs it at: the coarsest of 0.5, 0.3 and 0.2 ns was kept whose reads were all identical and whose figures
moved by less than 2 mV, 0.3 ns, 2% of a current or 0.5% of a trip resistance. The same tolerances hold for every
other change to a deck's numerics (options, simulated time, device bypass). The column bench and the trip search keep
the print step, since even at 0.2 ns the fuse-voltage peaks at the wordline edges and some trip points at 125 C moved
by more than that. The array and autoload benches judge their reads only, which were identical at 0.3 ns at all
eleven points, and leave the bitline peaks to the column bench. The trip bench's two margin reads run at 0.3 ns,
where the drawn channel's bench read alike at every point with dvalid within 0.2 ns. Every deck runs with ngspice's
KLU solver (`options = "klu"` in the configuration).

### Changes for the budget

Each change was compared with the sign-off run of commit 4285852 at every point at which sign-off runs that bench, by
`signoff sim` runs of the changed bench on the commits named. Those runs were made on the channel as drawn before the
compare part's rel track was removed, so they share the baseline's mismatch draw.

| Bench | Change | Compared | Reads | Largest move of a figure |
|---|---|---|---|---|
| array | the core driven from its ports with the sequencer's timing, inputs 1 ns after each edge, in place of the sequencer's transistors; device bypass; ends at 1058 ns (43f394e) | 11 points | every word right, before and after | none (errors 0 at every point) |
| autoload | the former array deck, the sequencer's autoload through its transistors, at the three points of its own rows; device bypass; ends once data_valid has fallen after autoload_done (43f394e, d0f0348) | 3 points | every word right and presented | none |
| supply | three runs summed: the macro in power-down from its operating point (no bypass), the macro's back-to-back reads from its ports (bypass), the sequencer alone beside a stand-in core (bypass) (75472a6) | 5 corners | every read right | idd_pd_ua 1.4% (tt, 0.003 uA), idd_read_ma 0.99% (sf) |
| trip | search from the sense-node balance with bracketing reads in place of an 8-step bisection, 5.7 reads on average; each read halted once dout is taken (c91d49d) | 80 samples | reads_ok 1 in every sample, margin reads identical | trip_ohm 0.37%; sigma over mean 0.0654 to 0.0654 at -40 C, 0.0713 to 0.0712 at 125 C |
| model | the transistor search without the margin reads (0f47ed2) | 5 corners | | transistor trip 0.40% (ff), trip_error_pct 3.58% to 3.97% |
| column | device bypass; ends at 1060 ns (1db50ae) | 10 points | identical | fuse_v_max 0.77 mV (ss, -40 C) |
| access | largest step 0.2 ns in place of 0.1 ns; ends at 310 ns (1db50ae, 5dd64e5) | 10 points | identical | access_ns 0.19 ns (ss, -40 C) |
| slowclock | device bypass; ends at 610 ns (1db50ae) | 2 points | identical | |

Levers measured and not used, each for the figure that it moved too far: device bypass in the trip bench (trip_ohm by
up to 3.3%, and by more than 0.5% in 26 of 40 samples at -40 C), in the access bench (access_ns by 0.317 ns at tt,
-40 C) and in the macro's power-down run (0.028 uA against 0.065 uA at tt); margin reads at 0.5 ns (dvalid by up to
0.33 ns for about a tenth of the time); and a largest step of 1 ns in the sequencer's supply run (its power-down
current by 5%). The notes on device bypass, on the trip search from the sense-node balance and on the supply current
from two runs give the detail.

The sequencer's transistors are kept at the autoload rows' three points, where its interface with the core can
change: the typical corner, the slowest first read after a wake (ss, 1.60 V, -40 C) and the fastest core beside the
sequencer's lowest supply (ff, 1.60 V, 125 C). Its function does not change with the corner otherwise. On commit
884b7d2 the same array run at tt took 203 s with the core driven from its ports, 358 s with the sequencer's
transistors beside it held in reset, and 435 s with them driving it, so their cost is in evaluating their 1636
devices at every step of the macro's run.

### Ledger

The ledger gives the run time of each bench, summed over its runs from the logs by `tclsh scripts/bench_times.tcl`.
That is the wall time of each single-threaded ngspice run, which equals its CPU time when no run waits for a core, as
in a CI run on a machine with nothing else on it. Sequencer is the CI run on commit 884b7d2, Budget the CI run on
commit 00966eb, after the changes above, the reset synchroniser and the removal of the rel track, Sense timing the
CI run on commit 2d94d08, which adds the sense bench, and Fuse capacitor the CI run on commit c8d9b62 on a slower
machine.

| Bench | Runs | Simulated time of a run | Largest step | Sequencer | Budget | Sense timing | Fuse capacitor |
|---|---|---|---|---|---|---|---|
| array | 11 | 1058 ns (1110 ns with the sequencer) | 0.3 ns, bypass | 89 min | 31.6 min | 29.2 min | 51.3 min |
| autoload | 3 | up to 1206 ns | 0.3 ns, bypass | in the array | 17.2 min | 16.7 min | 33.8 min |
| trip | 80 | two reads of 252 ns, then 4 to 11 (5.7 on average) of up to 50 ns | 0.1 ns, margin reads 0.3 ns | 68 min | 39.2 min | 30.3 min | 61.5 min |
| supply | 5 | 101 ns and 157 ns of the macro, about 1381 ns of the sequencer alone | 0.3 ns, bypass but for the macro's power-down | 48 min | 14.8 min | 11.5 min | 23.8 min |
| column | 10 | 1060 ns | 0.1 ns, bypass | 23 min | 15.6 min | 11.4 min | 32.6 min |
| access | 10 | 310 ns | 0.2 ns | 20 min | 12.4 min | 9.8 min | 16.6 min |
| model | 5 | block simulations, one trip search without margin reads and four column reads | | 5.8 min | 2.9 min | 2.6 min | 6.3 min |
| slowclock | 2 | 610 ns | 0.5 ns, bypass | 2.1 min | 1.6 min | 1.5 min | 3.0 min |
| step | 5 | 450 ns | 0.1 ns | 39 s | 45 s | 45 s | 109 s |
| loop, mirror | 10 | ac and dc | | 28 s | 36 s | 30 s | 45 s |
| sequencer, flow | 2 | Icarus, and OpenSTA on the routed sequencer | | 2 s | 2 s | 2 s | 3 s |
| channel (its own configuration) | 10 | two reads of 252 ns | 0.3 ns | 3.8 min | 2.6 min | 2.6 min | 7.8 min |
| sense | 10 | two first reads after a wake, their held reads to 350 ns past the strobe, a trip search without the margin reads, a dc sweep and two latch reads | 0.2 ns, trip search 0.1 ns | | | 13.3 min | 38.7 min |
| total of the benches | | | | 258 min | 139.3 min | 130.0 min | 277.8 min |

The runs of the benches add up to 139.3 min of the 144.7 CPU minutes in the run on 00966eb, to 130.0 min of
the 135.0 in the run on 2d94d08, and to 277.8 min of the 287.4 in the run on c8d9b62. The CI run on e59c2e9, with
the same benches on a slower machine, took 161.4 CPU minutes (9516.8 s user, 169.3 s system), 18.6 under the budget,
and the run on c8d9b62 is the largest of these runs. The rest is the planted faults (the model fault's five model
runs most of it), the build (Magic and the stock flow) and the tests. CI prints both
configurations' times, the ledger of its own run and its user and system time.
