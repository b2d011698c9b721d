# Logic leakage at the fast corner

The first cut of the row decoder, wordline drivers and read timer used pfet_01v8 and nfet_01v8 at L=0.15 um. With en low and clk running at 20 MHz, their supply current at ff, 1.98 V and 125 C was 49 uA (drivers 37 uA, timer 8 uA, decoder 4 uA), ten times the whole macro's power-down limit.

The cause is the 0.15 um pfet_01v8, which leaks about 0.2 uA per um of width at that corner. At L=0.18 um the pfet_01v8_hvt leaks about 41 pA/um and the nfet_01v8 about 38 pA/um, against 0.22 nA/um for the nfet at 0.15 um, while the slow-corner drive drops by about a third for the pfet and a tenth for the nfet.

Every logic device in these three cells is now a pfet_01v8_hvt or nfet_01v8 of L=0.18 um or longer. The power-down current of the three together is 22 nA at ff, 1.98 V, 125 C, and clock to wordline at 90% is 3.25 ns at ss, 1.60 V, -40 C (limit 4 ns). Other cells that still use 0.15 um pfet_01v8 devices that are off in power-down will show the same leakage.
