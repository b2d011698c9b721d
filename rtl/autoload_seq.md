# autoload_seq

autoload_seq is the only logic outside fuse_core. After reset it wakes the core, reads all 16 words back to back,
presents each on data with data_valid, and powers the core down. It then serves single reads that the chip asks for
with read_en. It is synthesisable SystemVerilog (`rtl/autoload_seq.sv`) and goes through the kit's stock OpenROAD
flow on sky130hd. Every flop is clocked through one sky130_fd_sc_hd__dlclkp_1 clock gate, instantiated in the RTL,
that stops the clock in power-down.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | clock, 20 MHz at most, also the core's clock |
| rst_n | in | reset, asserted low at any time and released synchronously to clk |
| read_en | in | read request, sampled at a rising edge |
| addr[3:0] | in | word address, captured at the edge that samples read_en |
| data[7:0] | out | the last word read, held in power-down |
| data_valid | out | high for one cycle when data holds a new word |
| autoload_done | out | high from the end of the autoload until the next reset |
| read_error | out | high for one cycle in place of data_valid when a word failed every attempt |
| en | out to fuse_core | core power enable |
| rd, a[3:0] | out to fuse_core | read request and word address, registered by the core at a rising edge |
| dout[7:0], dvalid | in from fuse_core | read data and its flag, held until just after the next rising edge |

## Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| en, rd, a | 6 | 0 | the core's inputs, with a as both the autoload's word counter and the user read's address |
| in_flight | 1 | 0 | a word is due at this edge |
| count | 2 | 0 | wake cycles, then attempts of the word being read |
| pending, pending_addr | 5 | pending only | a request that waits while the core is busy |
| autoload_done, data_valid, read_error | 3 | 0 | outputs to the chip |
| data | 8 | 0 | the last word |

pending_addr has no reset because it is read only while pending is set.

## Operation

### Read handshake

The core registers rd and a at a rising edge. If the sequencer drives a request after edge n, the core starts the
read at edge n+1 and holds dout and dvalid until just after edge n+2, where the sequencer takes them. Reads can
follow each other every cycle, so while word w is taken at edge n+2, the core starts word w+1 at the same edge.

### Autoload

The first rising edge after rst_n is released raises en, and count then runs through the four wake cycles (t_wake,
200 ns at 20 MHz). rd rises after the fourth edge with en high, so the first read starts five cycles after en rose.
a steps through words 0 to 15, one request every cycle. Each word taken is presented on data with data_valid high
for the next cycle. Word 15 is taken 21 edges after the one that raised en. autoload_done rises with its data_valid
and en falls, so the core is powered down. The core clears dout while en is low, and data keeps word 15.

### Power-down and the clock gate

The gate's enable is `~autoload_done | en | data_valid | read_error | read_en | pending`. The clock therefore runs
from reset to the end of the autoload, stays on until data_valid or read_error has fallen, and stops after that.
read_en reaches the enable directly, so a request in power-down opens the gate for the edge that samples it.

### User reads

In power-down, read_en at a rising edge loads addr into a at that edge and raises en. a then holds while the core
wakes (four cycles, as in the autoload), the request is issued and the word is taken. A one-cycle request whose
address changes at the next edge therefore returns the word it asked for. en falls at the edge that takes the word,
and data_valid or read_error is high for the cycle after it.

### Requests while busy

read_en during the autoload, during its wake, or during a user read and its wake is stored with its address in
pending. As soon as the current word is taken (word 15 for the autoload), the stored request goes to the core, which
is still awake, and it is answered like a user read without a second wake. One request can wait. read_en is ignored
while a request waits, so the chip must wait for data_valid or read_error of a request made while the sequencer is
busy before it raises read_en again. A request sampled at the very edge that takes the last word is stored as en
falls, and is then served from power-down with a wake.

### Read errors

A read that ends without dvalid is retried, up to three times (four attempts). In the autoload the next word has
already been started when a failure is seen, so it is dropped and requested again after the retry, and each retry
costs two cycles. After the last attempt read_error is high for one cycle in place of data_valid, data keeps its
previous word, and the autoload goes on with the next word. On a core that never answers the autoload still ends,
with 16 read_error pulses.

## Timing constraints

`flow/constraint.sdc` holds the 50 ns clock and the port budgets below, with 0.25 ns of setup uncertainty and a 5%
derate (set_timing_derate -early 0.95 -late 1.05).

| Ports | Max | Min | Reason |
|---|---|---|---|
| rst_n, read_en, addr | 10 ns in | 1 ns in | launched by the chip's own registers on clk |
| data, data_valid, autoload_done, read_error | 10 ns out | 0 ns out | captured by the chip's registers on clk |
| dout, dvalid | 40 ns in | 1 ns in | the 40 ns access time limit after the edge that starts the read, and the core model's hold of about 1 ns after the edge that samples them |
| en, rd, a | 10 ns out | 0 ns out | registered by the core at the next edge |

Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs carry 20 fF.

## Implementation

`flow/run_flow.tcl` runs the stock flow (`make -f $FLOW_HOME/Makefile`, `flow/config.mk`) into `build/flow` on two
cores. It repairs at two corners, slow (sky130_fd_sc_hd__ss_n40C_1v60, the slowest Liberty at 1.60 V) and fast
(sky130_fd_sc_hd__ff_n40C_1v95, the fastest), with DONT_BUFFER_PORTS = 1 and a clock tree of
sky130_fd_sc_hd__clkbuf_2 without dummy loads. The figures below are from `make all` and the sequencer and flow
benches on commit 2026232, after `make clean`.

