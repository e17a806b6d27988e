# Whole-core operating point fails at the slow corner

## What failed
At ss the loop bench's pre-run spent over 30 minutes on its operating point. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice fell back to its pseudo-transient operating point.

## Cause
Even the bias, pump, hold and filter alone fail gmin and source stepping at ss, because the beta multiplier has
a second, zero-current solution and the stepping walks toward it. The whole core adds latches and dynamic
logic with more than one stable state.

## Fix
The bench solves the operating point of the bias with the pump, hold and filter around it and vctrl held at the
preset (about one second), and gives the beta multiplier's nodes and the bias outputs to the whole core as
`.nodeset`. Source stepping then converges at ss, and the 40 ns pre-run takes about 2 minutes there. Node sets
on the pump's nodes as well made the operating point slower, so they are left out. Starting the core from
these voltages with `uic` was tried first and failed: every device's internal body nodes began at 0 V, the
pfet junctions were forward biased at the first step, and the bias collapsed and took over 60 ns to return,
during which the converters stopped.

## Run
`bench/loop.py` at ss, runs `start_state` and `loop_pre`.
