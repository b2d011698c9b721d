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

The latch could also stay undecided for more than 10 ns at ss, 1.60 V, -40 C: with 16 mV between the sense nodes,
xa and xb sat near 0.66 V, where both cross-coupled pairs are in weak inversion, and the read ended by the time-out
without dvalid, so that sample gave no figure (see Latch held between its states at ss and -40 C).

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

None of these is kept. A later sae helps at both temperatures but leaves 10 ns from sae to the time-out, and the
latch's weak-inversion state then outlasts it. A faster boost amplifier helps the spread but costs copy error or phase
margin, and over 40 samples it still misses at 125 C. The low-threshold latch resolves fast but its own offset
dominates. Holding cg lower between reads does not help, since cg must first rise with ds.

## Fix

The boost amplifiers now stay in their idle ties (copy drain on ds, cg on the mirror node) until ds has risen. Their
switches are driven by a new timer output, track, which rises from a ramp of side 5.6 started by rel, about 13 ns
after rel and 10 ns before sae at ss, 1.60 V, -40 C; until then the copy current flows into ds through the tie. In
the probe decks, with an ideal release 17 ns after the edge, the sense nodes of sample 6 at -40 C reached 0.88 V at
26 ns against 0.78 V, and those of sample 2 at 125 C 0.73 V against 0.56 V. Over all 40 samples (`signoff sim
signoff/pistil_fuse.toml trip --corner ss`) sigma over mean was 0.058 at -40 C (39 samples) and 0.061 at 125 C; sample 31 at -40 C ended a search read by the time-out (see
Latch held between its states at ss and -40 C). With the latch's cross-coupled pfets made LVT for that, every sample
gives a figure and the spread is 0.065 at -40 C and 0.072 at 125 C (the same in the CI run on commit 8177980),
inside the 0.0833 of trip_spread and above the stretch figure of 0.05. The sae and time-out ramps are unchanged.