| Figure | Value |
|---|---|
| cells after synthesis | 124, of which 25 flops (21 dfrtp_1, 4 edfxtp_1) and the clock gate |
| cells in the final netlist | 127 logic cells, among them the same 25 flops, 3 clkbuf_2 of the clock tree, 2 dlygate4sd3_1 for hold and 4 buffers for fanout, and 52 taps and 448 fill cells |
| die | 70.8 um by 70.8 um, 1514 um2 of cells |
| routing and antenna violations | 0 |
| slow corner slack, setup and hold | 7.707 ns and 0.269 ns |
| fast corner slack, setup and hold | 9.324 ns and 0.342 ns |
| flow run time | 78 s on two cores (55 s to 76 s in earlier runs of the same flow on a busier or quieter machine) |

The worst setup path starts at dvalid, whose 40 ns budget leaves 10 ns for the logic. The worst hold paths run from
dout to data and from rst_n to the flops' reset (removal), because the clock reaches the flops through the gate and
the tree, and the flow put a delay cell on rst_n and on dout6.

## Transistor netlist

`make sequencer-netlist` types the flow's final database out as `build/seq/autoload_seq.spice` with
`scripts/cell_spice.tcl`. The file holds one subcircuit, fill and tap cells included, followed by the subcircuits of
the kit's cells that it uses, copied from `sky130_fd_sc_hd.spice`. Every cell's VPWR and VPB go to vdd and its VGND
and VNB to vss. Its ports are, in order:

    clk rst_n read_en addr0 addr1 addr2 addr3 data0 ... data7 data_valid autoload_done read_error
    en rd a0 a1 a2 a3 dout0 ... dout7 dvalid vdd vss

`make sequencer-spice` simulates it as transistors through `.lib .../libs.tech/combined/sky130.lib.spice`, in two
runs on one core. The first, at tt, 1.80 V, 27 C, releases reset with the clock running, feeds dvalid and dout from
pulse sources, and checks that en rises at the first edge, rd four edges later, that a counts 1 to 6 over the next
edges and that data follows dout. It also checks that the clock gate's nfet comes out at W = 0.65 um and L = 0.15 um,
since the kit's cell netlists give sizes such as `w=650000u`, which are right only under the combined library's
`scale=1.0u`. The second runs the whole autoload at ff, 1.98 V, 125 C and measures the supply current in power-down,
first with clk still running at 20 MHz, then with it stopped.

| Figure (make sequencer-spice on commit 2026232) | Value |
|---|---|
| supply current while reading, tt, 1.80 V, 27 C, 20 MHz | 18.1 uA |
| power-down, ff, 1.98 V, 125 C, clk running at 20 MHz | 0.419 uA |
| power-down, ff, 1.98 V, 125 C, clk stopped (leakage) | 0.214 uA |

The kit's cell netlists give no drain and source areas, so junction leakage and capacitance are not in these
figures. In a run outside make on the same netlist with areas added for 0.29 um of diffusion beside every gate, the
power-down current at ff, 1.98 V, 125 C rose to 0.220 uA with the clock stopped and to 0.457 uA with it running.
`make sequencer-spice` took 5 minutes on one core.

## Verification

`benches/sequencer.tcl` is the command bench `sequencer`. It compiles `benches/sequencer_tb.sv` with the core model
(`model/fuse_core_model.sv`) and `benches/sequencer_reset_tb.sv` in Icarus (`iverilog -g2012 -DFUNCTIONAL
-DUNIT_DELAY=#1`, with the kit's Verilog models for the clock gate), once on the RTL and once on the flow's final
netlist, and prints `failures` and `reset_unknowns` summed over both. Every check that fails counts one failure.

| Case | Checks |
|---|---|
| autoload at 20 MHz and at 5 MHz | 16 words in order on consecutive cycles, requests to addresses 0 to 15, five cycles of en before the first read, 22 edges from reset release to autoload_done, then en low, data held, the gated clock stopped |
| one-cycle user read of word 5, address then 9 | word 5, one read at address 5, a full wake |
| read_en during a user read's wake | both words, in order |
| read_en during the autoload, and during its wake | the autoload unchanged, then the requested word |
| two failing reads | the right word after three attempts |
| a read whose dvalid never comes | one read_error, four attempts, data unchanged |
| autoload with three failing reads | all 16 words right |
| autoload on a core that never answers | autoload_done, 16 read_error pulses |
| reset in the middle of the autoload | every output cleared within 2 ns, then a whole autoload |

The reset test asserts rst_n at power-up with every input unknown, stops and restarts the clock, releases reset and
drives random inputs from a fixed seed for 400 cycles, resets again with unknown inputs, and counts every sample at
which an output is X or Z, taken at each output change and every quarter period. Both benches took about 0.3 s
each on either view.

The planted fault `early_sample` (`tests/faults/early_sample.patch`) makes the sequencer expect each word at the
edge after the request instead of the one after that. In `signoff run signoff/pistil_fuse.toml --only faults` on
commit 4594488 the bench counted 138 failures with it, on the RTL.

`benches/flow.tcl` is the command bench `flow`. It takes the detailed router's last violation count and checks it
against the router's DRC report, then runs OpenSTA on `6_final.odb` with its extracted parasitics once per corner,
with only that corner's Liberty loaded, the project's SDC, propagated clocks and the 5% derate. It adds the antenna
violations that check_antennas finds, and prints `violations`, `slack_slow_ns` and `slack_fast_ns`, the worse of
setup and hold at each corner.
