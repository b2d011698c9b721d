# Cascode threshold at ss, -40 C

With the shunt's drain at VDD-0.25 V (1.35 V at 1.60 V), a standard pfet_01v8 cascode of W=40 L=0.5 needs about 1.28 V of gate drive for 52 uA at ss and -40 C, so vcasp and cg would have to sit near 0.07 V. Neither bias could be generated there, and the intact leg's 230 uA could not pass at all.

Both cascodes (the shunt cascode in fvf_clamp and the output cascode in boost_mirror) are therefore pfet_01v8_lvt. The LVT paths from vdd are broken in power-down by a standard device instead: a pfet_01v8 switch in sense_channel that supplies each leg's boost_mirror (see the note on the bitline step at wake for why it is not at the bitline end).
