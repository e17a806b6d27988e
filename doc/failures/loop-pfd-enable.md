# Pump pulling vctrl before the first reference edge

## What failed
In the behavioural bring-up loop the PFD was enabled from the start. The divider's first edge arrived about
10 ns before the first reference edge, so dn stayed high for that whole time and pulled vctrl down. The loop
then started from a 5 ns phase error with a frequency error on top, and took 2 us to settle instead of 0.6 us.

## Cause
An enabled PFD treats the first fb edge as a phase error of most of a reference period. The sequencer only
enables the PFD once the hold is released, and the bench did not model that order.

## Fix
The loop bench keeps `pfd_en` low through a 30 ns pre-run that finds the divider's first edges, then raises it
(60 ps edge through 1 kOhm) between the first fb edge and the first reference edge, which is placed 1 ns ahead
of the second fb edge.

## Run
Behavioural loop deck during bring-up (not kept), then `bench/loop.py` at tt.
