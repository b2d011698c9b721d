# ga slew at the start of a read

Between reads ga of every clamp is held at vdd, so the shunt is off. At the start of a read the clamp loop had to
lower ga, about 2 pF of shunt and copy gates, from vdd to where the shunt starts to conduct, and it could do so only
with the difference between the clamp device current and ib1: about 30 uA for a blown cell and about 60 uA at the trip
current. In a one-column deck made from the trip bench's netlist for this probe, and not kept, at sf, 1.60 V, -40 C,
ga fell at about 30 to 50 mV/ns and took some 20 ns to reach the shunt's level. The sense nodes were still near 0.1 V
when sae fired 22.6 ns after the clock edge, and they settled only about 10 ns later, so the latch decided during the
slew.

Each fvf_clamp now has a preslew device, an LVT pfet from ga to vss through a switch on kick. Its gate is vlim, which
bias_gen sets from a replica: ten shunt units at 10 uA in series with one preslew device. The preslew therefore pulls
ga down hard while ga is above the level at which the shunt carries about 16 uA, and lets go near that level, which is
above the ga of a blown cell (30 uA), so the shunt never sources more than the cell and the bleed can sink. read_timer
raises kick with rel and drops it about 7 ns later at ss, 1.60 V, -40 C, so the preslew adds no current to either leg
when the latch decides.

In the same column at sf, 1.60 V, -40 C, ga now reaches the shunt level about 5 ns after rel and both sense nodes
settle about 17 ns after the clock edge instead of about 28 ns, some 5 ns before sae. With sae unchanged, and with the
idle state of boost_amp fixed (see First read after a long idle), the access bench gave 21.3 ns at tt, -40 C, 25.0 ns
at sf, 1.60 V, -40 C and 18.1 ns at ff, -40 C (signoff sim, schematic). The preslew charge raised the read current at
tt from 1.19 mA to 1.56 mA.
