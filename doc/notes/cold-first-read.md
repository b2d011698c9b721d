# First read after a long idle

The slow-clock bench reads word 1 (all blown) as the first read after a wake of 295 ns, at 5 MHz. At tt, 1.80 V,
27 C two of the eight latches had not decided when read_timer ended the read, so dvalid never rose and the word
read 10111011. The same word read second at 20 MHz, after word 0, decides in time.

Probing column 0 at ss, 1.60 V, -40 C showed the cause. While ga is held at vdd the shunt and the copy carry no
current, and nothing drives the copy drain. After a wake it sat at 0.77 V against 1.04 V on ds, so the boost
amplifier drove cg to the rail (1.595 V) and kept the output cascode off. At the first read the amplifier had to slew
cg back down with its 10 uA tail into about 0.26 pF, on top of the ga slew from vdd. After a read, ds and the copy
drain are left equal, so cg stays near 0.7 V and the next read does not show it. Clamping cg to vcasp while rel is
low did not help, because the amplifier drives cg up again as soon as it sees the two drains apart.

A pfet in sense_channel (W=1 um, gate rel) now ties the copy drain to ds of each leg between reads, so the amplifier
sees no difference and cg idles at about 1.03 V. At ss, 1.60 V, -40 C the first read after the wake in the slow-clock
deck took 35.1 ns instead of 48.3 ns, and the access bench gave 30.6 ns at ss, 1.60 V, -40 C and 35.6 ns at sf,
1.60 V, -40 C, against 40.2 ns and 43.2 ns before (signoff sim, schematic). The switch carries no current in a read,
since the loop holds both drains at the same voltage.
