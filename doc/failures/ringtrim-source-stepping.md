# Source stepping for the ring-and-trim operating point

## What failed
Every operating point of the ring-and-trim deck gives up plain Newton and dynamic gmin stepping before true
gmin stepping solves it, about 3400 iterations and two thirds of a probe's time at tt. With `gminsteps=0`
ngspice goes straight to source stepping, which solved the tt operating point in 1173 iterations. The same
setting failed at ff after 3329 iterations, and in mismatch sample 1 at tt it ran for 10 minutes without an
answer before the run was ended.

## Cause
Source stepping ramps every source from zero, and the deck holds a beta-multiplier bias with a zero-current
state and a ring held by an `.ic`. Where the ramp converges it reaches the same point as gmin stepping (within
0.17 mV on the divider's dynamic nodes at tt), but it does not converge at every corner and sample.

## Fix
The bench keeps ngspice's default operating point for the first probe and starts every later operating point
from that probe's node voltages as `.nodeset` entries (the note “Ring-and-trim bench”).

## Run
Copies of the session's deck at band 4 and the middle of the vctrl window, run alone with `op` and
`rusage totiter` on the headers and netlists of the runs of 7a6fb6d at tt and ff and of sample 1 at tt.
