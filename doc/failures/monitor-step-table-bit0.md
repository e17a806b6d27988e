# Skew trim step table blind to the lowest bit

## What failed
With the skew trim's bit 0 drawn like bit 1 (twice its weight), the step table of the monitor bench could
not have failed `trim_step`. It timed only carries (into codes 8, 16, 32, 48, 64, 80, 96 and 112), and each
carry read -0.11 to -0.27 ps, well under the healthy carries of 1.01 to 1.29 ps.

## Cause
A carry step is the new bit less all the bits below it. A bit 0 that is too heavy adds to the code below
the carry, so the carry step shrinks and the row's largest step falls. No entry of the table stepped from
an even code into an odd one, where bit 0 acts alone.

## Fix
A fifth run of the table steps into 17, 33, 49 and 65 from 16, 32, 48 and 64, which the carries have
already timed, so bit 0 is read on every chain for one more run. With the fault, step_deg reads 0.819,
0.987 and 0.660 deg at tt, ss and ff against 0.6. On the healthy design bit 0 reads 1.33 to 1.43 ps at tt,
a little above the carries, so step_deg at tt rose from 0.371 to 0.411 deg. It reads 0.520 deg at ss,
still a carry, and 0.352 deg at ff, now bit 0 against 0.256 for the largest carry.

## Run
Monitor bench at tt, ss and ff (`signoff sim`, no samples) on the sources of 955f1c9, with the fault's patch
(`tests/faults/skew_trim_lsb_double.patch`) and without it, and at tt on 86ad4c2, before the fifth run
(0.371 deg). The delays are in each run's `monitor.log`.
