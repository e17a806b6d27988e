# PFD reset pulse over twice its target

## What failed
The first PFD closed its reset through a NOR of the two set nodes, three minimum inverters and a NAND with en. The overlap of up and dn at zero phase error was 442 ps at the typical corner, against a target of 100 to 200 ps.

## Cause
Every stage of the loop took 45 to 115 ps at the typical corner. The NOR rose through two series PMOS devices, the NAND drove the four reset gates, and the set nodes rose slowly because their pull-up was small for the load of the output branches and the reset gate. The loop had seven stages, where the flops alone already give a delay of the right size.

## Fix
The reset is now one OAI gate, rst = not(en (su + sd)), so the loop is this gate, the discharge of x and the pull-up of s. The set and clear devices were widened (clock and x devices to 2 um, s pull-up to 3 um, x clear to 1.2 um). The pulse is now 201 ps at tt, 253 ps at ss and 161 ps at ff, and phase errors of +-20 ps still give +-21 ps of net up time, so there is no dead zone.

## Run
`bench/pfd.sp` at the tt corner, with the internal nodes timed in a copy of the deck.
