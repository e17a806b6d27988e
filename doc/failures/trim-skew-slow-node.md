# Skew trim node too slow with one loaded node

With all 127 unit loads on one node, the node needed about three times the trim range to swing, which is close to half a period at 800 MHz. In the tt trim bench the output stopped toggling above the middle codes once the driver was weakened to reach the 1 ps step.

The loads are now split across two loaded inverters in series, each bit with half of its fingers on each node (bit 0 on the first node only). Each node swings in about half the time for the same total range, and the chain has four inversions so the output stays in phase.

## Run
`bench/trim.sp` at tt, skew sweep.
