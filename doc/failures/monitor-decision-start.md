# Monitor decisions taken on unsettled legs

## What failed
The first monitor bench started the legs of every decision at mid-supply, or at the averages of the code tried before. At the comparator clock the legs were still 0.16 to 0.24 V from settled after a 32-code step, and 1.4 to 3.9 mV near the null, where one code moves the leg difference by about 6 mV.

## Cause
Two effects keep a start at the leg input averages from being a settled start. The gate outputs sit at 0 and vdd for the first nanosecond after the operating point, which kicks each leg by about 15 mV. The average at the leg input also follows the leg's own state through the chop switch, by about 13 % of the start error, so an average taken from a run with a wrong start is itself wrong.

## Fix
Each decision run measures its own residual at the clock, the mean of fx over the last period less the mean of the leg input over two periods. A decision stands when the residual is under 1 mV (0.05 deg), or when the settled input is further from the comparator threshold than the residual and a guard. Otherwise the run is repeated from a start corrected by a secant step on the residual, at most three times. The starts of a search are predicted from its earlier runs, and the first run of a search takes the ideal averages with the leg offsets of the last search in the same chop state.

## Run
`bench/monitor.py` at the tt corner, with the decision lines of `monitor.log` (settled input, residual and decision of every run).
