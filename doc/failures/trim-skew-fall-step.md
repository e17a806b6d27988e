# Skew trim moves falling edges less than rising edges

## What failed
The monitor nulls the mean of a pair's rising and falling spacing, but kq_skew moved a falling edge by only 0.76 to 0.83 of its rising step. After calibration 10 to 15 % of the trim stayed in the rising spacing, and the chopped reading error at -10, 0 and +10 deg injected was -1.84, -0.49 and +1.57 deg at tt, against a limit of 1.5 deg either way. Over codes 0 to 127 a copy of the trim bench's skew sweep that times both edges measured a falling range of 0.80, 0.83 and 0.79 of the rising range at tt, ss and ff, and largest rising steps of 0.60, 0.66 and 0.62 deg.

## Cause
The loads are nfet gate capacitors. A node falling from vdd stays in inversion down to its 50 % point, while a node rising from ground spends its first 0.5 V in depletion, so a falling loaded node needs more charge to reach the 50 % point than a rising one. Both loaded nodes of the old cell had a restoring inverter between them and switched in the same direction, so a rising output edge crossed two falling loaded nodes and a falling output edge two rising ones.

## Fix
The second loaded node now follows the first through a restoring pair, so the two loaded nodes switch in opposite directions and every edge crosses one rising and one falling loaded node. A restoring stage and the output inverter follow, and the cell still has an even number of inversions.

Driving the second loaded node straight from the first was tried first. It made the falling step 19 % larger than the rising one at tt. Loading either node alone gave a falling to rising ratio of 0.76 and 1.23, so the excess came from the slow edge of the first node driving the second stage. Skewing the second and third inverters balanced tt but left 7 % at ss, so the restoring pair was added.

Two further changes came out of the same sweeps:
- The pull-up of each switched load is now as wide as its switch. With the weak pull-ups the one-finger bits weighed up to 9 % less per finger than bit 6, and the bits now agree within 0.1 % at tt with one gate length for bits 1 to 6.
- The delay against code bends at 800 MHz because a heavily loaded node has not fully settled when the next edge arrives (a sweep at 400 MHz, ss, was nearly straight). The first codes therefore step about 15 % more than the mean at ss, and the range was set so that the largest step at ss stays near 0.54 deg.

After the change the trim bench measures a falling range of 0.998 and 1.026 of the rising range at tt and ss, with every falling step within 0.97 to 1.07 of its rising step. The monitor bench reads -0.36 to +0.23 deg at tt, -0.63 to -0.48 deg at ss and -0.66 to -0.29 deg at ff over the three injected skews. Its own ratio of falling to rising trim between codes 16 and 112 is 1.008, 1.030 and 0.943 at tt, ss and ff, so the fast corner still leaves 6 % between the edges there.

## Run
A copy of the trim bench's skew sweep that times both edges, run with `signoff sim` at tt, ss and ff on the old and the new cell, then `signoff sim bench/blocks.toml trim` at the three corners, and `signoff sim signoff/keaquad.toml monitor` at tt, ss and ff after it.
