# Trip spread stretch

trip_spread_stretch asks for a sigma over mean of the trip resistance of at most 0.05 at ss, 1.60 V, at -40 C and
125 C, over 40 samples. The drawn channel gives 0.0630 at 125 C and 0.0629 at -40 C (CI run on d832eb9). The
attempts on the drawn channel before the sense bench existed are in the note on the trip spread on the extracted
channel (a later sae, faster boost amplifiers, low-threshold latch pairs). These are the attempts since.

## Method

Each attempt runs the schematic channel with the drawn channel's wiring as capacitors, as in the record Access time
stretch, and is a commit on a branch of its own. The eight-sample figures come from

```
signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 8 --schematic -j 3 --out build/att-trip
```

and the 40-sample ones from the same command with `--at temp=125` and without `--samples`.

## Attempts

| Attempt | Branch, commit | Change | -40 C, 8 samples | 125 C, 8 samples | 125 C, 40 samples |
|---|---|---|---|---|---|
| reference | attempt/settle-standin, 03b75af; attempt/settle-standin-40, a27b4fb | none | 0.0424 | 0.0577 | 0.0577 |
| 4 | attempt/settle-ib1-clamp48, ca7f97a | IB1 40 uA with a clamp of W=48, bleed 50 uA, 5 uA keep-alive from pbias into ds, vclamp replica scaled to match | 0.0474 | 0.0380 | |
| 5 | attempt/settle-ib1-clamp48-fast-amp, 343bc80 | attempt 4 with the boost amplifier's pair at W/L 6/1.35 | 0.0483 | 0.0398 | |
| 6 | attempt/settle-ib1-mirror-1to2, 13be06b | attempt 5 with mirror units of W/L 4.5/2 (8 shunt, 4 copy, 1:2) into 32 kohm loads; copy error 0.794% at ss | 0.0413 | 0.0310 | |
| 7 | attempt/settle-ib1-keepalive-40, 5bdc071 | attempt 4 with the clamp kept at W=24 | | | 0.0534 |
| 8 | attempt/settle-mirror-1to2-nfet-strobe, 5ab7f7e | attempt 6 with sae from a ramp whose detector trips near an nfet threshold, side 11.9; read_margin fails in sample 7 at -40 C | 0.0266 | 0.0231 | |

The access time of attempts 4 to 6 is that of the unchanged ramp (25.9 ns to 26.0 ns at ss, -40 C). Attempts 4 to 6
settle the sense nodes sooner, and the eight-sample figures fall under 0.05 at 125 C. Over 40 samples attempt 7
gives 0.0534 at 125 C against 0.0577 for the unchanged circuit, so the eight-sample figures overstate the gain by
far. The stand-in itself reads 0.0577 where the drawn channel gives 0.0630, so none of these would meet 0.05 on the
drawn channel.

Attempt 8 strobes settled sense nodes (see the note on sense-path settling) and halves the spread, but an intact
cell misread in one of its samples, so it is not a candidate as it stands.

trip_spread_stretch stays in the pending list with the drawn channel's 0.0630. With the sense nodes settled at sae,
what is left is the static match of the legs (about 0.048 at -40 C in the DC model of the note on trip spread
contributors), so the stretch also needs more mirror area or a lower share of the shunt current in the offset
terms.
