# Fuse node of a blown cell at the wordline edges

With blown cells of 20 kohm, 100 kohm, 1 Mohm and an open fuse (1 Gohm) in the column bench beside intact and
5 kohm cells, the highest voltage across a fuse was 0.306 V to 0.434 V at the ten points of the row fuse_voltage,
against the limit of 0.25 V. The worst was the open fuse at ff, 1.98 V, -40 C (`signoff sim signoff/pistil_fuse.toml
column` at every point, on commit 41a8001). Every word still read right.

| Blown cell | tt, 1.80 V, -40 C | ss, 1.60 V, -40 C | ff, 1.98 V, -40 C | ff, 1.98 V, 125 C |
|---|---|---|---|---|
| 5 kohm | 0.135 V | 0.128 V | 0.137 V | 0.133 V |
| 20 kohm | 0.165 V | 0.156 V | 0.182 V | 0.145 V |
| 100 kohm | 0.284 V | 0.252 V | 0.303 V | 0.243 V |
| 1 Mohm | 0.365 V | 0.339 V | 0.377 V | 0.313 V |
| open | 0.431 V | 0.403 V | 0.434 V | 0.327 V |

## Cause

At each wordline edge the select device's gate couples charge into the node between the fuse and the select device.
While the select device is off only the fuse can restore that node. A 5 kohm fuse does so within the edge, while a
fuse of tens of kohm or more holds the charge for nanoseconds and an open fuse for as long as the select device's
leakage takes. The node has little capacitance besides the gate overlap, so on the one-row deck described below
the rise lifted it above the bitline by up to 0.35 V before the channel formed, and the fall pulled it up to 0.33 V
below vss while the bitline sat at 0.10 V (open fuse, ff, -40 C). The column bench missed it because every blown
cell in it was exactly 5 kohm.

## Fix

fuse_bit holds a sky130_fd_pr__cap_mim_m3_1 of 4.5 um square (about 43 fF, 38 fF with low capacitance) across the
strip, which shares the coupled charge. Placed across the strip, it loads the bitline only through a blown cell,
while a capacitor from the node to vss would have added sixteen of them to every bitline. The bench cells that stand
a resistor in for the strip carry the same capacitor, and in the decks that take the cell current through vcell it
joins the bitline ahead of vcell, so that the select resistance taken at the strobe holds no displacement current.
The column bench then gave 0.162 V to 0.191 V, worst 0.191 V at ff, 1.98 V, -40 C on the open fuse (CI run on
commit c8d9b62).

A slower wordline fall was tried on a deck of one row (the decoder's nand3, wl_driver, seven intact cells and one
blown cell, the bitline held at 0.10 V by a source), run outside the project. Without the capacitor an 18 ns fall
still left an open fuse at 0.344 V at ff, -40 C, and with it a 2.8 ns fall lowered the worst case only from 0.195 V
to 0.181 V, so wl_driver keeps its fall of about 1 ns.
