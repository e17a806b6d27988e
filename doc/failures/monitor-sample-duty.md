# Mismatch samples read the chains' duty difference as skew

## What failed
The first mismatch run of the monitor bench left every duty trim at code 32. Sample 1 at tt read 2.79 deg high with -10 deg injected and 5.25 deg high with +10 deg.

## Cause
A mismatch sample leaves the I and Q chains with unequal duty at the same duty code. The XOR reads the mean of the rising and the falling spacing, so a duty difference within the pair moves the reading by 180 deg times that difference, while the error is judged on rising edges. The calibration trims every duty before any spacing, and the bench had skipped that step.

## Fix
In a mismatch sample the bench now runs the calibration's duty search on I and Q first (chop 0 over the whole range, chop 1 over 4 codes each way, the mean code loaded) and reads the skew with those codes. At the nominal corners the four chains are the same circuit, so the search would load one code in both phases and is left out to save time. With the duty searches sample 1 loads duty codes 8 and 7 and reads 1.06 and 3.67 deg high. The monitor's own error on the mean of the edges in that sample (1.84 and 2.56 deg) is not explained by duty and stays open.

## Run
`bench/monitor.py` with the signoff header of tt sample 1 (seed 1), before and after the change.
