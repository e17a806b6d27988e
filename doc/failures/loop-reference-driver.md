# Phase step short by the reference driver's delay

## What failed
The first loop run with the corrected preset was meant to start from a 0.2 ns phase step, but the first
reference edge led the divided clock by only 0.111 ns. The step response was therefore about half the size
the plan asks for.

## Cause
The bench placed the pulse source's start 0.2 ns ahead of the fb edge from the pre-run. The reference reaches
the PFD through a 60 ps source edge and two kit inverters, which add about 90 ps at tt.

## Fix
Each pre-run now runs the reference with the PFD still disabled and measures the delay from the source's
start to the reference's mid-swing edge. The loop run subtracts it when it places the source. The bench fails
when the first phase error is more than 10 % away from 0.2 ns.

## Run
`bench/loop.py` deck at tt in a scratch folder, whose first phase error was 110.7 ps, then
`signoff sim signoff/keaquad.toml loop --corner tt`.
