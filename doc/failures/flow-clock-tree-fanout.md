# Flow: PCLK tree root past the fanout limit

The first routed logic, with CTS_BUF_DISTANCE at 100 um, met both slack rows,
but its PCLK clock tree's root buffer drove 16 buffers. The kit's Liberty
allows a fanout of 8, and the tree builder binds leaves to CTS_CLUSTER_SIZE
only, so the root was left over the limit without a failing row.

Cause: CTS_CLUSTER_SIZE bounds the tree's leaves, and the spacing of its
upper buffers follows CTS_BUF_DISTANCE. At 100 um the register block's PCLK
tree needed so few levels that one root buffer took 16 loads.

Fix: CTS_BUF_DISTANCE is 50 um (flow/config.mk). A check by hand on the routed
database then found no slew, capacitance or fanout violation, and both slack
rows hold.
