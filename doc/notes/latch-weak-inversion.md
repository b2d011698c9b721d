# Latch held between its states at ss and -40 C

In the trip bench on the drawn channel, sample 31 at ss, 1.60 V, -40 C ended a search read at 2217 ohm by the
time-out, without dvalid, and so gave no figure for read_margin and trip_spread. A probe of that read showed sae
rising with 29 mV between the sense nodes, both near 0.95 V. xa and xb fell to about 0.70 V within 2 ns and then
stayed at 0.65 V and 0.63 V for the remaining 18 ns until the time-out. At that level the standard nfet and pfet of
each cross-coupled inverter are both in weak inversion (their thresholds add up to about the 1.60 V supply at ss and
-40 C), so the pair's loop gain is close to one and it regenerates with a time constant of several nanoseconds. 29 mV is
not a balanced input, so reads away from the trip point can meet it too.

The cross-coupled pfets XM6 and XM7 are now pfet_01v8_lvt at W/L 2/0.35, the kit's shortest LVT pfet. In the same
probe deck the latch then raised done 1.8 ns after sae. The swap changes the order of the mismatch draws, so that
probe is not the same sample; the trip bench over all 80 samples is the check.
