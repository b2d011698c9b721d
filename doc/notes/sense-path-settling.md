# Sense-path settling

The read does not yet compare settled sense nodes. The sense bench's settle_ns is the earliest strobe after the
read edge from which the shares of the 500 ohm and the 5 kohm read both stay at 0.95 or more, taken from its held
reads. On the drawn channel it is 33.4 ns to 53.7 ns over the ten points, 48.9 ns at ss, 1.60 V, 125 C (CI run on
2d94d08), while sae fires about 20 ns after the edge and the access limit is 40 ns. No change to the circuit is
made here. This note records where the time goes and what the measured changes gave, so that the next design starts
from figures.

## Where the time goes

The clamp loop sets the pace. Its time constant is about C(ga) (Gcell + Gbleed + gm,clamp) / (gm,shunt gm,clamp),
with 2.2 pF on ga (the 270 um2 of mirror gate and its wiring), the bleed in triode at 0.1 V (about 0.3 mS), the cell
(0.2 mS at 5 kohm) and the clamp device in weak inversion at IB1 (about 0.45 mS at 125 C). That is close to 9 ns for
a 5 kohm cell at ss, 125 C, and it grows at 125 C because the clamp's gm falls with temperature. Three things add to
it at the start of a read:

- Between reads the shunt is off and ds rests at vcasp plus the cascode's threshold, well under its read level.
  The shunt's current first lifts the roughly 0.3 pF of ds, so the loop overshoots and the bitline of a 5 kohm cell first
  settles high.
- The boost amplifiers are released by track with cg at their mirror node, above its read level, and slew back on
  their 10 uA tail.
- A 500 ohm cell drives its sense node into the copy's triode region, and snf creeps on to its clipped level with a
  time constant of about 45 ns at ff and fs, 125 C in the sense bench's held reads, while the boost amplifier slews
  cg to its rail.

## Measured changes

Each change is a commit on a branch of its own, on the schematic channel with the drawn channel's wiring as
capacitors (the record Access time stretch gives their values). The command on each was

```
signoff sim signoff/pistil_fuse.toml sense --corner tt,ss,ff,sf,fs --schematic -j 7 --out build/att-sense2
```

| Point | Reference | Keep-alive | and IB1 40 uA | and a faster boost pair | and a 1:2 mirror in stronger inversion |
|---|---|---|---|---|---|
| tt, 1.80 V, -40 C | 25.2 ns | 25.2 ns | 23.5 ns | 23.1 ns | 18.5 ns |
| tt, 1.80 V, 125 C | 40.3 ns | 35.0 ns | stopped | stopped | 29.1 ns |
| ss, 1.60 V, -40 C | 30.1 ns | 29.6 ns | 28.3 ns | 27.1 ns | 21.6 ns |
| ss, 1.60 V, 125 C | 46.9 ns | 37.1 ns | 32.5 ns | 33.1 ns | 26.3 ns |
| ff, 1.98 V, -40 C | 29.7 ns | 27.6 ns | stopped | stopped | 22.2 ns |
| ff, 1.98 V, 125 C | 50.9 ns | 52.1 ns | 38.7 ns | 32.2 ns | 35.1 ns |
| sf, 1.60 V, -40 C | 29.6 ns | 27.8 ns | 24.9 ns | 25.8 ns | 21.3 ns |
| sf, 1.60 V, 125 C | 42.3 ns | 36.5 ns | 29.1 ns | 33.7 ns | 26.5 ns |
| fs, 1.60 V, -40 C | 40.5 ns | 27.9 ns | 33.5 ns | 25.4 ns | 27.5 ns |
| fs, 1.60 V, 125 C | 42.5 ns | 39.7 ns | 39.4 ns | 35.8 ns | 34.1 ns |
| worst | 50.9 ns | 52.1 ns | 39.4 ns | 35.8 ns | 35.1 ns |
| branch, commit | attempt/settle-standin-sense, 14a8dfa | attempt/settle-keepalive-sense, da47185 | attempt/settle-ib1-keepalive-sense, de8983f | attempt/settle-ib1-keepalive-fast-amp-sense, 728c4dd | attempt/settle-ib1-keepalive-mirror-1to2-sense, 6aee446 |

Each column adds to the one before it:

- The keep-alive is a 5 uA pbias source into each ds, so that ds and the copy drain rest near their read level and
  the cascode conducts between reads.
- IB1 at 40 uA doubles the clamp's gm. The bleed is 50 uA so that the shunt still carries the cell current plus
  5 uA, and the vclamp replica is scaled to match.
