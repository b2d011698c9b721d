# Power-down current still rising when it was read

The supply bench read the power-down current 318 ns to 418 ns after en fell. At ff, 1.98 V, 125 C it was still rising
there: 0.94 uA in that window, 1.04 uA 200 ns later, 1.62 uA after 1 us and 1.76 uA from 1.5 us on, where it stays
(the bench extended to 4 us, `signoff sim` at ff on commit a321859). The same bench run to 2 us with every node
written out, on the bias_gen of commit efb2cdc, shows the cause. In power-down the tail node of each boost amplifier
and the shunt drain ds of each leg are cut off from every supply, and leakage charges them over about a microsecond:
the fuse leg's amplifier tail from 0.98 V at 70 ns after en fell to 1.31 V at 1.57 us, and dsfuse from 1.55 V to 1.77
V. The leakage of the devices on these nodes rises with them.

The limit is met with room, so the nodes are left floating. The supply bench now reads the settled figure instead: the
macro starts from its operating point with en low, which is the state that the transient reaches after about 1.5 us
(1.744 uA at ff, 1.98 V, 125 C against 1.757 uA at the end of the 2 us run, both on the bias_gen of efb2cdc), and its
current is read before the sequencer is released from reset. The sequencer has a supply source of its own and is read
after its autoload, with its clock gate closed and the clock still running. The power-down figure is the sum of the
two.
