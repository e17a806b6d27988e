# Monitor bench and model extraction over their time

## What failed
In the CI run of ef2370f the monitor bench took 15.0, 14.1 and 21.4 minutes at tt, ss and ff and 7.3 to 9.1
minutes a mismatch sample, against 10 and 6. The model bench's monitor extraction took 6.8, 6.4 and 9.1 of
the model bench's minutes, against about 3.

## Cause
The monitor log of that run holds every command with its wall time and `rusage all`.

| Runs at tt, CI run | Runs | Wall (s) |
|---|---|---|
| Readings, 6.47 ns | 36 | 508 |
| Step table, one code a run, 6.5 to 8 ns at 10 ps | 15 | 294 |
| Threshold bisection, 1.6 ns | 20 | 74 |
| Leg time constant | 1 | 2 |

Three things made up most of the time:
- The step table timed one code of Q's chain a run, while the other three chains ran at code 64.
- Every operating point gave up plain Newton after 100 iterations and went on to gmin stepping, 200
  iterations at tt and 1700 at ff, where a reading's transient takes 2400. At ff the operating points were
  41 % of the bench's 249621 Newton iterations.
- Both threshold bisections started at +-20 mV, and the threshold runs drove the phases, which the idle mux
  does not pass.

Searches also read a third or fourth code where they started away from the null: the +10 deg search at tt,
-10 deg at ff, the duty shift search, and in the samples the first pair search and every chop 1 search.

## Fix
- One step table run sets one code on each of the four chains, which are alike at the nominal corners: four
  runs. The largest step came out 0.3707 deg at tt as before, 0.5202 against 0.5189 deg at ss and 0.2562
  against 0.263 deg at ff, within the 0.02 deg that the 10 ps step was held to.
- A first process solves one operating point, and the session starts every node from a nodeset parameter,
  moved after each run to that run's solution. An operating point then takes about 10 to 40 iterations, and
  gmin stepping only after a jump of many code bits (the first step table run, a duty search's first step).
- The threshold bisection starts at +-10 mV in chop 0 and at +-1.25 mV around the start that chop 0 predicts
  in chop 1, on the grid of the old bisection, with the phases held: 15 runs of about 3 s.
- The searches start where the step table's delays, the duty readings' spacing or the earlier chop shifts
  put the null (monitor bench notes).

## Result
Runs on a machine shared with other benches, CPU from the bench's own figure.

| Run | Commit | Runs | Newton iterations | CPU (min) |
|---|---|---|---|---|
| tt, CI run | ef2370f | 73 | 153734 | 14.98 |
| ss, CI run | ef2370f | 73 | 138090 | 14.09 |
| ff, CI run | ef2370f | 72 | 249621 | 21.28 |
| sample 1, CI run | ef2370f | 53 | 92101 | 8.24 |
| tt | f5e6d22 | 56 | 100878 | 8.75 |
| ss | f5e6d22 | 54 | 82771 | 6.84 |
| ff | f5e6d22 | 54 | 117375 | 9.81 |
| sample 1 | de2b7d3 | 43 | 66167 | 6.69 |
| sample 1 | f5e6d22 | 43 | 65736 | 5.44 |
| sample 6, CI run | ef2370f | 53 | 96212 | 9.01 |
| sample 6 | f5e6d22 | 45 | 69905 | 5.77 |

Every row figure is the same as in the CI run except the largest step at ss and ff. On this machine every
corner came under its 10 minutes and both samples under 6, at ff and in sample 6 by only 0.2 minutes, so a
more heavily loaded CI run can still go over. The extraction keeps every parameter within 0.003 % of duty,
1e-5 deg and 0.05 % of gain of the CI run's, in 35 runs against 40 and 5.4 minutes against 9.1 at ff (4.4 to
5.5 at every corner, 4.43 inside the model bench at tt against 6.80). Its 20 readings of about 10 s each
remain, so it stays above 3 minutes.

## Run
`signoff sim signoff/keaquad.toml monitor --corner C --samples 0` and the sample and extraction runs listed
in the monitor bench notes.
