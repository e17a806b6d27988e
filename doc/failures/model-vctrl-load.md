# Capacitance on vctrl read from one end edge

## What failed
The capacitance on vctrl besides the filter read 0.200 pF at tt when the charge ran to the last ring edge
of a 24 ns window after a 20 mV step, and 0.183 pF as the mean over the edges of the last 12 ns.

## Cause
The charge into vctrl does not settle at once after the step. It overshoots to 4.5 fC within 5 ns, falls to
3.1 fC at 14 ns and is back at 4.1 fC at 23 ns, a swing with a period of about 17 ns that fades slowly (tt).
Which value the bench read depended on where the window ended. The run with and without the step that
the loop bench used before carried the same swing in its stepped run.

## Fix
The run goes on for 40 ns after the step, and the capacitance is the mean of the charge at every ring edge
from 12 ns after the step on, less the leakage measured before the step.
