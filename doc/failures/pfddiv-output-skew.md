# PFD complement outputs late against the true outputs

## What failed
At zero phase error upb fell 46 ps after up rose, and rose 33 ps after up fell. The same held for dn and dnb. The pump steers its current with both, so the skew moves the charge of each edge.

## Cause
The true output passed a pass gate (0.64/1.28 um) and one inverter, the complement two inverters. The first inverter of the complement branch (0.64/1.28 um) drove the second inverter, the keeper and its own wire, and was slower than the pass gate.

## Fix
The first complement inverter was widened to 1/2 um and the pass gate narrowed to 0.5/1 um. The skew is now 18 ps at the rising edge of up and 4 ps at its falling edge at tt (20 and 4 ps at ss, 15 and 5 ps at ff).

## Run
`bench/pfd.sp` at the tt corner, skew figures.
