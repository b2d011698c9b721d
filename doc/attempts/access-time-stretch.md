# Access time stretch

access_time_stretch asks for 20 ns from the clock edge to dvalid at every sign-off point. The drawn channel gives
27.4 ns at ss, 1.60 V, -40 C, and misses at nine of the ten points (CI run on d832eb9). The access time is the decode
and wordline delay (about 2.3 ns), the sae ramp (about 24 ns after wlen at ss, -40 C) and the latch, done and dvalid
(about 2 ns). The ramp is sized so that the first read after a wake reads right at ss, -40 C, so 20 ns needs a
shorter ramp, and a shorter ramp only reads right if the sense path settles sooner.

## Method

A changed channel has no drawn layout, so each attempt runs the schematic channel with the drawn channel's wiring
added as capacitors to ground. Their values come from the extraction of the drawn channel on d832eb9: 57 fF and
60 fF on the sense nodes, 83 fF and 86 fF on the copy drains, 33 fF and 36 fF on cg, 143 fF and 152 fF on ga, 150 fF on
each ds, 71 fF on bl and 100 fF on rl. With them the unchanged circuit gives 26.6 ns at ss, -40 C against the drawn
channel's 27.4 ns, and a trip spread of 0.0577 at ss, 125 C over 40 samples against 0.0630.

Each attempt is a commit on a branch of its own, and every figure below comes from these two commands on it:

```
signoff sim signoff/pistil_fuse.toml access mirror --corner tt,ss --schematic -j 3 --out build/att-access
signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 8 --schematic -j 3 --out build/att-trip
```

## Attempts

| Attempt | Branch, commit | Change | ss -40 C | ss 125 C | tt -40 C | tt 125 C | Trip spread, 8 samples, -40 C and 125 C | Copy error at ss |
|---|---|---|---|---|---|---|---|---|
| reference | attempt/settle-standin, 03b75af | none | 26.6 ns | 23.2 ns | 21.3 ns | 20.1 ns | 0.0424, 0.0577 | 0.110% |
| 1 | attempt/settle-sae-ramp-6.5, 91370f2 | sae ramp side 6.5 in place of 8 | 21.5 ns | 20.7 ns | 16.0 ns | 18.9 ns | 0.0763, 0.0573 | 0.110% |
| 2 | attempt/settle-mirror-1to2, 683a9be | ramp of attempt 1; shunt of 8 units and copy of 4 (1:2) into 32 kohm loads, vlim replica of 5 units | 20.4 ns | 17.7 ns | 16.0 ns | 14.7 ns | 0.0833, 0.0946 | 0.468% |
| 3 | attempt/settle-mirror-strong, 8838fe7 | ramp of attempt 1; mirror units of W/L 4.5/2 (8 shunt, 2 copy), vlim replica of 22.5 um | 21.5 ns | 17.8 ns | 15.9 ns | 14.6 ns | 0.0760, 0.0736 | 0.307% |

Every read of the access bench was right at every point. None of the three reaches 20 ns at ss, -40 C. Each raises
the trip spread at -40 C, and attempts 2 and 3 at 125 C as well, because sae then fires on sense nodes further from
their level. The faster mirrors of
attempts 2 and 3 do not make up for the earlier strobe: the clamp loop, not the sense load, sets how soon the nodes
settle (see the note on sense-path settling).

access_time_stretch stays in the pending list with the drawn channel's 27.4 ns. It needs the settled read of the
plan's section Sense timing over temperature, with a strobe taken from the sense path.
