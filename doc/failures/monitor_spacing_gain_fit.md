# Spacing gain fitted to whichever codes were read

## What failed
The monitor bench printed gain_mv_per_deg = 25.20 at tt in the CI run of ef2370f and 23.73 in a run of
97fc071 whose I-Q readings were the same to every digit.

## Cause
The gain was a line through every chop 0 pair reading. Q-Ib, Ib-Qb and Qb-I each read with an offset of their
own, and the duty shift readings (Q's duty 0.4 % high) put the XOR's mean spacing off its rising spacing. The
duty shift search of 97fc071 started two codes nearer its null and read other codes, which moved the line.

## Fix
The gain is fitted to the I-Q readings of chop 0 with no duty change. Those readings give 24.67 mV/deg at tt
in both runs. The model extraction's gain, from I-Q at +-2 deg, is 24.22 mV/deg at tt.

## Run
`signoff sim signoff/keaquad.toml monitor --corner tt --samples 0` on 97fc071, against the monitor log of the
CI run of ef2370f. Both fits were taken from the read lines of the two logs.
