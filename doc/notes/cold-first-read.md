# First read after a long idle

The slow-clock bench reads word 1 (all blown) as the first read after a wake of 295 ns, at 5 MHz. At tt, 1.80 V,
27 C two of the eight latches had not decided when read_timer ended the read, so dvalid never rose and the word
read 10111011. The same word read second at 20 MHz, after word 0, decides in time (access bench, 25.6 ns).

Probing column 0 showed the cause. While ga is held at vdd the shunt and the copy carry no current, so the boost
amplifier sees the copy drain below ds and drives cg up to about 1.57 V, which turns the output cascode off. At the
next read the amplifier has to slew cg back down with its 10 uA tail into about 0.26 pF, which takes some 15 ns, and
that comes on top of the ga slew from vdd (about 20 ns for a blown cell, whose leg discharges ga with only about 30 uA).
After a read at 20 MHz the idle gap is too short for cg to rail, so back-to-back reads do not show it. Clamping cg to
vcasp while rel is low, with the amplifier's tail switched off, was tried in a scratch run and did not help, because
ds and the copy drain drift low in idle and the amplifier then drives cg up at the start of the read anyway.

No fix is in the circuit yet. The row slow_clock_read of the project's configuration holds the case.
