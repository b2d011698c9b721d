# Boost loop phase margin

The first boost amplifier, with an 8/2 LVT mirror load and no compensation, showed 46 to 48 degrees of phase margin at the blown-cell current, with a crossover near 85 MHz. The mirror pole of the load (about 50 MHz) and the pole at cd (the output cascode's source, lowest at the smallest copy current) were both near the crossover.

The load is now 2/1, which moves the mirror pole above 200 MHz, and a 0.1 pF cap_mim_m3_1 from cg to vdd sets the crossover near 40 MHz. The worst margin over cells, sense-node levels and sign-off corners is 65.5 degrees (fs), and 60.6 degrees at ff, 1.98 V, -40 C.
