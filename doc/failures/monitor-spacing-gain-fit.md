# Spacing gain fitted to whichever codes were read

## What failed
The monitor bench printed gain_mv_per_deg = 25.20 at tt in the CI run of ef2370f and 23.73 in a run of
97fc071 whose I-Q readings were the same to every digit. Sample 1 printed 22.66 in the CI run and 21.94 on
24380a1, with the same codes kept.

## Cause
The gain was a line through every chop 0 pair reading. Q-Ib, Ib-Qb and Qb-I each read with an offset of their
own, and the duty shift readings (Q's duty 0.4 % high) put the XOR's mean spacing off its rising spacing. A
search also reads codes on its way to the null, far out on the curve, and which ones depends on where it
starts. The duty shift search of 97fc071 and the first pair search of 24380a1 started nearer their nulls, read
other codes, and moved the line. Fitting the I-Q readings alone still moved it in the samples, and a line
through only the codes around the nulls takes its slope from the offsets between the searches.

## Fix
The gain is the mean, over the chop 0 searches of I-Q with no duty change, of the slope between the two codes
around each null. Every search reads those two codes, so the figure no longer depends on the search's path.
From the logs it gives 22.76, 27.36 and 15.64 mV/deg for the CI run at tt, ss and ff, 15.62 for the ff run of
24380a1, and 23.10 for sample 1 in both the CI run and the run of 24380a1. The model extraction's gain, from
I-Q at +-2 deg, is 24.22 mV/deg at tt.

## Run
The tt runs of 97fc071 and the ff and sample 1 runs of 24380a1 (monitor bench notes), against the monitor
logs of the CI run of ef2370f. The fits were taken from the read and search lines of the logs.
