# Measure parameters failed in the access bench

The first access bench computed access_ns with a `.meas tran ... param='max(access_first, access_second) * 1e9'`
card beside a `.control` section that runs the transient. ngspice evaluated the measure cards twice, and the second
evaluation of the param expression printed `access_ns = failed`, so signoff took the figure as missing although both
access measures had succeeded (tt, 27.9 ns and 25.6 ns).

The measures of the access and supply benches now run inside the `.control` section after `tran`, with thresholds
taken from a bench node at half the supply, and the figure is computed with `let`.
