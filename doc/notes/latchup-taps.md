# Latch-up taps in the legs

The first drawing of the legs passed Magic's DRC but failed the kit's rule LU.3 in 67 places: p-diffusion of the
mirror rows and of the pfet row lay more than 15 um from an n-tap. The mirror array had its well tapped only at its
ends, and the pfet row only at its left end.

The mirror array's well is now tapped every two units on a metal1 bar between its two rows, and the pfet row has
taps at its middle and at half height of its tallest devices. The kit's DRC deck reports no error.
