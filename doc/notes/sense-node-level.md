# Sense-node level against the resistor corners

The trip current is set by the ratio of two res_high_po resistors (the vclamp replica and the reference leg), so it does not follow the resistor corner, while the load resistor does. The sense node at the trip current therefore moves by about 15% between the high and low resistor corners, and the window at 1.60 V is only 0.89 V to 1.15 V at ss, -40 C.

The load is 64 kohm (res_high_po, w=0.69, l=133.9). At the trip current the reference sense node sits at 0.941 V (tt), 1.031 V (ss, -40 C), 1.081 V (ss, 125 C), 0.862 V (ff, 1.98 V, 125 C), 0.921 V (sf, 125 C), 0.918 V (fs, -40 C), 0.967 V (fs, 125 C), 0.889 V at tt, 1.60 V, -40 C and 0.856 V at sf, -40 C. Each is at least 0.25 V above the gate voltage at which an nfet_01v8 of W/L 5 carries 1 uA, though by under 20 mV at tt, 1.60 V, -40 C, at fs, -40 C and at sf, -40 C. The fast corner when cold misses, by 0.11 V at 1.60 V (0.741 V) and by 0.04 V at 1.98 V (0.815 V). Neither is a sign-off corner.
