# Latch decision favouring the last one

At ss, 1.60 V, -40 C with both inputs near 0.9 V, the latch needed 4.4 mV more on the side opposite its last decision to change dout, a window of 8.8 mV between the two previous states, about 2% of trip resistance at 0.2 mV per ohm. Offset runs that start from the metastable operating point of the SR latch did not show it.

The NAND gates of the SR latch sat on xa and xb. The gate capacitance they present depends on the state they hold (a device with its source at a rail against one above a floating stack node), so the strongarm carried more load on one side than the other, in the direction of the held value.

The SR latch is now a NOR pair set by ya and reset by yb, the skewed inverters of the completion detector. These load xa and xb alike whatever the held state and move only once the decision is made. The window is now 1.5 mV (plus and minus 0.7 mV), and the offset over 40 mismatch samples from a cleared latch has a mean of -0.2 mV. dout now comes two gates after ya, as done does; the SR devices are sized so that dout passes mid-supply before done rises at every corner, by 5 ps at sf, 1.60 V, -40 C, the closest case.
