# First read after a long idle

The slow-clock bench reads word 1 (all blown) as the first read after a wake of 295 ns, at 5 MHz. At tt, 1.80 V,
27 C two of the eight latches had not decided when read_timer ended the read, so dvalid never rose and the word
read 10111011. The same word read second at 20 MHz, after word 0, decides in time.

Probing column 0 in a copy of the slow-clock deck at ss, 1.60 V, -40 C showed the cause. While ga is held at vdd the
shunt and the copy carry no current, and nothing drives the copy drain. After the wake it sat at 0.77 V against
1.04 V on ds, so the boost amplifier drove cg to the rail (1.595 V) and kept the output cascode off. At the first read
the amplifier had to slew cg back down with its 10 uA tail into about 0.26 pF, on top of the ga slew from vdd; the
first read took 48.3 ns there (signoff sim of the slow-clock bench). After a read, ds and the copy drain are left
equal, so the next read does not show it. Clamping cg to vcasp while rel is low did not help, because the amplifier
drives cg up again as soon as it sees the two drains apart.

A first fix tied the copy drain to ds between reads with a pfet in sense_channel. Without mismatch it brought the
first read at ss, 1.60 V, -40 C down to 30.6 ns in the access bench (signoff sim, schematic). Under mismatch it failed: with equal inputs the
amplifier's output is set by the pair's offset alone, so cg idled near one rail or the other at random. In the trip
bench at tt, 1.60 V, -40 C (signoff sim, schematic), 8 of 40 samples read a 1 kohm cell as blown, because the fuse leg's cg sat at 1.34 V and
its reference leg's at 0.53 V, and the fuse leg's copy was still off when sae fired.

boost_amp now holds both nodes between reads. While rel is low one LVT pfet ties the copy drain to ds and another
ties cg to the mirror node, so the two load devices carry the tail current as diodes and cg sits one load VSG below
vdd (0.83 V at tt, 1.60 V, -40 C, in a rerun of one of those samples' decks) whatever the offset. Both switches are off in a read, where the loop holds the
drains equal and cg is near the mirror node, so they carry no current there.
