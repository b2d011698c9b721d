# Trip spread on the extracted channel

With the drawn channel in the trip bench, the trip resistance spreads far more than on the schematic. On the schematic
sigma over mean was 0.043 at -40 C and 0.069 at 125 C over 40 samples (ss, 1.60 V). With the drawn channel, after the
bias tracks were kept away from rel and kick (see Array reads on the extracted channel), the first 8 samples gave
0.118 at -40 C and 0.087 at 125 C (`signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 8` on commit
fb27ba4), and all 40 gave 0.139 at -40 C (38 samples with a figure) and 0.097 at 125 C (the same command without
`--samples`).

## Cause

The spread is in the timing of the read, not in the static match. With sae moved far later than the cycle allows
(ramp side 11, time-out side 3), the same 8 samples at 125 C gave 0.035. The latch decides while the sense nodes are
still rising, and how far each leg has risen at sae depends on the mismatch of its boost loop.

A probe of the trip deck of two samples at ss, 1.60 V shows why the sense nodes rise late. Between reads ds sits
near 0.85 V, where the shunt cascode holds it with no current, and in a read it sits near 1.30 V. ga and ds settle
within about 15 ns of the edge, and the boost loop has to carry cd up with ds. cg rises by about 0.15 V to let cd
follow, cd overshoots ds by about 0.2 V, and the boost amplifier's 10 uA tail then slews cg down at about 0.03 V/ns.
Until cg comes back the copy device runs with about 0.1 V across it and the sense nodes stay below 0.2 V. At sae
(about 26 ns after the edge) they are at 70% to 80% of their level, and the two legs' boost loops have not yet
matched cd to ds. The extracted copy drain carries about 83 fF of wiring and well, and each sense node about 60 fF,
where the schematic has neither.

Near the trip point the latch can also stay metastable for more than 10 ns at ss, 1.60 V, -40 C: with 16 mV between
the sense nodes, xa and xb sat near 0.66 V, where both cross-coupled pairs are in weak inversion, and the read ended
by the time-out without dvalid. A search read that lands within a few ohms of the trip then gives no figure.

## Attempts

Each line is 8 samples at ss, 1.60 V, -40 C and 125 C, with `signoff sim ... trip --corner ss --samples 8` on a copy
of the tree, unless it says otherwise. The copy error is the mirror bench at ff.

| Change | -40 C | 125 C | Other rows |
|---|---|---|---|
| none (commit fb27ba4) | 0.118 | 0.087 | |
| sae ramp side 9, time-out side 5.6 (time-out at the same time after the edge) | 0.051 | 0.080 | |
| boost tail 20 uA (w=4) | 0.070 | 0.066 | copy error 1.31%, missed |
| boost tail 20 uA, sae side 9, time-out side 5.6 | 0.038 | 0.054 | copy error 1.31%, missed |
| boost tail 15 uA, sae side 9, time-out side 5.6 | 0.035 | 0.065 | copy error 0.81% |
| whole boost amplifier scaled by 1.5, sae side 9, time-out side 5.6 | 0.033 | 0.063 | boost phase margin 51.8 deg |
| boost tail and mirror load 15 uA, sae side 9, time-out side 5.6, 40 samples | 3 runs without a figure | 0.090 | copy error 0.44% |
| boost tail and mirror load 20 uA | 1 run without a figure | 0.085 | copy error 0.54% |
| low-threshold cross-coupled pairs in the latch | 0.171 | 0.135 | |
| cg held lower between reads by a 2.5 or 5 uA sink switched off by rel (probe of samples 6 at -40 C and 2 at 125 C only) | | | cg between reads 0.70 and 0.64 V at -40 C, 0.96 and 0.90 V at 125 C, against 0.77 and 1.01 V, and the sense nodes at sae unchanged |

None is kept. A later sae helps at both temperatures but leaves 10 ns from sae to the time-out, and near the trip
point the latch then hangs past it. A faster boost amplifier helps the spread but costs copy error or phase margin,
and over 40 samples it still misses at 125 C. The low-threshold latch resolves fast but its own offset dominates.
Holding cg lower between reads does not help, since cg must first rise with ds. What is left is to
hold ds and cd between reads near their working level, so that the boost loop starts where it ends, and to let sae
track the sense path over temperature (the ramp's detector trips one pfet threshold below vdd, so sae comes earlier at
125 C while the sense path is not faster there). The row trip_spread stays open.
