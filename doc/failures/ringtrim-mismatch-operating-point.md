# Ring-and-trim operating point in mismatch at ss

## What failed
In the ring-and-trim bench's eight mismatch samples at ss on 57ec9a7, six samples never left the
operating point of their first band probe in 30 minutes, where a sample at tt takes 2 to 3 minutes. A rerun
of sample 1 at ss on the same netlist spent 7 CPU minutes in that operating point before it was stopped.

## Cause
The first probe solved the whole deck from no start. Plain Newton failed, and gmin stepping had to carry
the beta multiplier out of its zero-current state together with the divider's flops and about 1000 other
devices. In mismatch at ss it did not get there.

## Fix
The first probe now starts from node sets solved in smaller steps. The bias is solved alone, and then the
four phase chains and the monitor mux on that bias, with the converter outputs held at the levels that the
ring's `.ic` gives them. A mismatch sample then solves the whole deck once with mismatch switched off
(`MC_MM_SWITCH=0` in a copy of its header, same corner) from those node sets, and its own first probe starts
from that solution. The figures still come from the sample's own deck.

Node sets from the bias and chains alone were not enough. In sample 1 at ss the first probe still ran for
4.5 CPU minutes without an answer before it was stopped. A deck of the bias, oscillator and divider alone
failed gmin stepping at tt and ss and went on to source stepping, so it was dropped.

With the seed without mismatch, sample 1 at ss solved that deck in 9 s and its own first probe (operating
point and 7 ns) in 6 s. At ss nominal the first probe took 24 s.

## Run
The ring-and-trim bench at ss, sample 1 (header of `signoff sim ... --samples 2` on 57ec9a7, bench run
alone on the netlist of each step), before and after, and at tt, ss and ff nominal after.
