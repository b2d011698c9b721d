# Power-down in the middle of a read

When en fell during a read, read_timer reset its run flop at once, so rel and wlen fell in the same gate delay. In the timer bench at ff, 1.98 V, -40 C, with en falling 10 ns into a read of row 15, the wordline was down to 90% 0.56 ns after en, before rel reached mid-supply (0.66 ns), so the wordline fell with ga still low.

rel now also takes the buffered en as a fourth input of its gate, so it falls within a gate delay of en, and the run flop is reset by en only after a res_high_po and MIM capacitor delay of about 3 ns. The ramps that time the normal end of a read cannot be used here, since nbias collapses with en. Because wlen now outlives en, row_decoder resets its address registers only once en and wlen are both low; reset on en alone, it would move the decode to row 0 under a raised wlen. In the same bench, rel is at mid-supply 0.7 ns after en falls and the wordline starts to fall 4.4 ns after en at ff, 1.98 V, -40 C (1.7 ns and 7.0 ns at ss, 1.60 V, -40 C), and no other wordline rises above 1 mV.
