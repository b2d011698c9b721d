Design review
=============

The plan of pistil-fuse was reviewed before design work by reading it against the specification. Each finding
below was worked through as a concrete case. The table keeps the failing case, its severity, the fix built into the
circuits, and the bench or run that covers it. A second reading of the plan added the cases R1 to R3, and a run of
the macro the case R4.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A wordline falls on an intact cell while the shunt still carries about 205 uA. ga recovers slowly, the
       bitline charges toward vdd within 1 to 2 ns, and the next fuse sees up to about 0.8 V (ss, 1.60 V, -40 C,
       20 MHz).
     - high
     - ga is held at vdd between reads by a PMOS switch in fvf_clamp (gate rel). read_timer drops rel as soon as
       every latch is done and drops wlen a few ns later, so the cell drains the bitline before its wordline falls.
     - column bench, row fuse_voltage, at every corner and at -40 C and 125 C
   * - DR2
     - With IB1 at 5 uA and about 1.5 pF on ga, the clamp loop needs about 30 ns to settle to 1%, against a 12 ns
       budget.
     - high
     - IB1 is 20 uA and the bleed 30 uA per clamp.
     - access bench (row access_time), trip bench (row trip_spread)
   * - DR3
     - A free-running clock in power-down draws more than the 5 uA limit in the sequencer's flops.
     - high
     - read_timer gates the core's clock with en through a latch, so nothing inside fuse_core toggles in
       power-down. The sequencer clocks every flop through one sky130_fd_sc_hd__dlclkp_1, which stays open until
       data_valid has fallen and which read_en and reset open again.
     - supply bench with the clock at 20 MHz through power-down and the sequencer as transistors in a run of its
       own beside a stand-in core (row powerdown_current)
   * - DR4
     - The rows cause 220 to 310 CPU minutes of simulation, over the 30-minute target on 8 cores.
     - medium
     - The trip search runs in one ngspice session over 1 to 4 kohm. It reads the range's centre and the
       sense-node balance that this read gives, then bisects a window below the balance of both reads to a bracket
       of 0.5%, in 5.7 reads on average where a bisection takes 8, and each read halts once dout is taken. It fails
       when the read does not change across that range.
     - CI log: wall time of the sign-off run and CPU time of each bench
   * - DR5
     - A 10 kohm vclamp replica resistor puts the bitline at 0.05 V, which halves every leg current.
     - medium
     - The replica in bias_gen sets 0.10 V across its source resistors: half of it is IB1 in two resistors in
       parallel and half is a diode voltage divided by the same two resistors, which follows neither the
       resistor corner nor, to first order, temperature. The bitline stays within 0.08 V to 0.12 V at the five
       sign-off corners and at the seven crossings (0.0903 V to 0.1096 V; the analysis and three attempts are in
       the record Bitline level over corners).
     - mirror bench prints vbl at every corner; make crossings
   * - DR6
     - The shunt drain sits one cascode VSG above vcasp, which falls with current, so at the trip current the
       output cascode is left 0.03 to 0.16 V and the copy error near the top of the swing is far above 1%.
     - high
     - vcasp comes from a replica of the shunt and its cascode at the trip current, so ds sits near VDD-0.25 V
       there.
     - mirror bench at the trip current over the sense-node swing (row copy_error)
   * - DR7
     - A sense node at 0.50 V gives an NMOS-input latch less gate drive than its threshold at ss, -40 C, so the
       latch takes hundreds of ns.
     - medium
     - The sense-node loads put the reference node at least 0.25 V above the input pair's threshold at the trip
       current at every corner.
     - access bench at ss, -40 C (row access_time), trip bench (row read_margin)
   * - DR8
     - In power-down the bench keeps forcing 10 uA into iref. With the diode input opened, the pin charges above vdd
       and the current flows into vdd, hiding leakage and starting every mirror far above its current at the next
       wake.
     - high
     - An NMOS switch in bias_gen shorts iref to vss while en is low. Every bench wakes the macro with the bias
       nodes at 0 V.
     - supply bench prints the iref pin voltage in power-down (row powerdown_current); array bench wakes from
       power-down (rows pattern_typical and pattern_low_supply)
   * - R1
     - No mismatch run used the real sense strobe. With the trip bench supplying its own late sae, a timer that
       fires before the reference leg has settled passes every row, and on silicon latch offset and timer spread
       act on unsettled sense nodes.
     - high
     - The trip bench runs bias_gen, read_timer, row_decoder and two wl_driver as transistors around the column,
       so mismatch acts on the strobe too. The settling was limited by the slew of ga from vdd (about 2 pF), so a
       preslew device in each fvf_clamp, gated by kick from read_timer and stopped by vlim from a replica in
       bias_gen, now takes ga to the shunt's level within about 5 ns. The sense nodes then settle about 5 ns before
       sae at sf, 1.60 V, -40 C. boost_amp holds its idle state between reads, so the first read after a wake
       settles like every other.
     - trip bench (rows read_margin and trip_spread, 40 samples at ss, -40 C and 125 C); access bench
   * - R2
     - A user read from power-down presents read_en with addr = 5 for one cycle and then addr = 9. If the sequencer
       lets row_decoder register the address only after the four wake cycles, word 9 comes back flagged valid.
     - high
     - The sequencer loads addr into a, the core's address, at the edge that accepts read_en, and holds it through
       the wake until the word is taken.
     - sequencer bench (row sequencer_bench): a one-cycle read of word 5 whose address then changes to 9
   * - R3
     - The end of dvalid was undefined. If dvalid falls a fixed delay after the read, a sequencer clocked at 5 MHz
       samples it after it has fallen and autoload waits forever.
     - high
     - read_timer holds dvalid until a short hold time after the next rising clock edge, and the latches hold dout
       until the next read's strobe, so a sequencer samples both at its next edge at any clock rate up to 20 MHz.
     - read checker of the array, column and access benches (dvalid sampled before and after the next edge);
       slow-clock bench at 5 MHz at tt and at ss, 1.60 V, -40 C (row slow_clock_read); the sequencer bench's
       autoload at 5 MHz around the core model; the sequencer's transistors in an autoload at 5 MHz, recorded
       once outside sign-off (make autoload-5mhz)
   * - R4
     - Blown fuses of tens of kohm or more saw up to 0.43 V at wordline edges, from select-gate charge.
     - high
     - A 43 fF capacitor across each strip.
     - column bench, blown cells 5 kohm to open (row fuse_voltage)

