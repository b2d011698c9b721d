# Held read state in the sense bench

The sense bench reads a 500 ohm and a 5 kohm cell as the first read after a wake on the trip bench's column deck and
records the clock and the timer's outputs that reach the decoder and the channel (wlen, rel, kick and track). A
second run of each read replays them as pwl sources up to the strobe and holds them from there, with sae held low and
the timer's outputs cut from the column, so the timer still loads nbias but no later edge reaches the channel. The
clock is replayed in the same way but held from where it would start to fall after the read edge if that comes
first, so it makes no edge after the read edge (at the ten points it is still high at the strobe). The held read runs at least 100 ns
past the strobe, and on until its difference and snr have stopped moving, and its last difference between the sense
nodes is the settled value. The dc
trip point is taken in the same state, held at its values at the strobe, by a dc sweep of the bench resistor, and the
latch decision is a transient from that state's operating point with sae raised by the normal read's own edge.

Five things went wrong on the way, in `signoff sim signoff/pistil_fuse.toml sense` at tt and ss on working trees
after commit 21e8273 and at all ten points on commit d40f791, and each is now handled by the bench.

| Seen | Cause | Handling |
|---|---|---|
| The held read left the normal read by 74 mV at sae half-way up (tt, 27 C) | the sae edge couples through the latch's input pair onto both sense nodes, by about 80 mV on snf | the strobe is where sae passes a tenth of vdd, before its edge reaches the nodes; the held read must then match the normal read there within 2% of the settled difference, and did within 0.8% |
| The latch run at the +1 mV resistance started at -763 mV (tt, 27 C) | the timer's idle start (.ic on its read flop and valid latch) sent the transient's operating point to a second solution with the fuse leg off, snf at 0.14 V | the held state's decks leave the idle start out, since the timer's outputs are cut there; each latch run must start within 0.2 mV of its offset |
| The dc operating point at 500 ohm had snf at 0.12 V (ss, 1.60 V, 125 C) | the same second solution | no operating point is taken far from the trip point; the sweep must fall at every step, and snr at the dc trip point must lie within 1% of where the held reads settled |
| wl0 was low in the dc sweep (ss, 1.60 V, 125 C) | the decoder's address flops hold either state with the clock still | the decoder's outputs of the selected row and the reference select (wlb0, wrb) are cut and held as well |
| The held read of 500 ohm had not settled 100 ns after the strobe (ff, 1.98 V and fs, 1.60 V, 125 C) | snf creeps up towards the supply with a time constant of about 45 ns | the held read runs on 50 ns at a time, up to five times, until the difference and snr have moved by under 0.1% over 20 ns; it took 200 ns at both points |

signoff's ngspice start-up file selects HSPICE compatibility, under which every point of a dc sweep of this deck
takes a dynamic gmin stepping, about 0.7 s, against 0.02 s a point without it. A sweep from 1 kohm to 4 kohm in 5 ohm
steps ran for more than nine minutes, so the sweep spans 10% either side of the strobed trip in 1% steps, and moves
to the crossing's estimate when it does not cross.

In the run on commit a0d4dd7 that the note Sense timing rows on the circuit as built gives, the dc trip points at ss,
1.60 V are those of the architecture's section Sense timing over temperature (2253.8 ohm at -40 C against 2254 ohm,
2473.0 ohm at 125 C against 2473 ohm). The strobed trip at the four points that the model bench shares with it (ss,
1.60 V, -40 C, ff, 1.98 V, 125 C, sf, 1.60 V, 125 C and fs, 1.60 V, -40 C) is that bench's transistor trip in the CI
run on d832eb9 to 0.1 ohm, as it must be, since both run the trip bench's own search on the same deck.
