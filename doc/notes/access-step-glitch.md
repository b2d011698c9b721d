# A dvalid without a read in the access bench

On the drawn channel the access bench printed a negative access time at ff, 1.98 V, 125 C (-33.9 ns). dvalid rose
2.5 ns after the clock edge before the first read, with rd low and every done low. In that run the hold ramp's clear
pulse overshot to 2.15 V and the timer's valid latch set itself as the pulse fell. The same deck at a largest step of
0.1 ns, the print step, keeps valid and validq at their rails through that edge (valid below 8 mV), so the flip was
numerical, made by the 0.3 ns largest step that the bench had used since the sign-off time was cut.

The access bench now runs at a largest step of 0.1 ns. The array and supply benches keep 0.3 ns. The array bench
samples dvalid only at the edges that end its reads, and the supply bench measures currents only.
