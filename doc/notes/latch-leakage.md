# Latch leakage in power-down

At ff, 1.98 V and 125 C with en low, one sense_latch drew 0.82 uA from vdd, 6.6 uA for the eight latches of a macro whose whole power-down limit is 5 uA and whose analog share is 2.5 uA.

With sae low the strongarm outputs and inner nodes are precharged to vdd and every logic output rests at a rail, so each pfet that is off holds the full supply across it. Five pfet_01v8 devices of L=0.15 um stood that way: the done output pull-up, the two dout pull-ups and the weak ya and yb pull-ups, at about 0.2 uA per um of width. The strongarm itself leaks little, since only its standard-threshold tail stands across the supply.

Each pfet that is off against vdd in power-down is now either a pfet_01v8_hvt of L=0.18 um, where its gate moves rail to rail quickly (done output, the holding and clearing devices of the SR latch), or a pfet_01v8 of L=0.2 um, about 1.2 nA/um, where it must turn on while its gate is still falling slowly from the strongarm (ya and yb pull-ups, the dout pull-up stack). Hvt devices in those places made the decision 0.25 ns slower at ss, 1.60 V, -40 C, because xa had to fall below their higher threshold. One latch now draws 5.7 nA at ff, 1.98 V, 125 C with en low and its inputs at vdd. Together with the changes described in the note on latch hysteresis, a 10 mV difference at 0.9 V resolves from sae to done in 1.06 ns at ss, 1.60 V, -40 C, against 1.01 ns before, and in 1.94 ns at 0.75 V, against 1.87 ns, both measured from a cleared latch.
