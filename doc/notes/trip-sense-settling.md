# Sense nodes unsettled at sae in the trip bench

In the trip bench, with the fuse near its trip resistance, sae rises while both sense nodes are still close to 0 V. At tt, 1.80 V and 27 C, sae rises 15.5 ns after the clock edge with the sense nodes at 0.07 V, and they pass 0.6 V about 8.5 ns later, where the latch resolves and dvalid follows. At ss, 1.60 V and -40 C, sae rises 20.5 ns after the edge with the sense nodes at 0.12 V, and they reach 0.78 V about 6.5 ns later. The latch therefore decides during the slew, on a difference of a few millivolts that is still changing sign, and the trip resistance that the bench prints depends on how alike the two legs slew and on the latch's input capacitance. With an earlier version of the sense path, doubling the gate area of the latch input pair moved the trip resistance at ss by 2.6%.

The cause is in the sense path and the sae delay, not in the latch or the bench. The legs settle much later than the sae delay allows.

No fix is made yet. The sae delay must follow the settling of the sense nodes, or the legs must settle within it, before the trip spread and read margin figures mean what their rows say.