Layout, logic and model
-----------------------

The parts that follow the whole circuit (the drawn sense channel, the autoload sequencer, the model and the sign-off
time) were reviewed once more by reading the specification, the plan and the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2
     - The two legs' mirror units share one array and so one n-well. With each leg's units on their own switched
       supply as body, a tap to both supplies shorts them and a tap to one puts 20 bodies on the wrong net, and LVS
       fails.
     - high
     - Every mirror unit and dummy of boost_mirror has its body on vdd and its source on its leg's mirror supply
       (vddmf or vddmr). The power-down switches are the cell supply_switch in fuse_core.
     - LVS of the drawn channel in its own configuration
   * - P4
     - The copy error could not be measured through the drawn channel's ports. The mirror supply was behind its
       switch inside the cell, and a forced sense node also drove the 64 kohm load, whose current at the top of
       the swing exceeds the copy.
     - medium
     - vddmf and vddmr (the mirror supplies), snf and snr (the sense nodes) and vload (the lower end of both
       loads) are ports of sense_channel. The mirror bench drives each mirror supply from its own source, leaves
       vload open and forces the sense nodes, so the current in each forcing source is exactly the copy.
     - mirror bench on the channel (row copy_error)
   * - P5
     - The schematic sign-off alone took 244 to 259 CPU minutes, over the 30-minute aim, before the extracted
       channel, the sequencer's transistors, the model and the flow.
     - medium
     - Every transient states its largest time step, idle simulated time is cut and every deck runs with KLU.
       The README keeps a time ledger of each bench's run time. The CI run on commit 8177980 took 21 min 15 s
       with the extracted channel in every channel bench, before the sequencer, the model and the flow; the CI
       run on commit 884b7d2, with all of them, took 39 min 50 s, over the aim, because the sequencer's
       transistors more than double each array and supply run. The pattern rows now drive the core from its ports,
       the sequencer's transistors run in the autoload rows' three points and alone in the supply bench, the trip
       search takes 5.7 reads where it took 8, and device bypass runs where it holds every figure. The CI run on
       commit 00966eb took 144.7 CPU minutes (GNU time's user plus system time) and 25 min 44 s on 8 cores, and
       a second and a third one on ffd5977 and d832eb9, with the same figures, 162.6 CPU minutes in 28 min 59 s
       and 135.9 CPU minutes in 24 min 33 s, and a fourth on 2d94d08, which adds the sense bench, 135.0 CPU minutes
       in 22 min 26 s, all within the 180 CPU-minute budget.
     - CI log (GNU time's user plus system time of the whole run, wall time of each configuration and run time of
       each bench), README section Simulation time
   * - P1
     - A sequencer that samples dout and dvalid one edge early takes the previous word.
     - high
     - The sequencer samples at the second edge after it drives the request and reads every cycle, and the model
       of the core holds dout and dvalid past the next edge as the core does.
     - sequencer bench (row sequencer_bench) with the planted fault early_sample, which samples one edge early and
       fails it; the autoload bench's autoload through the sequencer's transistors (rows autoload_typical,
       autoload_slow and autoload_fast)
   * - P3
     - The sequencer's leakage at ff, 125 C, with the analog part's 2.24 uA, can exceed the 5 uA power-down limit.
     - medium
     - The flow adds no port buffers. The sequencer has 27 flops, more than the dozen planned (13 of control, the
       8 of data, and 4 for the address of a request that waits), and 2 more release its reset. Its transistors
       draw 0.22 uA at ff, 1.98 V, 125 C with the clock stopped (make sequencer-spice on commit 9830391), against
       the 2 uA that the plan gives it.
     - supply bench with the sequencer as transistors in a run of its own beside a stand-in core (row
       powerdown_current)

Beyond the specification
------------------------

Once every row was met, the plan's later parts (the sense timing over temperature, the sign-off time budget, the
drawn array and the margin-read mode) were reviewed in one more pass by reading the specification, the plan, the
circuit as built and its measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A strobe that only waits for the sense nodes cannot meet the access limit. At ss, 1.60 V, 125 C they start
       from 0 V and rise with a time constant of about 13 ns, so 95% of their level comes about 40 ns after the
       edge, and dvalid later still.
     - high
     - Open. The sense path must reach its level faster (legs biased between reads, nodes preset near their
       level, or a lower load carrying a larger copy) and the strobe must then track it, as the plan's section
       Sense timing over temperature sets out. Not built yet. The sense bench's settle_ns gives the earliest
       strobe at which the read would be settled, and the note on sense-path settling the changes measured so far
       (a keep-alive into ds and IB1 at 40 uA take the worst point from 51 ns to 39 ns on the schematic with the
       drawn wiring, and with a 1:2 mirror and a strobe from an nfet threshold trip_settled is met at every point
       and sense_settled at eight, though one intact cell then misreads)
     - the access bench (rows access_time and access_time_stretch, the stretch missed), and the sense bench's row
       sense_settled at every corner and both temperature ends, missed at all ten points with shares of 0.286 to
       0.926 in the CI run on c8d9b62, and pending until the new sense timing
   * - Q2
     - A settled share of the sense-node difference is 0/0 for a cell at the trip point, and a read allowed to
       time out near balance would fail the trip search, which gives a sample no figure when any read ends
       without dvalid.
     - medium
     - Open. The settled share is to be judged on 500 ohm and 5 kohm cells, and the trip point as the strobed
       trip without mismatch within 2% of the DC trip point of the same circuit. Every read of any resistance must
       end with dvalid, and the latch must decide within 3 ns of sae at 1 mV.
     - the sense bench's rows sense_settled, trip_settled and latch_decision at every corner and both
       temperature ends (CI run on c8d9b62): trip_settled is missed at nine points with 0.19% to 11.17%, and
       latch_decision is met with 1.19 ns to 2.14 ns. The trip search with 40 samples at the
       crossings of the passives runs in make crossings, which lists every sample without a figure as a miss. On
       commit b05c7e0 it gave 7 such samples at ss with low passives, 1.60 V, 125 C, and a spread of 0.0860 at
       -40 C (the Crossings document)
   * - Q3
     - The sign-off time targets did not add up. With the levers measured before (device bypass, a larger step)
       the run still came to about 205 CPU minutes against the budget.
     - medium
     - The budget is 180 CPU minutes for the whole CI run, and every part of it rests on a measured gain. The
       levers used, and the comparison of each changed deck at every point, are in the README's section
       Simulation time.
     - CI log: GNU time's user plus system time of the whole run, printed at its end (144.7, 162.6 and 135.9 CPU
       minutes in the CI runs on commits 00966eb, ffd5977 and d832eb9, and 135.0 on 2d94d08 with the sense bench; 287.4
       on c8d9b62 on a slower machine, over the budget and pending), and the README's ledger
   * - Q4
     - A blown bit drawn as a bench resistor with a copy of the select device has no bitline or wordline segment,
       so a bitline with blown bits extracts in pieces and LVS fails. Keeping the drawn strip and adding the
       resistor puts them in parallel (about 370 ohm), and every blown bit reads intact.
     - high
     - Open, with the drawn array. The array is to be drawn with a strip at every position for its DRC and LVS,
       and the benches use two leaves, the strip and the bit cell with its select device and wire segments, so a
       blown position swaps the strip alone for the bench resistor.
     - the drawn array's own configuration (DRC, LVS), and the array and column benches on the drawn leaves; not
       built yet
   * - Q5
     - A margin read that changes only the reference leg leaves the fuse leg's sense level at its copy times
       64 kohm. At half the trip point that is above vdd at 1.60 V, and at twice it below the latch's range, where
       a 5 kohm fuse would read weak in about 45% of parts at ss, 125 C.
     - medium
     - Open, with the margin-read mode. Both legs' loads are to switch together, the switches stay out of series
       with the trip resistor and its replica, and the upper point stays below 5 kohm over one plus three sigma
       over mean of the trip spread (about 4 kohm).
     - margin-mode trip searches at every corner and both ends, and a 5 kohm cell read in the upper margin mode
       over 40 mismatch samples; not built yet