- The boost amplifier's pair is W/L 6/1.35 in place of 2/4, for about three times its gm.
- The last column has mirror units of W/L 4.5/2, 8 for the shunt and 4 for the copy (1:2), into 32 kohm loads, with
  the vlim replica scaled to the new shunt and the clamp at W=48. Its copy error is 0.794% at ss, 1.60 V, -40 C
  against the 1% limit (attempt 6 of the record Trip spread stretch, with the mirror bench's copy ratio set to 2).

At tt, 125 C and ff, -40 C the third and fourth columns stopped on the bench's own check, because the held read of
the 500 ohm cell left its normal read by 18 mV to 31 mV before sae. The third column's circuit (attempt 7 of the
record Trip spread stretch) gave a trip spread of 0.0534 at ss, 1.60 V, 125 C against 0.0577 over 40 samples, and
0.0526 against 0.0784 at ss with low passives, 1.60 V, 125 C, where every sample had a figure (`signoff sim
crossings/pistil_fuse.toml trip --corner ss_rclow_hot --schematic` on attempt/settle-ib1-keepalive-40 and
attempt/settle-standin-40). Its loops keep 73.8 deg (clamp) and 63.6 deg (boost) of phase margin, and its copy
error is 0.34% at most (`signoff sim signoff/pistil_fuse.toml loop mirror --corner tt,ss,ff,sf,fs --schematic` on
the same branch).

## What the strobe must do

With the last column, sae would have to fire between 19 ns and 35 ns after the edge, later at 125 C than at -40 C
at every corner, so that access comes to about 38 ns at ff, 1.98 V, 125 C. The sae ramp is a MIM capacitor discharged
by a copy of iref to a pfet threshold, so it fires earlier at 125 C than at -40 C (access 25.2 ns against 27.4 ns at
ss in the CI run on d832eb9), and earlier still with low capacitors (the note on the trip search at the crossings of
the passives). A strobe from a replica leg compared with a static copy of its level would track the sense path, but
two legs of today's size differ in level by about 2% to 2.5% sigma (the mirror and clamp terms of the note on trip
spread contributors), as much as the window between a 95% and a fully settled node. Such a replica needs larger
devices of its own, or a comparison within one leg.

## A strobe from an nfet threshold

The last column's circuit was run once more with the sae ramp's detector changed so that it trips when the ramp
falls to about an nfet threshold, instead of one pfet threshold under vdd. Its swing is then vdd less that threshold,
which grows at 125 C and at 1.98 V, the way the settling does, and a ramp side of 11.9 in place of 8 puts sae late
enough at most points. The figures below come from these commands on attempt/settle-mirror-1to2-nfet-strobe
(5ab7f7e):

```
signoff sim signoff/pistil_fuse.toml access sense --corner tt,ss,ff,sf,fs --schematic -j 8 --out build/att-n12
signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 8 --schematic -j 8 --out build/att-trip8
signoff sim signoff/pistil_fuse.toml loop mirror --corner tt,ss,ff,sf,fs --schematic -j 8 --out build/att-loop
```

| Figure | Limit | Result |
|---|---|---|
| sense_settled | 0.95 | 0.929 to 0.992, missed at ff, 125 C and fs, 125 C (0.929 each) |
| trip_settled | 2% | 0.23% to 0.98%, met at all ten points |
| latch_decision | 3 ns | 1.37 ns at most |
| access time | 40 ns | 28.2 ns to 36.2 ns, every read right |
| trip spread, 8 samples | 0.0833 | 0.0266 at -40 C, 0.0231 at 125 C |
| read_margin | 1 | 0 in sample 7 at ss, 1.60 V, -40 C, where the 500 ohm read gave 1 |
| copy error | 1% | 0.794% at ss |
| boost loop phase margin | 45 deg | 53.0 deg at ff |

With the nodes settled, the strobed trip falls within 1% of the DC trip point and the spread to about half of the
stretch figure, so the settled read is the way to both. This circuit is not a candidate as it stands, because an
intact cell misread in one sample and its copy error and boost margin are close to their limits.

## Next steps

The rows sense_settled and trip_settled, the stretch rows and the crossings' two misses stay open. The next design
starts from the last column with the nfet-threshold strobe, finds why the 500 ohm read of sample 7 at ss, -40 C
gave 1, brings the copy error back from 0.794% and the boost margin up from 53 deg, and settles the 500 ohm read at
ff and fs, 125 C within the 40 ns of access. The drawn channel
then follows, since these figures have its wiring only as capacitors to ground.
