# Trip search at the crossings of the passives

`make crossings` on commit b05c7e0 runs the trip search of sign-off, with its margin reads, on 40 mismatch samples
at three crossings of the passives, on the drawn channel. At ff with high resistors and capacitors, 1.60 V, 125 C
every sample has a figure and sigma over mean is 0.0535. Both ss crossings with low resistors and capacitors fail.

At ss, 1.60 V, 125 C with low passives, 7 of 40 samples have no trip figure, because a search read between 2009 ohm
and 2178 ohm ended without dvalid. The read of sample 9 at 2008.8 ohm was run again alone from that sample's deck,
at its seed and with the run's ngspice settings. sae rises 18.8 ns after the clock edge with both sense nodes at
0.12 V, where the latch's input pair is off. The nodes then rise together and cross: snf is 4.4 mV above snr at
30 ns and 1.2 mV below it when the time-out ends the read at 31.6 ns, so no latch decides and dvalid stays low. At
2017.6 ohm the same read gives done at 34.8 ns and dvalid at 35.7 ns.

At ss, 1.60 V, -40 C with low passives every sample has a figure, but sigma over mean is 0.0860 against the limit
of 0.0833. Another draw of 40 samples (`signoff sim crossings/pistil_fuse.toml trip --corner ss_rclow_cold --seed 2`
on the same commit) gave 0.0758, so the spread sits at the limit. In the last search read of samples 1 to 3, sae
rises 22.0 ns to 24.0 ns after the edge with the sense nodes at 0.30 V to 0.47 V, still rising. At the sign-off
corner (ss with high passives, -40 C, CI run on d832eb9) the same reads strobe at 27.1 ns to 29.2 ns on nodes at
0.91 V to 1.01 V. The latch therefore decides during the slew, and the trip point follows how alike the two legs
rise.

The cause is that sae does not follow the sense path over the passives. The sae ramp charges a MIM capacitor from a
copy of iref, so with low capacitors it fires earlier. The sense level is the copy current times a poly load, so with
low resistors the nodes sit lower and pass the latch's threshold later. Both effects move the strobe into the slew.

The fix belongs to the sense-path redesign: the sense nodes must reach their level before the strobe, and the
strobe must be taken from the sense path itself (a replica leg), as section Sense timing over temperature of the
pistil-fuse architecture asks. `make crossings` is to be run again on the redesigned path, and both misses stay
open until then.
