# Trip bench starting inside a read

After a change inside the latch, the trip bench at tt stopped with no rising dvalid, first at 5000 ohm and then, in a later run, at 1957 ohm during the search. The circuit had not changed in any way that bears on those reads.

The deck holds en and rd high from the operating point, and the read flop of the timer is bistable there. The solver had settled it in a read in progress, with wordline, sae and dvalid high at 0 ns. That read ended after the first clock edge at 2 ns had passed, so either no read started within the transient, or one started late from timing ramps that had not reset and fired sae while the sense nodes were still near 0 V, and the time-out ended it before the latch decided. Which state the solver picks turns on small changes anywhere in the column, so earlier passes were a matter of chance. A nodeset on the flop output set the state in a batch run but not after the reload between search steps.

The deck now sets an initial condition on the timer's read flop output, so that every transient of the search starts idle and the read begins at the 2 ns edge. This names a node inside read_timer. ngspice silently ignores an initial condition on a node that does not exist, so the bench stops with a message when the netlist has no node of that name.
