# Bitline level over corners

Each bitline is held by its clamp device at vclamp less that device's gate-source voltage. vclamp comes from a replica
in bias_gen, a copy of the clamp device (W=24, L=0.5) that carries IB1 (two pbias units, 20 uA) above the res_high_po
resistor XR2 (5 kohm). The bitline therefore sits at IB1 times XR2, corrected by the difference between the replica's
and the clamp device's gate-source voltages (dVGS below, the bitline less the replica's source). The design review
asks for 0.08 V to 0.12 V over corners (DR5), because the fuse voltage limit of 0.25 V, the cell currents and the copy
error all follow this level.

The level is judged at twelve points. These are the five sign-off corners as the mirror bench runs them, each at
1.60 V and its own temperature with the drawn sense channel, and the seven crossings of the specification's ranges
with the schematic channel. On 2cbb279 the level spans 0.0746 V to 0.1211 V and leaves the window at ss_rclow_cold and
ff_rchigh_hot.

## Resistor models

The kit's combined models give these parameters. Temperature coefficients are referred to 30 C.

| Resistor | Sheet resistance | res high | res low | tc1 (1/K) | tc2 (1/K^2) |
|---|---|---|---|---|---|
| res_high_po body | 325 ohm/sq | +13.8% | -14.8% | 0.514e-3 | 1.22e-6 |
| res_high_po head | 345.8 ohm um | +12.5% | -12.5% | 0 | 0 |
| res_generic_po | 48.2 ohm/sq | +15.4% | -12.7% | 0.892e-3 | 0.844e-6 |
| n diffusion | 120 ohm/sq | +10% | -10% | 1.42e-3 | 0.66e-6 |
| n-well | 1700 ohm/sq | +27% | -27% | 1.48e-3 | 7.82e-6 |

The res corner moves every resistor of the kit in the same direction. Every tc1 is positive apart from that of
res_xhigh_po, whose coefficient ngspice drops and whose corner also moves the same way. A series combination of
res_high_po and res_generic_po therefore follows the corner as either alone does, with a larger temperature
coefficient, and no pair of the kit's resistors cancels the spread. For XR2 the corner gives a factor of 0.85 to 1.14
and temperature a factor of 0.970 at -40 C to 1.060 at 125 C. The transistor corner reaches res_high_po through the
poly width, by about 0.8% on a 1.41 um strip.

## Sources of the spread

The table splits the level on 2cbb279 into its terms. It is the operating point of the mirror decks that runs 0 and s0
wrote (see Attempts), run again with ngspice outside signoff with a 0 V source in series with XR2. Its bitline column
agrees with the bench within 0.3 mV.

| Point | XR2 (kohm) | IB1 (uA) | IB1 x XR2 (V) | dVGS (mV) | Bitline (V) | vclamp (V) | ga (V) |
|---|---|---|---|---|---|---|---|
| tt | 5.00 | 18.71 | 0.0935 | -0.1 | 0.0935 | 0.746 | 0.932 |
| ss | 5.49 | 18.13 | 0.0995 | -3.8 | 0.0958 | 0.812 | 0.741 |
| ff | 4.55 | 19.30 | 0.0879 | +4.6 | 0.0924 | 0.667 | 1.172 |
| sf | 5.29 | 19.11 | 0.1011 | +2.7 | 0.1038 | 0.671 | 0.946 |
| fs | 4.86 | 18.44 | 0.0897 | -2.3 | 0.0874 | 0.814 | 0.961 |
| ss_cold_1v60 | 5.49 | 18.13 | 0.0995 | -0.6 | 0.0989 | 0.812 | 0.734 |
| ss_cold_1v98 | 5.49 | 19.55 | 0.1073 | +2.1 | 0.1094 | 0.825 | 1.106 |
| ff_hot_1v60 | 4.55 | 19.30 | 0.0879 | +4.8 | 0.0927 | 0.667 | 1.169 |
| ff_rchigh_cold | 5.58 | 18.39 | 0.1025 | +0.9 | 0.1034 | 0.783 | 0.888 |
| ff_rchigh_hot | 6.07 | 19.28 | 0.1170 | +4.0 | 0.1211 | 0.702 | 1.127 |
| ss_rclow_cold | 4.12 | 18.14 | 0.0747 | -0.2 | 0.0745 | 0.783 | 0.762 |
| ss_rclow_hot | 4.48 | 19.12 | 0.0857 | +3.0 | 0.0886 | 0.699 | 1.016 |

