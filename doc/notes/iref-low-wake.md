# Reads at a low reference current

At 7 uA into iref, ss, 1.60 V, -40 C, both reads of the access bench ended without dvalid. The bias references of
bias_gen are charged from iref, and at 7 uA the wake of four 20 MHz cycles is too short for them. In the access deck of
that run, rerun with the bias nodes saved, pbias was still falling (0.33 V) and the vclamp replica was at 0.16 V at
the edge that starts the first read (205 ns), against 0.82 V at that edge with 10 uA, and vclamp reached 0.78 V only
at 260 ns. The clamps carried no cell current, no latch decided before the timeout ramp ended the read, and the
second request fell on the edge at which the first read was still running. The first read after a wake takes 37.6 ns
at 8 uA, 25.9 ns at 9 uA and 24.8 ns at 10 uA.

The reference current is therefore specified from 8 uA to 12 uA in the datasheet, under Operating conditions, where
the slowest read keeps 2.4 ns to the 40 ns limit. A lower minimum would need a longer wake or a faster start of
bias_gen.
