# Latch output undefined in power-down

With en low the SR latch that holds dout had no reset: both strongarm outputs are precharged high, so neither sets nor resets it. At the operating point dout sat at 0.82 V, metastable, drawing crowbar current in the gates that follow; in a transient it kept whatever the last read or power-up left.

sense_latch now has an en input. While en is low a pull-up on doutb and a series device in its pull-down hold doutb high, and the NOR that makes dout then holds it at 0. The clearing devices are off while en is high and add nothing to the decision path.