Over the twelve points XR2 spans 4.12 kohm to 6.07 kohm, a ratio of 1.474. The resistor corner gives 1.333 of it (ss,
-40 C), temperature from -40 C to 125 C gives 1.088 and the transistor corner 1.016.

IB1 in the replica is 18.1 uA to 19.6 uA. It is below 20 uA at every point, because the four pbias nfets see 0.26 V to
0.48 V of drain voltage against 0.74 V to 0.84 V on the iref diode, and the replica's pfets see vdd less vclamp
against the gate voltage of their diodes. The supply enters through this current. From 1.60 V to 1.98 V at ss, -40 C,
IB1 rises by 7.8% and the level by 10.6%.

dVGS is -3.8 mV to +4.8 mV. It is positive where ga sits well above vclamp (by up to 0.5 V at 125 C), since the
clamp's own IB1 pfets then see less drain voltage than the replica's and the clamp device sees more. The ss sign-off
corner and the ss_cold_1v60 crossing differ only in the channel, drawn against schematic, and their dVGS is -3.8 mV
against -0.6 mV.

At the two failing points the terms line up. ss_rclow_cold has the lowest resistor and the lowest current, and
ff_rchigh_hot has the highest resistor, a high current and a large positive dVGS.

The window is a ratio of 1.5, and the resistor alone takes 1.474 of it. An exact 20 uA would give 0.082 V to 0.121 V,
and the best scaling of that leaves 0.9% either way for the current and dVGS, which spread by 3.8% and 4 mV either
way. A fixed external current into an on-chip resistor cannot hold the window at any centre. A share of the level must
come from a ratio of resistors instead, times a voltage that does not follow the resistor corner.

## Attempts

Each attempt changes bias_gen alone. Every run used these three commands on the commit in the table below, N being the
run's number.

```
signoff sim crossings/pistil_fuse.toml mirror --corner ss_cold_1v60,ss_cold_1v98,ff_hot_1v60,ff_rchigh_cold,ff_rchigh_hot,ss_rclow_cold,ss_rclow_hot -j 2 --out build/bitline-N
signoff sim signoff/pistil_fuse.toml mirror --corner tt,ss,ff,sf,fs -j 2 --out build/bitline-sN
signoff sim signoff/pistil_fuse.toml loop --corner tt,ss,ff,sf,fs -j 2 --out build/bitline-lN
```

| Run | Commit | bias_gen |
|---|---|---|
| 0 | 2cbb279 | as built, XR2 at 5 kohm |
| 1 | 83e07e4 | XR2 at 5.1 kohm |
| 2 | eaca82e | divided W=4 L=1 diode, equal shares |
| 3 | 3247e0c | divided W=16 L=0.5 diode, centred |

### Attempt 1, centring

XR2 is lengthened from 20.5 um to 21.0 um (5.1 kohm), so that the midpoint of the two extremes sits near 0.10 V. The
level moves to 0.0763 V to 0.1237 V. Its spread is unchanged, and it now misses the window at both ends by about 3.7
mV.

### Attempt 2, divided diode voltage

XR2 becomes 2.67 kohm (l = 10.4 um) to vss, and a second res_high_po, XR4 of 39.5 kohm (l = 170 um), runs from a diode
node to the replica's source. The diode is a W=4 L=1 nfet fed by four pbias units (40 uA). The replica's source then
sits at IB1 times XR2 and XR4 in parallel plus the diode voltage times XR2/(XR2+XR4), about half each. The first half
follows the resistor as before. The second is a resistor ratio, which does not move with the res corner or with the
resistors' temperature, times a diode voltage that falls with temperature. The replica device still carries its two
pbias units alone, so dVGS is unchanged. The level is 0.0876 V to 0.1111 V.

### Attempt 3, wider diode and centring

The divider stays, with a W=16 L=0.5 diode, XR2 at 2.4 kohm (l = 9.2 um) and XR4 at 25.8 kohm (l = 110.8 um). At its
higher current density the diode's voltage falls further with temperature, from 0.71 V at fs, -40 C to 0.58 V at ff,
125 C, which takes more of the resistors' rise out of the level. The shorter XR4 centres the level on 0.100 V. XR4
takes about 20 uA from the diode node, which leaves the diode about half of its 40 uA. The sizes were chosen from
operating-point sweeps of the mirror decks at the twelve points (diode size, divided share, four or six pbias units),
run with ngspice outside signoff. Six units narrowed the level by only 0.6 mV more, so four were kept to load pbias
less. The level is 0.0903 V to 0.1096 V.

