# Whole-core operating point stuck at ss after the ring gained a tail bias

## What failed
With a ring whose always-on tails took their gate from a mirror chain of the bias current (1 pF on the
chain's diode), the first pre-run at ss spent over 10 minutes in ngspice's pseudo-transient operating point
and had not finished when it was stopped.

## Cause
The bias node sets alone no longer led gmin or source stepping to a solution, and the pseudo-transient had to
charge the chain's 1 pF from a start far from its operating point.

## Fix
The start-state deck now solves the oscillator with the bias, pump, hold and filter, with the ring's four
nodes held as in the core, and gives every node under the ring (the tail bias included) to the core as
`.nodeset`. Stepping still fails at ss, but the pseudo-transient then finishes in about 53 s.

## Run
`bench/loop.py` at ss (`loop_pre0`), then the same operating point alone in a scratch folder with and without
the ring's node sets.
