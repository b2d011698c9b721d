# Trip spread on the extracted channel

With the drawn channel in the trip bench, the trip resistance moved up and spread far more than on the schematic. Over
the first 8 mismatch samples at ss, 1.60 V (`signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 8` on the
extracted channel), the mean was 2446 ohm and sigma over mean 0.101 at -40 C, and 2749 ohm and 0.0745 at 125 C. The
same 8 samples on the schematic (the same command on commit 8c804ff, before the drawing) had means of 2283 ohm and
2508 ohm and lay within 250 ohm of each other at each temperature. The extracted samples keep their order between the
two temperatures, so the change follows the mismatch of each sample rather than noise of the bench. At nominal ss, -40
C the trip moved from 2259 ohm (schematic) to 2459 ohm.

The extraction adds about 60 fF of wiring to each sense node and about 150 fF to each ga and ds node, and the step
bench shows the sense node settling about 30% slower (29 ns against 22 ns at tt). sae comes from a ramp that does not
see these loads, so the latch decides on sense nodes that are still moving, where the difference depends on how alike
the two legs slew under mismatch.

A later sae (ramp side 9 instead of 8, about 26% more delay) brought the 8-sample figures to a mean of 2184 ohm with
sigma over mean 0.057 at -40 C, and 2590 ohm with 0.073 at 125 C. It was not kept: the time-out ramp then fires about
48 ns after the clock edge at ss, 1.60 V, -40 C, so a read that times out would end after the next 20 MHz edge, and a
shorter time-out would cut off the first read after a long idle (see Reads cut off by the time-out). The sense path
itself must settle faster on the drawn channel, with less wiring on the sense nodes and on ga, before sae can move.
The row trip_spread is open until then.
