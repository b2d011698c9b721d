# Model trip resistance at sf

The first cut of the model decided on the two sense nodes' static levels, each its copy current times its load, with
every parameter from the dc block simulation. Against the transistors' trip search it missed by 10.8% at sf, 1.60 V,
125 C, and came to 3.8% at ff (`signoff sim` of each corner on a working tree after commit 2643b91).

The cause is that the latch decides while both sense nodes are still rising, and the two legs rise at different
rates. At sf, 1.60 V, 125 C the nodes have reached about 65% of their settled levels when the latch decides, some
7 ns after sae, and the ratio of the two legs' shares moves the trip point by as much as the ratio itself (0.98 to
1.09 over the sign-off corners).

The model now takes each node's share of its settled level at the decision as a parameter of its own. The model bench
measures it on the trip bench's column deck, in a read at 2 kohm against the same read with sae held low, so that the
latch never decides and the nodes settle. The worst error is 3.58%, at ff, in the CI run on 884b7d2. The shares are
taken at 2 kohm at every point, so the model is least exact where the trip resistance lies furthest from that.
