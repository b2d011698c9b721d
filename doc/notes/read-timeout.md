# Reads cut off by the time-out

The time-out ramp of read_timer fired 12.4 ns after sae, 33.9 ns after the clock edge at ss, 1.60 V, -40 C, while the latches of the first read in the access bench (word 0, every cell intact) raised done only at 34.3 ns. dvalid still rose, because done came before rel fell, but the read was within half a nanosecond of ending with dvalid low. The latch does not decide at sae: with the sense nodes still near 0 V it waits until one of them rises past the threshold of its input pair, which in that read came 13 ns after sae.

sae now rises later (ramp side 8, 26.2 ns after the edge at ss, 1.60 V, -40 C) and the time-out ramp has side 7.1, which in the access bench with one done held low fires at 42.7 to 43.2 ns there. rel follows about 1.4 ns later and wlen 3.5 ns after that, once ga is back at vdd, so the wordline is at mid-supply by 48.8 ns, 1.2 ns before the next edge at 20 MHz. Both ramps now restore through a pfet of 3 um instead of 1 um; with 1 um the sae ramp was not recharged in the 4 ns between a timed-out read and the next, and that next read raised sae 7 ns early.

This does not leave 8 ns after every decision. With the sense path as it now stands, the first read after a long idle decides at 39.3 ns at ss, 1.60 V, -40 C (see First read after a long idle), 3.4 ns before the time-out; back-to-back reads decide by 29 ns there, 14 ns before it. No time-out fits between 47.3 ns and the next edge, so that first read has to become faster in the sense path.
