# Array reads on the extracted channel

The first whole sign-off with the drawn channel in every channel bench (CI on commit 4bcbab6) failed the array
bench at 9 of its 11 points. At tt, 1.80 V, 27 C words 0 and 1 read right, word 2 read right without dvalid, and every
later read ended by the time-out with dout at 0, so 112 of 128 bits were wrong. The same happened at ff, sf, fs and tt
at both temperatures (72 to 120 bits), while ss read every bit right at -40 C and 125 C. The access bench gave no
access time at tt, 125 C and two more points for the same reason, and one trip sample (ss, -40 C, sample 21) ended its
search read at 2033 ohm without dvalid. The column bench, which holds one extracted channel, read every bit right at
every corner.

The same commit dropped the 50 fF wire estimates of the ten nets that run across all eight columns from fuse_core,
since each drawn channel carries its share of those buses. They were also the only load on sae, rel and kick beyond
the channels' own, and the column bench, which keeps its bench wires on those nets, reads right. With the wire
estimates back in fuse_core, the array bench at tt still misread 112 bits, and 104 and 120 at -40 C and 125 C
(`signoff sim signoff/pistil_fuse.toml array --corner tt` on a copy of commit 4bcbab6 with the fuse_core of commit
3ea65cd), so they are not the cause. The cause is not found yet.

A probe of the CI's array deck at tt showed where it broke. In the read of word 2 (01010101) sae rose while both
sense nodes of every column were still near 0.05 V, below the threshold of the latch's input pair, so the latch
only started once the nodes rose several nanoseconds later, and the intact columns never raised done before the
time-out. The sense nodes were slow because nbias was low. After the wake nbias settles near 0.79 V; at each read it
jumped by about 0.16 V when rel and kick rose, and fell by as much when they fell, and since the diode and the
10 kohm filter of bias_gen pull a raised nbias down faster than iref lifts a lowered one, it sagged to 0.72 to 0.74 V
from the second read on. Every bias of the read path is mirrored from nbias, so the boost amplifiers, the ga
preslew and sae's ramp all slowed.

The cause was the order of the full-width tracks in the drawing. nbias ran between rel and kick in the legs' bus
channel and beside rel in the compare part's, and its 46 fF of wiring in each channel held 16 fF to rel and 8 fF to
kick. vclamp lay beside kick (8 fF) and pbias beside rel (5 fF). The one-column benches carry one channel's share of
this coupling, and they read right. The bias tracks now run between vss and vdd, with en, rel and kick beyond vdd,
and the join stubs keep nbias away from rel. nbias holds less than 0.5 fF to rel and kick, and vclamp and pbias less
than 1 fF. The array bench then reads every bit
right at all of its points (`signoff sim signoff/pistil_fuse.toml array --corner C` for each corner, on the layout
of commit fb27ba4; at tt with the run that ends at 1010 ns as committed, at ss, ff, sf and fs with the 1100 ns run
before it).