### Figures

Bitline level (V) from the mirror bench.

| Point | Conditions | Run 0 | Run 1 | Run 2 | Run 3 |
|---|---|---|---|---|---|
| tt | tt, 1.60 V, 27 C | 0.0935 | 0.0956 | 0.0963 | 0.0958 |
| ss | ss, 1.60 V, -40 C, res high | 0.0958 | 0.0981 | 0.0981 | 0.0996 |
| ff | ff, 1.60 V, 125 C, res low | 0.0926 | 0.0946 | 0.0955 | 0.0926 |
| sf | sf, 1.60 V, 125 C | 0.1038 | 0.1061 | 0.1002 | 0.0961 |
| fs | fs, 1.60 V, -40 C | 0.0874 | 0.0894 | 0.0948 | 0.0972 |
| ss_cold_1v60 | ss, 1.60 V, -40 C, res high | 0.0990 | 0.1012 | 0.1012 | 0.1028 |
| ss_cold_1v98 | ss, 1.98 V, -40 C, res high | 0.1094 | 0.1119 | 0.1086 | 0.1096 |
| ff_hot_1v60 | ff, 1.60 V, 125 C, res low | 0.0927 | 0.0946 | 0.0956 | 0.0927 |
| ff_rchigh_cold | ff, 1.60 V, -40 C, res high | 0.1033 | 0.1056 | 0.1024 | 0.1032 |
| ff_rchigh_hot | ff, 1.60 V, 125 C, res high | 0.1211 | 0.1237 | 0.1111 | 0.1063 |
| ss_rclow_cold | ss, 1.60 V, -40 C, res low | 0.0746 | 0.0763 | 0.0876 | 0.0903 |
| ss_rclow_hot | ss, 1.60 V, 125 C, res low | 0.0887 | 0.0906 | 0.0943 | 0.0920 |
| lowest | | 0.0746 | 0.0763 | 0.0876 | 0.0903 |
| highest | | 0.1211 | 0.1237 | 0.1111 | 0.1096 |

The other figures of the same runs, each the worst over its points.

| Figure | Limit | Run 0 | Run 1 | Run 2 | Run 3 |
|---|---|---|---|---|---|
| copy error, twelve points | 1% | 0.371% | 0.391% | 0.401% | 0.371% |
| fvf_stability, five corners | 45 deg | 71.07 deg | 70.78 deg | 71.81 deg | 71.76 deg |
| boost_stability, five corners | 45 deg | 65.70 deg | 65.90 deg | 66.36 deg | 66.51 deg |

The worst copy error is at ff_hot_1v60 in every run. The worst fvf margin is at ss in every run, and the worst boost
margin at fs, except at tt in run 3.

## Result

Attempt 3 holds the bitline within 0.08 V to 0.12 V at all twelve points, at 0.0903 V to 0.1096 V, with about 10 mV to
spare at either end. The copy error and both phase margins of its runs are met. Its change to bias_gen follows this
record as a commit of its own.

The change moves vclamp, and with it the bitline, at every corner, so every bench that holds bias_gen changes. It adds
40 uA to the read current and four gates to pbias. In power-down pbias is at vdd, so the diode branch is off and XR4
and XR2 take the diode node to vss.

Beyond the two benches above, the margin and access benches ran at the seven crossings on 2cbb279 and on 3247e0c
(`signoff sim crossings/pistil_fuse.toml margin access --corner` with the same seven crossings, `-j 2`). Every read
passed in both, and the access time was 18.2 ns to 26.6 ns before and 17.9 ns to 26.3 ns with attempt 3, slowest at
ss_cold_1v60 in both. The wake of the access deck at ss_cold_1v60, up to the first read, was simulated with ngspice
outside signoff on both bias_gen versions. vclamp settles to 1% at 146 ns with attempt 3 against 152 ns before, and
pbias and vcasp at 170 ns to 172 ns in both. The array, column, trip, supply, slowclock and step benches, and with
them the fuse voltage, read current, power-down current, read margin and trip spread rows, have not been run on this
change.
