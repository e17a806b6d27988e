# Loop bench time

## What failed
The CI run took 97 minutes against 50. Its loop bench took 52.0, 47.4 and 60.1 minutes at tt, ss and ff, and
the ff row ended the sign-off.

## Cause
The loop rows start about 29 minutes into a sign-off, after the oscillator, model, ringtrim and monitor
rows, and then run with most cores idle. Each ran every part in one ngspice process after another. At ff
the CI run spent 6.4 minutes on the oscillator runs and pump codes, 8.5 on two pre-runs, 30.7 on the loop
deck and then 14.5 on the model's block runs, which need only the band, the gain code and the lock point.

## Fix
- The model's block runs take the corrected preset's vctrl as the lock point and run in a second ngspice
  process beside the loop deck.
- The two outer presets and the 16 pump codes run two at a time, and so do the three runs of the local
  slope.
- The loop deck's own CPU is read from its process alone, since the children's total now holds the block
  runs too.

KLU on the loop deck and shorter oscillator windows were measured and left out, because both move figures
that the bench prints (see the CPU time part of the loop design note).

## Result

| Part at ff (minutes) | CI run | After |
|---|---|---|
| Oscillator runs and pump codes | 6.4 | 4.5 |
| Pre-runs (two) | 8.5 | 8.7 |
| Loop deck | 30.7 | 33.0 |
| Model block runs | 14.5 after the deck | 15.6 beside it |
| Whole bench | 60.1 | 46.3 |

All figures from the band search, the pre-runs and the loop deck are the CI run's to the last printed digit.
The block runs moved `vctrl_load_pf` from 0.1618 to 0.1606, `pump_offset_ps` from 6.3860 to 6.3864 and
`model_error_pct` from 143.28 to 143.19. At tt the bench took 36.3 minutes against 52.0, with the model
block runs (8.9 minutes) beside a loop deck of 23.2. Its band search, pre-run and loop figures are again the
CI run's to the last printed digit, and `model_error_pct` moved from 27.77 to 27.75.

The loop deck itself still took 32.8 minutes of CPU at ff with the machine loaded 6 to 8, and the loop rows
still start about 29 minutes in. The ff row would therefore end about 75 minutes into a sign-off, so this
change alone does not bring CI under 50 minutes.

## Run
`signoff sim signoff/keaquad.toml loop --corner ff --samples 0 -j 1` and then `--corner tt` after the change,
against the CI run's folders. KLU was compared with Sparse on the first 30 ns of the CI run's ff loop deck,
and the oscillator windows on the CI run's stored oscillator runs.
