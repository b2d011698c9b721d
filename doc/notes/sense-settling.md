# Sense-node settling after release

After rel rises, the sense nodes settle to 1% in 39 to 41 ns at tt and in up to 40 ns at ss, 1.60 V, -40 C, against a 12 ns step in the access-time budget. This is not fixed.

ga starts at vdd and slews down by 0.5 to 1.1 V onto about 2 pF with the cell current, bleed less IB1 (10 to 15 ns). The last part is the clamp loop's own pole, C(ga) / (gm(shunt) times the share of the shunt current that reaches the clamp device), about 7 ns at the trip current. The 217 um2 shunt fixes C(ga), its length is set by mismatch, and IB1 sets the clamp's gm, so none of them can change without touching the mismatch or current budgets. With the shunt at L=1 the settling was 29 ns at tt and 32 to 35 ns at ss, at 2.9% instead of 1.7% copy-ratio sigma.

What the latch needs comes earlier. For a 5 kohm or 500 ohm cell, snf and snr are at least 50 mV apart with the right sign 12.7 ns and 7.6 ns after rel rises at tt (15.1 ns and 8.5 ns at ss, -40 C). At the trip resistance their difference settles to 1% of the sense-node level in 26 ns at ss, -40 C, because both legs slew alike.
