# Two-sided duty trim too coarse for the monitor in mismatch

## What failed
A duty trim whose set bit takes a unit from the pull-down diode and adds one to the pull-up diode (commits
c2363e1 to e20af63) met `duty_mismatch_corners` and `spacing_mismatch_corners` at ss and ff and passed every
code at every corner and crossing. With it, the monitor bench's eight mismatch samples at tt (db81046,
`signoff sim signoff/keaquad.toml monitor --corner tt`) read -1.63 and -1.88 deg in sample 4 and -1.24 and
-1.13 deg in sample 8, so `monitor_mismatch`, met in every CI run before, missed. At ff the nominal reading at
-10 deg moved from -0.05 to -1.32 deg.

## Cause
The trim moved 0.25 to 0.4 % a code near its trim point against 0.13 to 0.26 % before. The monitor bench
trims the duty of I and Q before it reads the skew in a sample, and the mean of the two chop passes landed
1.6 codes from the null in sample 4, a duty residual of 0.40 % that the XOR reads as 0.7 deg of spacing.
The monitor's own error on the mean of the edges in that sample was -1.13 and -1.33 deg.

## Fix
The trim was taken back, and `kq_duty` is again the earlier design, so the mismatch rows at ss and ff and
the top codes at the low-bias crossings stay open in `signoff/pending`. The ring-and-trim bench went back
with it, since its new search, run with the earlier trim, ended every duty code on 63 at ss at 48.99 %, and
so did its sample start in steps, so the six samples at ss that never left their first operating point are
open again. A trim with both the range and a step
near 0.15 % (more DAC bits, or the two-sided DAC on a finer unit) is the next attempt.

## Runs
Monitor bench at tt with its eight samples on db81046; ring-and-trim bench runs of the two-sided trim in
“Ring-and-trim bench”, section “Runs of the duty trim rework”.
