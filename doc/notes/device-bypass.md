# Device bypass in the access and trip benches

ngspice's device bypass (`.option bypass=1`) was tried on the column, access and slow clock decks and compared at
every point at which sign-off runs them (`signoff sim signoff/pistil_fuse.toml column access slowclock` with bypass in
the three decks, tree of commit 0f47ed2, against the sign-off run of commit 4285852). In the column bench it moved
fuse_v_max by 0.24 mV to 0.77 mV, and every read of the column and slow clock benches came out alike. In the access
bench it shortened access_ns at every point, by 0.10 ns to 0.32 ns, and at tt, -40 C the shift of 0.317 ns is over the
0.3 ns tolerance of a timing figure.

A run with `option bypass=0` given after a `stop when time > 190n`, so that only the wake would run with bypass, moved
the access time by 0.25 ns to 0.34 ns at tt and sf and took about as long as a run with bypass throughout. Either the
bias that the wake leaves behind carries the shift, or the option does not take hold in a transient already under way,
and neither way serves the bench. The access bench therefore runs without bypass. It runs instead at a largest step
of 0.2 ns, at which every read was as at the print step and access_ns at most 0.19 ns later at the ten sign-off points,
and ends at 310 ns, just after the edge at which its second word is taken, in place of 320 ns. The column and slow
clock benches keep bypass.

In the trip bench (`signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 40` with bypass in the trip deck,
finder of commit c91d49d) bypass left every read right but moved the trip resistance at ss, 1.60 V, -40 C by up to
3.3% (seed 7, 1968 ohm against 2033 ohm), and by more than the search's 0.5% resolution in 26 of 40 samples, against
0.1% in the one sample at 125 C that was tried first. The latch decides on a few millivolts between the sense nodes,
so a small error in either leg's current moves the trip. The trip deck runs without bypass.
