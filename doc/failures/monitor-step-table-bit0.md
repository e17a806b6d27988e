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
already timed, so bit 0 is read on every chain for one more run. With the fault the table reads 2.85 ps
(0.82 deg) into code 17 at tt. On the healthy design bit 0 reads 1.33 to 1.43 ps at tt, a little above the
carries, so the table's largest step at tt rose from 0.371 to 0.411 deg.

## Run
Monitor bench at tt (`signoff sim`, no samples) on the sources of 955f1c9 with the fault's patch
(`tests/faults/skew_trim_lsb_double.patch`, 0.82 deg) and without it (0.411 deg), and on 86ad4c2, before
the fifth run (0.371 deg). The delays are in each run's `monitor.log`.
