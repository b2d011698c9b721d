# Trip search from the sense-node balance

The trip search was to take the difference of the two sense nodes at sae (snf less snr) from its first reads, put
the trip where that difference crosses zero, and confirm it with two reads 0.5% apart. In 16 fixed-seed samples at
ss, 1.60 V (seeds 1 to 8 at -40 C and at 125 C, extracted channel) the difference at the trip was 3 mV to 34 mV,
not zero, with a mean of 17 mV and a sigma of 9 mV. That is the latch's own input offset (4 to 7 mV sigma by design)
on top of a systematic part. The trip lay 0.3% to 7.4% below the resistance at which the nodes balance, so two reads
0.5% apart around the balance would have missed it in nearly every sample. The difference taken 1 ns before sae or
up to 3.5 ns after it spread just as widely.

The search therefore takes the balance only as a prior. It reads the centre of the range, then the balance that
this read gives (fuse node in proportion to the cell conductance), and bisects the window from 0.925 to 1.0 of the
balance that both reads give, linear in the cell conductance. A window end that no read stands behind is read before
the result is given, and a window that the reads show to be wrong is widened beyond its failed end. The result is the
geometric centre of a bracket of at most 0.5%, read on both ends. Over the 80 samples of the rows read_margin and
trip_spread (`signoff sim signoff/pistil_fuse.toml trip --corner ss --samples 40` on commit c91d49d) the trip lay at
0.927 to 1.001 of that balance, with a mean of 0.964 and a sigma of 0.016, and the search took 5.7 reads on average
where the bisection took 8. Every trip resistance was within 0.37% of the bisection's.

Two faults of the first version of the halted read were met on the way. ngspice's `reset` clears every `stop when`
breakpoint, so the breakpoint must be set after the reset and not before it, or the first read after a reload runs
to the end of its window. A `stop when time > T` shortens the step that crosses T, and a dout taken at T from the
shortened step moved by 1.5 mV against the whole transient at the margin reads' 0.3 ns step, so the stop now lies
two largest steps beyond the time at which dout is taken.
