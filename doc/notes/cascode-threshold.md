# Cascode threshold at ss, -40 C

With the shunt's drain at VDD-0.25 V (1.35 V at 1.60 V), a standard pfet_01v8 cascode of W=40 L=0.5 needs about 1.28 V of gate drive for 52 uA at ss and -40 C, so vcasp and cg would have to sit near 0.07 V. Neither bias could be generated there, and the intact leg's 230 uA could not pass at all.

Both cascodes (the shunt cascode in fvf_clamp and the output cascode in boost_mirror) are therefore pfet_01v8_lvt. The LVT paths from vdd are broken in power-down by standard devices instead: an nfet_01v8 switch (gate en) in series between the shunt cascode and the bitline, and an nfet_01v8 switch (gate en) at the bottom of each sense-node load resistor. Their drops are inside the cascoded branch or about 0.3% of the load, the same on both legs.
