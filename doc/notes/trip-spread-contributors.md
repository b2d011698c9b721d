# Trip spread contributors at ss, 1.60 V

The mirror bench shows a bitline sigma near 5 mV between mismatch samples, which read as 5% per leg against the clamp pair's 1.8% line. Most of it is common to both legs: vclamp, its replica and the pbias and nbias references are shared, so a shift there moves the bitline and rl together and drops out of the trip ratio. Over 10 fixed-seed samples at ss, 1.60 V the common part of bl and rl has a sigma of 4.4 mV (-40 C) and 3.7 mV (125 C), and their difference only 1.5 mV.

A DC model of the trip point (snf equal to snr, with the cell, reference, IB1, bleed, cascode and copy currents taken from each sample) reproduces the bench's spread (4.8% against 4.9% at -40 C). Holding all but one group at its mean gives, at -40 C and 125 C:

| group | -40 C | 125 C |
|---|---|---|
| mirror copy ratios (about 1.4% sigma per mirror, scaled by the shunt-to-cell current ratio of 1.3) | 3.5% | 2.1% |
| clamp devices (bl against rl) | 1.5% | 1.3% |
| bleed sinks | 1.2% | 0.8% |
| IB1 sources | 0.7% | 0.5% |
| sense-node loads | 0.6% | 0.5% |
| reference resistor | 0.4% | 0.3% |

The mirror dominates, and more mirror area costs ga capacitance and settling; more area in the bleed sinks or IB1 sources loads nbias or pbias, whose wake is already close to its limit. None of these sizes was changed. The trip bench gives 4.1% (-40 C) and 3.5% (125 C) over 10 samples, under the 8.33% limit and the 5% stretch line.
