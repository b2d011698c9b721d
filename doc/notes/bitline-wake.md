# Bitline step at wake

In the column bench the bitline jumped from 0 V to 0.28 V (tt, -40 C) and up to 0.42 V (ff, 125 C) within a nanosecond of en rising, with no wordline selected, and was pulled back only once the bleed sink and vclamp came up some 20 ns later. The reference leg rl did the same.

The standard nfet that broke the LVT shunt path in power-down sat between the shunt cascode's drains and the bitline. In power-down the LVT shunt and cascode both leak from vdd into the node between them and that switch, while the switch leaks far less, so the node (about 70 fF with the cascode drains) settled near vdd. When en rose the switch shared that charge with the bitline.

The switch is gone: the cascode drains are on x, and each leg's boost_mirror now takes its supply through a pfet_01v8 (W=64, L=0.15, gate driven low by en) in sense_channel, which breaks every LVT path of the leg at the top. Shunt and copy share that switch, so its drop (about 20 mV at the 290 uA of an intact cell at ss, 5 mV at the trip current) does not enter the copy ratio. The nfet switches under the sense-node loads are no longer needed and are removed. In the column bench at tt, -40 C the bitline now stays under 12 mV during wake and rises to its idle level as vclamp settles.
