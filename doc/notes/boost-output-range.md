# Boost amplifier output range at slow nfet and -40 C

At sf, 1.60 V, -40 C the mirror bench gave a copy error of 1.3%. The boost amplifier's NMOS pair has its gates at ds (about 1.35 V), so cg cannot fall much below ds less the pair's threshold (about 0.6 V with a slow nfet when cold), while the output cascode needed cg near 0.60 V. The pair's output device ran in triode and cd sat 12 mV above ds.

The output cascode now has its well on cd (no body effect) and W/L 80, which lifts cg by about 40 mV, and the pair is W=2 L=4. An LVT input pair was tried and was worse, because its lower threshold raises the tail as much as it lowers the limit. The worst copy error over the crossings is now 0.28% (sf, -40 C), and 0.31% at the sign-off corners (ff at 1.60 V).

The residual error is mostly the amplifier's systematic offset, set by how far cg sits from the mirror node. The load W/L of 2 is the compromise between the slow-cold and fast-hot corners.
