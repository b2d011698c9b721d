# Device bypass in the access bench

ngspice's device bypass (`.option bypass=1`) was tried on the column, access and slow clock decks and compared at
every point at which sign-off runs them. In the column bench it moved fuse_v_max by 0.24 mV to 0.77 mV, and every read
of the column and slow clock benches came out alike. In the access bench it shortened access_ns at every point, by
0.10 ns to 0.32 ns, and at tt, -40 C the shift of 0.317 ns is over the 0.3 ns tolerance of a timing figure.

A run with `option bypass=0` given after a `stop when time > 190n`, so that only the wake would run with bypass,
moved the access time by 0.25 ns to 0.34 ns at tt and sf and took about as long as a run with bypass throughout. Either
the bias that the wake leaves behind carries the shift, or the option does not take hold in a transient already under
way, and neither way serves the bench. The access bench therefore runs without bypass, and only ends at 310 ns, just
after the edge at which its second word is taken, in place of 320 ns. The column and slow clock benches keep bypass.
