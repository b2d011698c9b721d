# Sense timing rows on the circuit as built

The rows sense_settled and trip_settled are missed at nine and ten of the ten points, and latch_decision is met at
every point. The figures below are from `signoff sim signoff/pistil_fuse.toml sense --corner tt,ss,ff,sf,fs -j 2` on
commit a0d4dd7, on the drawn channel with the other blocks as schematics. The share is the difference between the
sense nodes where sae passes a tenth of vdd, over the same read's settled difference with sae held low. The trip
resistances include the select device, and the latch figure is the slower of +1 mV and -1 mV.

| Point | Share, 500 ohm | Share, 5 kohm | Strobed trip | Dc trip | Trip error | Latch | CPU |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, -40 C | 0.909 | 0.788 | 1917.3 ohm | 1985.3 ohm | 3.43% | 1.39 ns | 70 s |
| tt, 1.80 V, 125 C | 0.796 | 0.427 | 2326.6 ohm | 2175.7 ohm | 6.93% | 1.76 ns | 73 s |
| ss, 1.60 V, -40 C | 0.964 | 0.816 | 2131.2 ohm | 2253.8 ohm | 5.44% | 2.10 ns | 71 s |
| ss, 1.60 V, 125 C | 1.210 | 0.578 | 2660.6 ohm | 2473.0 ohm | 7.58% | 2.14 ns | 100 s |
| ff, 1.98 V, -40 C | 0.708 | 0.711 | 1734.7 ohm | 1699.0 ohm | 2.10% | 1.19 ns | 91 s |
| ff, 1.98 V, 125 C | 0.434 | 0.290 | 1994.5 ohm | 1865.5 ohm | 6.92% | 1.67 ns | 67 s |
| sf, 1.60 V, -40 C | 1.043 | 0.932 | 2130.7 ohm | 1988.1 ohm | 7.17% | 2.01 ns | 62 s |
| sf, 1.60 V, 125 C | 0.959 | 0.338 | 2405.1 ohm | 2179.7 ohm | 10.34% | 1.95 ns | 76 s |
| fs, 1.60 V, -40 C | 0.940 | 0.702 | 1979.1 ohm | 1992.2 ohm | 0.66% | 1.81 ns | 79 s |
| fs, 1.60 V, 125 C | 0.795 | 0.391 | 2264.3 ohm | 2185.7 ohm | 3.60% | 2.15 ns | 81 s |

The cause is the one given in the architecture's section Sense timing over temperature. After a wake both legs start
from 0 V, and sae, which fires from a ramp biased from iref 14 ns to 24 ns after the read edge in these reads,
catches them on their way up. The 5 kohm cell gives the smaller share at nine points, and at 125 C the smaller share
lies between 0.29 and 0.58. A 500 ohm cell can show a share above 1, because the difference overshoots its settled
value while the nodes rise. The latch then decides on rising nodes, so the strobed trip follows how alike the two
legs rise and lies up to 10.3% from the dc trip point. Once the nodes have settled the latch is fast, and 1 mV
resolves within 2.15 ns at every point.

The fix belongs to the sense path and is not made here. The architecture's section Sense timing over temperature
lists the ways to it (legs biased between the reads of a burst, sense nodes preset near their level, a lower load
with a larger copy, a strobe from a replica leg). Until then the two missed rows stand in the pending list with these
figures.
