# Whole-core operating point fails at the slow corner

## What failed
At ss the loop bench's pre-run spent over 30 minutes on its operating point. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice fell back to its pseudo-transient operating point.

## Cause
Even the bias, pump, hold and filter alone fail gmin and source stepping at ss, and the whole core adds
latches and dynamic logic with more than one stable state. Node sets on the beta multiplier alone cut the
time to about 30 s, and node sets on the pump made it worse.

## Fix
The bench solves the operating point of the bias, pump, hold and filter alone with vctrl held at the preset
(one second at ss), and starts the whole core from those node voltages with `uic`. The logic, converter and
trim nodes start at 0 V and settle in the first 60 ns of the pre-run, before the reference is placed.

## Run
`bench/loop.py` at ss, runs `start_state` and `loop_pre`.
