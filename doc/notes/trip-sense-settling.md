# Sense nodes unsettled at sae in the trip bench

In the trip bench, with the fuse near its trip resistance, sae rises while both sense nodes are still close to 0 V. At tt, 1.80 V and 27 C, sae rises 15.5 ns after the clock edge with the sense nodes at 0.07 V, and they pass 0.6 V about 8.5 ns later, where the latch resolves and dvalid follows. At ss, 1.60 V and -40 C, sae rises 20.5 ns after the edge with the sense nodes at 0.12 V, and they reach 0.78 V about 6.5 ns later. The latch therefore decides during the slew, on a difference of a few millivolts that is still changing sign, and the trip resistance that the bench prints depends on how alike the two legs slew and on the latch's input capacitance. With an earlier version of the sense path, doubling the gate area of the latch input pair moved the trip resistance at ss by 2.6%.

The cause is in the sense path and the sae delay, not in the latch or the bench. The legs settle much later than the sae delay allows.

The sae ramp now has side 8 instead of 7. In the access bench that puts sae 26.2 ns after the edge at ss, 1.60 V, -40 C and 22.4 ns at ss, 1.60 V, 125 C; the reference node of a blown word is then at 80% of its level and settles to 1% about 4.5 ns later, and at 125 C the nodes of both words settle about 5 ns after sae. In the single column of the trip bench, sae comes earlier, 22.4 ns after the edge at ss, 1.60 V, -40 C, while the difference at 2.25 kohm settles to 1% only at 31.5 ns (26.4 ns at 125 C, with sae at 19.1 ns); the sense nodes are at 0.11 V when sae rises and the latch decides at 29.8 ns, still during the slew. So the problem is smaller but not gone: the sense path settles later than the 26 ns it took when this was first measured, and sae would need a ramp side of about 9 to 9.5 to meet it, with a shorter time-out ramp behind it, which costs some 5 ns of access time on back-to-back reads at ss, -40 C. The first read after a long idle is not covered either way: both nodes are still near 0 V at sae and the latch decides 13 ns later (see First read after a long idle).

The ga preslew (see ga slew at the start of a read) removed most of the slew. In the one-column probe deck of that note at sf, 1.60 V,
-40 C with a 2.1 kohm cell, both sense nodes now settle about 17 ns after the clock edge and sae fires at 22.4 ns, so
the latch decides on settled nodes, and the difference still drifts by about 2 mV/ns at sae, a few percent of its
value. The sae ramp keeps side 8. In the trip bench at tt, 1.60 V, sigma over mean of the trip resistance was 0.040
at -40 C and 0.054 at 125 C over 40 samples each (signoff sim, schematic).

