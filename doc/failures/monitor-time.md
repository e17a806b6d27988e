# Monitor bench time

## What failed
The monitor bench took 14.3, 15.6 and 20.1 minutes at tt, ss and ff in the CI run and 7.8 to 9.1
minutes a mismatch sample, against 10 a corner and 6 a sample.

## Cause
The bench is one ngspice process in pipe mode, and every run is an `alterparam` set, a `reset` and one
transient of the four chains and the monitor (3091 equations). With `rusage all` after every run, the
unchanged bench needed the following on its own core.

| Runs | tt | ff |
|---|---|---|
| Decision runs, 6.1 ns | 90 | 94 |
| of them again after a residual | 23 | 27 |
| Edge runs, 4.2 and 5.45 ns | 13 | 12 |
| Leg relaxation, 20 ns | 1 | 1 |
| Newton iterations, all runs | 212650 | 269005 |
| ngspice analysis (s) | 480 | 732 |
| Wall time (min) | 9.2 | 13.6 |

A decision run at tt has 484 accepted points and 2090 iterations, and 70 % of its 4.7 s goes to device
evaluation. Each `reset` adds 0.6 s. So the time is the number of runs, and four things added runs:
- `option klu` was sent before the first `reset`, which drops it, so every run used Sparse.
- The threshold band was the bracket of all decisions so far. After the first two decisions of opposite
  sign it spanned up to 150 mV, far wider than the 10 mV offset allowed for, so decisions 30 mV clear of
  the threshold were run again.
- A new search guessed its leg starts from 0.3 deg a code, while the trim moves 0.37 deg a code on
  average. The first runs of the ±10 deg searches started 80 to 100 mV off.
- The chop 1 search of a pair started from the ideal averages, although the chop 0 search of the same
  pair had just measured them with the legs the other way round.

The ±10 deg points each ran the full 7-bit search.

Two changes were tried and dropped. An average over one period instead of two, with the clock at 3.95 ns,
moved the input at the clock by about 2 mV against the settled difference. That flipped the decisions at
the nulls of Q-Ib and Ib-Qb and changed their pair errors by one step (0.5 deg), so the chains and legs are
not settled enough for the earlier clock. KLU gave the same waveforms as Sparse to six digits on a decision
run, and was kept.

### Decisions taken with unsettled legs
The rerun rule also let one decision stand that a settled run reverses. A residual leaves the input at the
clock about 1.2 times the residual away from its settled value, and the rule allowed only one residual. At
+10 deg, chop 1, code 38 was decided low with the legs 37 mV from settled, and a settled run decides it
high. The code loaded at +10 deg is then 39, not 38, and the error there is +1.106 deg, not +1.571.

## Fix
- `.option method=trap klu` in the deck.
- The threshold band is the decisions' bracket inside the ±10 mV offset range.
- A search with one run shifts its start by the slope measured in earlier searches of the same kind and
  chop state. A new search starts from the same pair in the other chop state with the legs swapped, or
  else from the same pair at another skew shifted by the ideal change.
- A decision stands only 1.5 residuals clear of the threshold band (`RESIDUAL_REACH`).
- Skew 0 is searched first over the whole range, and ±10 deg in a window of 16 codes around the code that
  the spacings so far predict. A result on the window's edge gets a second window with that code inside
  it, and only a second edge result the whole range. A code decided once in a search keeps its decision,
  so a later window does not run it again. At ff the line through the skew 0 spacings put -10 deg at
  code 92 and the null was at 101, so the first window missed it.
- Edge runs put the comparator clock after their end, so that no decision disturbs the spine edges.
- The model's monitor readings start each pair or phase from its own earlier runs, in either chop state,
  before the mean of its kind.

## Result
The machine was shared and its load moved between about 1 and 13 during these runs, so the run counts and
Newton iterations compare better than the times. The ff after run is the final code. The tt after run came
before the second window and the kept decisions went in, and neither acts at tt, where the first window
held the null and no code was decided twice.

| | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| Runs | 104 | 96 | 108 | 108 |
| Decisions, of them run again | 67, 23 | 61, 19 | 67, 27 | 65, 27 |
| Newton iterations | 212650 | 210573 | 269005 | 266541 |
| ngspice analysis (s) | 480 | 467 | 732 | 659 |
| CPU (min) | 9.19 | 8.91 | 13.61 | 12.38 |

The stricter rerun margin adds about as many runs as the better starts and windows save, so the cut is
under 10 % and comes mostly from KLU. The bench stays above the 10 minutes a corner aimed at, and the
mismatch samples were not run.

Every figure of the after runs equals the before run's to the fourth digit, with these exceptions. At tt,
+10 deg, the error is +1.106 deg instead of +1.571 (the unsettled decision above). At ff, -10 deg, the
chop 1 search ends at 99 instead of 98 and the error is -1.704 deg instead of -1.819. Code 99 reads
3.20 mV in the before run and 3.62 mV in the after run, both with the legs within 1 mV of settled, and the
threshold lies between them, so this is the bench's own resolution. The spacing gain (23.3 and 22.0 mV/deg
at tt, 22.1 and 23.3 at ff) and the comparator offset (4.0 and 2.8 mV at tt, 3.8 and 3.5 at ff) are fitted
to whichever decisions were run, and move with them.

## Run
`signoff sim signoff/keaquad.toml monitor --corner tt --samples 0` and `--corner ff`, before and after,
with `rusage all` and the wall time of every command in `monitor.log`.
