# Trip search at the crossings of the passives, compared

The trip search of sign-off, with its margin reads, now runs in `make crossings` on 40 fixed-seed mismatch samples
at three crossings of the passives, all at 1.60 V, on the drawn channel extracted for capacitance. The run below is
`make crossings JOBS=2` on commit b05c7e0, whose circuit is that of commit d832eb9, the last whole sign-off run.
Its command is `signoff sim crossings/pistil_fuse.toml mirror loop margin access trip -j 2 --out build/crossings`.

## Trip spread

Sign-off runs the same bench at ss with high resistors and capacitors. Its figures are from the CI run on d832eb9.

| Point | Run | Samples with a figure | Mean trip_ohm | Sigma over mean | Against 0.0833 |
|---|---|---|---|---|---|
| ss, high passives, -40 C | CI on d832eb9 | 40 of 40 | 2157.6 ohm | 0.0629 | met |
| ss, high passives, 125 C | CI on d832eb9 | 40 of 40 | 2649.1 ohm | 0.0630 | met |
| ss_rclow_cold, ss, low passives, -40 C | make crossings on b05c7e0 | 40 of 40 | 1855.7 ohm | 0.0860 | missed |
| ss_rclow_cold, second draw (seeds 20001 to 20040) | `signoff sim crossings/pistil_fuse.toml trip --corner ss_rclow_cold --seed 2 -j 2 --out build/sim-seed2` on b05c7e0 | 40 of 40 | 1894.9 ohm | 0.0758 | met, at 91% of the limit |
| ss_rclow_hot, ss, low passives, 125 C | make crossings on b05c7e0 | 33 of 40 | 2010.2 ohm | 0.0700 over the 33 | missed, 7 samples without a figure |
| ff_rchigh_hot, ff, high passives, 125 C | make crossings on b05c7e0 | 40 of 40 | 2487.2 ohm | 0.0535 | met |

The samples without a figure at ss_rclow_hot are 1, 9, 16, 21, 28, 29 and 38. In each a search read between 2009
ohm and 2178 ohm ended without dvalid. Every sample with a figure read 500 ohm intact and 5 kohm blown in its
margin reads. The stretch of 0.05 is missed at all three crossings. The pistil-fuse architecture (section Sense
timing over temperature) gives 5 of 40 samples without dvalid at ss_rclow_hot and 0.080 at ss_rclow_cold on a draw
of its own, which agrees with this run. The note on the trip search at the crossings of the passives gives the
cause: with low capacitors the sae ramp fires 22.0 ns to 24.0 ns after the edge, on sense nodes at 0.30 V to 0.47 V
that are still rising, where sign-off's ss corner strobes at 27.1 ns to 29.2 ns on nodes at 0.91 V to 1.01 V.

## The other benches on the drawn channel

The crossings' configuration now holds the drawn channel as sign-off does, and runs with KLU. Mirror, margin, access
and trip hold the drawn channel, and loop runs the schematic leaves. The copy error moves little. The access time
grows by up to 9.6 ns against the schematic channel, in the second read of the bench, and stays under the 40 ns
limit. The schematic column is
`signoff sim crossings/pistil_fuse.toml access --schematic -j 1 --out build/sim-access-schematic` on b05c7e0, and
the previous page is the Crossings document as made on commit 1576a59 with the schematic channel.

| Crossing | access_ns, previous page | access_ns, schematic channel | access_ns, drawn channel | copy_error_pct, previous page | copy_error_pct, drawn channel |
|---|---|---|---|---|---|
| ss_cold_1v60 | 26.25 | 26.40 | 27.38 | 0.110 | 0.0993 |
| ss_cold_1v98 | 23.24 | 23.19 | 23.18 | 0.0718 | 0.0679 |
| ff_hot_1v60 | 17.95 | 17.90 | 23.50 | 0.371 | 0.353 |
| ff_rchigh_cold | 23.71 | 23.80 | 23.92 | 0.0492 | 0.0486 |
| ff_rchigh_hot | 20.72 | 20.88 | 21.56 | 0.0849 | 0.0834 |
| ss_rclow_cold | 22.18 | 22.31 | 25.30 | 0.113 | 0.0995 |
| ss_rclow_hot | 20.13 | 20.30 | 29.95 | 0.222 | 0.203 |

Every access run read both words right, and every margin run gave reads_ok 1. The loop figures are those of the
previous page to the last digit.

## Cost

`make crossings JOBS=2` took 34 min 9 s of wall time and 67.7 CPU minutes (3992 s user, 71 s system), with the
machine shared by other runs (load average about 14). The per-run times below are each ngspice run's time from its
command file to its last log write (`tclsh scripts/bench_times.tcl build/crossings`).

| Bench | Runs | Seconds | Seconds a run |
|---|---|---|---|
| trip at ss_rclow_cold | 40 | 1261 | 31.5 |
| trip at ss_rclow_hot | 40 | 1316 | 32.9 |
| trip at ff_rchigh_hot | 40 | 987 | 24.7 |
| access | 7 | 365 | 52 |
| margin | 7 | 76 | 11 |
| mirror | 7 | 45 | 6 |
| loop | 7 | 16 | 2 |

The second draw at ss_rclow_cold took 16.5 CPU minutes (968 s user, 20 s system) for 40 samples, and the schematic
access runs 4.4 CPU minutes.
