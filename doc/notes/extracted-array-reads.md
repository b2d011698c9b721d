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

A probe of the CI's array deck at tt (done of each column, sae and rel, saved to 450 ns) shows where it breaks. In
the reads of word 0 (every cell intact) and word 1 (every cell blown) all eight columns raised done about 4 ns after
sae. In the read of word 2 (01010101) the four columns with a blown cell raised done about 6 ns after sae, and the
four with an intact cell never did, so the read ended by the time-out. The column bench, whose one channel reads
intact and blown cells in turn, does not show it, so the next step is a probe of the sense nodes and latch outputs of
an intact column in that read.
