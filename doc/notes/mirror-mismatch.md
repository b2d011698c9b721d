# Mirror mismatch and the shunt length

With 216 um2 of shunt and 54 um2 of copy at L=1, the units ran near weak inversion at the trip current, and 16 fixed-seed mismatch samples at ss, 1.60 V, -40 C gave a copy-ratio sigma of 2.9%, above the 2.5% that the mismatch budget gives the mirror devices. The area was right, but gm/Id was higher than the budget assumed.

The units are now W=6.75 L=2, the same area at a quarter of the W/L. The same 16 samples give 1.7%, and the boost amplifier's offset (about 8 mV sigma between cd and ds) adds about 0.3% of that. The cost is a slower clamp loop (lower gm of the shunt): the phase margins rose by about 5 degrees, and the sense nodes settle about 5 ns later. At 230 uA ga falls to 0.54 V at ss, -40 C (0.51 V at sf, -40 C), still 0.4 V above the bitline.
