# Latch input pair

The first sense_latch had a standard-threshold input pair of W=8 L=0.25 and a cross-coupled pair at L=0.15. At ss, 1.60 V and -40 C its input offset over 40 mismatch samples was 5.3 mV sigma at a 0.9 V common mode and 7.7 mV at 1.2 V. Near the trip point the sense nodes move by about 0.2 mV per ohm of cell resistance, so this was 1 to 1.5% of trip resistance. A standard-threshold pair of W=8 L=0.5 cut the offset by about a third, but with both inputs at 0.64 V it did not resolve a 10 mV difference within 10 ns, and at 0.75 V it took 5 ns.

The offset came mostly from the input pair, whose small area and high overdrive at 1.2 V gave it little matching. The slow decision came from the input threshold, which at ss and -40 C is close to 0.64 V.

The input pair is now an nfet_01v8_lvt of W=8 L=0.5 and the cross-coupled pair is at L=0.3. Over 40 samples the offset is 4.3 mV sigma at 0.9 V and 6.8 mV at 1.2 V, and a 10 mV difference resolves in 2.0 ns at 0.75 V and 1.0 ns at 0.9 V. At 0.64 V it still takes 5.4 ns, so the sense nodes must sit near 0.75 V or above when sae rises. The tail device keeps a standard threshold and is off while sae is low, so it breaks every path from vdd through the lvt pair in power-down.
