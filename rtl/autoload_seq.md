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
| rst_n | in | reset, asserted low at any time, asynchronous to clk |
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
| reset_sync | 2 | 0, on rst_n | reset synchroniser, whose second flop resets every register below |
| en, rd, a | 6 | 0 | the core's inputs, with a as both the autoload's word counter and the user read's address |
| in_flight | 1 | 0 | a word is due at this edge |
| count | 2 | 0 | wake cycles, then attempts of the word being read |
| pending, pending_addr | 5 | pending only | a request that waits while the core is busy |
| autoload_done, data_valid, read_error | 3 | 0 | outputs to the chip |
| data | 8 | 0 | the last word |

pending_addr has no reset because it is read only while pending is set.

## Operation

### Reset

rst_n comes from the chip's power-on reset and is asynchronous to clk. Its falling edge clears the two flops of
reset_sync at once, and reset_sync[1] in turn clears every other register. After rst_n rises, reset_sync
shifts in ones at the next two rising edges of the gated clock, and every register leaves reset at the second. A
release close to an edge can leave reset_sync[0] metastable, and it then has a whole cycle to settle before
reset_sync[1] samples it.

reset_sync runs on the gated clock and not on clk. While reset_sync[1] is low, autoload_done is held low, so the gate
is open through reset and its release, and it stops in power-down as for every other flop. On clk each of the two
flops would draw about 0.57 uA in power-down at ff, 1.98 V and 20 MHz (the CLK pin's internal energy of 0.048 pJ a
cycle and its 2 fF in the kit's sky130_fd_sc_hd__ff_100C_1v95 Liberty for dfrtp_1). That is 1.1 uA of the 5 uA
power-down limit, of which the macro (1.82 uA) and the sequencer (0.45 uA) take 2.27 uA in the CI run on commit
884b7d2. On the gated clock the release also leaves reset_sync[1] through the same clock tree that clocks the flops it
resets, so the removal check does not lose the insertion delay of the gate and the tree (0.33 ns at the fast corner).

### Read handshake

The core registers rd and a at a rising edge. If the sequencer drives a request after edge n, the core starts the
read at edge n+1 and holds dout and dvalid until just after edge n+2, where the sequencer takes them. Reads can
follow each other every cycle, so while word w is taken at edge n+2, the core starts word w+1 at the same edge.

### Autoload

The third rising edge after rst_n is released raises en, since reset_sync takes the first two, and count then runs
through the four wake cycles (t_wake, 200 ns at 20 MHz). rd rises after the fourth edge with en high, so the first
read starts five cycles after en rose. a steps through words 0 to 15, one request every cycle. Each word taken is presented on data with data_valid high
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
| rst_n | false path | | the power-on reset, asynchronous to clk and released by reset_sync |
| read_en, addr | 10 ns in | 1 ns in | launched by the chip's own registers on clk |
| data, data_valid, autoload_done, read_error | 10 ns out | 0 ns out | captured by the chip's registers on clk |
| dout, dvalid | 40 ns in | 1 ns in | the 40 ns access time limit after the edge that starts the read, and the core model's hold of about 1 ns after the edge that samples them |
| en, rd, a | 10 ns out | 0 ns out | registered by the core at the next edge |

Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs carry 20 fF.

## Implementation

`flow/run_flow.tcl` runs the stock flow (`make -f $FLOW_HOME/Makefile`, `flow/config.mk`) into `build/flow` on two
cores. It repairs at two corners, slow (sky130_fd_sc_hd__ss_n40C_1v60, the slowest Liberty at 1.60 V) and fast
(sky130_fd_sc_hd__ff_n40C_1v95, the fastest), with DONT_BUFFER_PORTS = 1 and a clock tree of
sky130_fd_sc_hd__clkbuf_2 without dummy loads. The figures below are from `tclsh flow/run_flow.tcl` (the recipe of
`make flow`) and `signoff sim signoff/pistil_fuse.toml flow sequencer` on commit 9830391.

| Figure | Value |
|---|---|
| cells after synthesis | 133, of which 27 flops (23 dfrtp_1, 4 edfxtp_1) and the clock gate |
| cells in the final netlist | 143 logic cells, among them 27 flops (22 dfrtp_1, a dfrtp_2 for reset_sync[1], which drives the 21 register resets, and 4 edfxtp_1), 3 clkbuf_2 of the clock tree, 7 dlygate4sd3_1 for hold and 7 buffers for fanout, and 67 taps and 482 fill cells |
| die | 72.6 um by 72.6 um, 1670 um2 of cells |
| routing and antenna violations | 0 |
| slow corner slack, setup and hold | 7.288 ns and 0.115 ns |
| fast corner slack, setup and hold | 9.208 ns and 0.099 ns |
| flow run time | 87 s on two cores (55 s to 78 s in earlier runs before the reset synchroniser, on a busier or quieter machine) |

The worst setup path starts at dvalid, whose 40 ns budget leaves 10 ns for the logic. The worst hold-type paths are
the removal checks from reset_sync[1] to the registers' resets (data[4] at both corners). reset_sync[1] is clocked
from the same clock tree leaf as the flops that it resets, so the release arrives one clock-to-output delay after
their edge, against a removal time of about 0.27 ns at the fast corner. rst_n itself is a false path. The flow put
delay cells on seven of the dout bits for their 1 ns input hold.

## Transistor netlist

`make sequencer-netlist` types the flow's final database out as `build/seq/autoload_seq.spice` with
`scripts/cell_spice.tcl`. The file holds one subcircuit, fill and tap cells included, followed by the subcircuits of
the kit's cells that it uses, copied from `sky130_fd_sc_hd.spice`. Every cell's VPWR and VPB go to vdd and its VGND
and VNB to vss. Its ports are, in order:

    clk rst_n read_en addr0 addr1 addr2 addr3 data0 ... data7 data_valid autoload_done read_error
    en rd a0 a1 a2 a3 dout0 ... dout7 dvalid vdd vss

`make sequencer-spice` simulates it as transistors through `.lib .../libs.tech/combined/sky130.lib.spice`, in two
runs on one core. The first, at tt, 1.80 V, 27 C, releases reset with the clock running, feeds dvalid and dout from
pulse sources, and checks that en rises at the third edge after the release, rd four edges later, that a counts 1 to 6 over the next
edges and that data follows dout. It also checks that the clock gate's nfet comes out at W = 0.65 um and L = 0.15 um,
since the kit's cell netlists give sizes such as `w=650000u`, which are right only under the combined library's
`scale=1.0u`. The second runs the whole autoload at ff, 1.98 V, 125 C and measures the supply current in power-down,
first with clk still running at 20 MHz, then with it stopped.

| Figure | make sequencer-spice on commit 9830391 | the same on commit 2026232, before reset_sync |
|---|---|---|
| supply current while reading, tt, 1.80 V, 27 C, 20 MHz | 18.5 uA | 18.1 uA |
| power-down, ff, 1.98 V, 125 C, clk running at 20 MHz | 0.427 uA | 0.419 uA |
| power-down, ff, 1.98 V, 125 C, clk stopped (leakage) | 0.222 uA | 0.214 uA |

The two flops of reset_sync and the larger netlist add 8 nA in power-down with the clock running or stopped alike,
which is leakage alone, since reset_sync is clocked from the gate. The kit's cell netlists give no drain and source
areas, so junction leakage and capacitance are not in these figures. In a run outside make on the netlist of commit
2026232 with areas added for 0.29 um of diffusion beside every gate, the power-down current at ff, 1.98 V, 125 C
rose to 0.220 uA with the clock stopped and to 0.457 uA with it running. `make sequencer-spice` took 4 min 21 s on
one core of a busy machine.

## Verification

`benches/sequencer.tcl` is the command bench `sequencer`. It compiles `benches/sequencer_tb.sv` with the core model
(`model/fuse_core_model.sv`) and `benches/sequencer_reset_tb.sv` in Icarus (`iverilog -g2012 -DFUNCTIONAL
-DUNIT_DELAY=#1`, with the kit's Verilog models for the clock gate), once on the RTL and once on the flow's final
netlist, and prints `failures` and `reset_unknowns` summed over both. Every check that fails counts one failure.

| Case | Checks |
|---|---|
| autoload at 20 MHz and at 5 MHz | 16 words in order on consecutive cycles, requests to addresses 0 to 15, five cycles of en before the first read, 24 edges from reset release to autoload_done, then en low, data held, the gated clock stopped |
| one-cycle user read of word 5, address then 9 | word 5, one read at address 5, a full wake |
| read_en during a user read's wake | both words, in order |
| read_en during the autoload, and during its wake | the autoload unchanged, then the requested word |
| two failing reads | the right word after three attempts |
| a read whose dvalid never comes | one read_error, four attempts, data unchanged |
| autoload with three failing reads | all 16 words right |
| autoload on a core that never answers | autoload_done, 16 read_error pulses |
| reset in the middle of the autoload | every output cleared within 3 ns (two flop delays of the netlist's unit-delay models), then a whole autoload |

The reset test asserts rst_n at power-up with every input unknown and stops and restarts the clock in reset. It then
releases rst_n at four phases of the clock: a quarter period before a rising edge, at the edge, 0.2 ns after it and
at the falling edge. At each phase a stand-in for the core answers every read with a word that names its address,
and the test checks a whole autoload, resets from power-down, resets again in the middle of the next autoload, and
checks the autoload after that. Each reset must clear every output within 3 ns. In each checked autoload en must rise
at the third rising edge after the release (the second or the third after a release at the edge itself), the reads
must start at addresses 0 to 15 in order, the words 0 to 15 must be presented in order without read_error, and
autoload_done must rise 21 edges after en. The test then releases reset and drives random inputs from a fixed seed
for 400 cycles, resets again with unknown inputs and does the same, and counts every sample at which an output is X
or Z, taken at each output change and every quarter period. Its checks count as failures of the bench. The bench
makes 355 checks and the reset test 316 on each view, and the two took about 0.5 s together on either view.

The planted fault `early_sample` (`tests/faults/early_sample.patch`) makes the sequencer expect each word at the
edge after the request instead of the one after that. In signoff's fault check with the sequencer bench alone on
commit 9830391 the two benches counted 231 failures with it, on the RTL (138 on commit 4594488, before the reset
test checked the autoload).

`benches/flow.tcl` is the command bench `flow`. It takes the detailed router's last violation count and checks it
against the router's DRC report, then runs OpenSTA on `6_final.odb` with its extracted parasitics once per corner,
with only that corner's Liberty loaded, the project's SDC, propagated clocks and the 5% derate. It adds the antenna
violations that check_antennas finds, and prints `violations`, `slack_slow_ns` and `slack_fast_ns`, the worse of
setup and hold at each corner.
