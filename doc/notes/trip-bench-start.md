# Trip bench starting inside a read

After a change inside the latch, the trip bench at tt stopped with no rising dvalid, first at 5000 ohm and then, in a later run, at 1957 ohm during the search. The circuit had not changed in any way that bears on those reads.

The deck holds en and rd high from the operating point, and the read flop of the timer is bistable there. The solver had settled it in a read in progress, with wordline, sae and dvalid high at 0 ns. That read ended after the first clock edge at 2 ns had passed, so either no read started within the transient, or one started late from timing ramps that had not reset and fired sae while the sense nodes were still near 0 V, and the time-out ended it before the latch decided. Which state the solver picks turns on small changes anywhere in the column, so earlier passes were a matter of chance. A nodeset on the flop output set the state in a batch run but not after the reload between search steps.

The deck now sets an initial condition on the timer's read flop output, so that every transient of the search starts idle and the read begins at the 2 ns edge. This names a node inside read_timer. ngspice silently ignores an initial condition on a node that does not exist, so the bench stops with a message when the netlist has no node of that name.

The whole sign-off run after the ga preslew failed one of its 80 trip samples (ss, 1.60 V, 125 C, sample 29) in the
same way with a second bistable node, the timer's valid latch. In that sample's session the operating point left the
latch part way, dvalid rose at 2.7 ns with no read behind it, and the finder took that as the intact read's dvalid,
cut the later transients to 5.5 ns and then read a spurious dvalid again at 2111 ohm while sae never rose. The deck
now also sets the valid latch low with .ic, as it is after a wake, and fails if the netlist has no node valid. The
rerun of the trip bench at ss (signoff sim, schematic) then gave a figure in all 80 samples.
