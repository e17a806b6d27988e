# Monitor bench

The monitor bench (`bench/monitor.py` on `bench/monitor_chain.py`) runs the calibration's searches on the
transistor skew monitor. Four pulse sources drive the phases through bench inverters, `kq_duty`, `kq_skew`
and `kq_spine` into 150 fF each, and the spine phases feed `kq_monmux`, `kq_xor`, `kq_rcleg` and `kq_comp`.
Every run of a corner or mismatch sample goes through one ngspice process in pipe mode (`spice.Session`), so a
sample keeps its mismatch from the first run to the last.

## Readings and decisions

A reading gives the settled leg difference of one pair or one phase's duty at one setting of the codes. The
legs start from `.ic` values near settled, the phases start at 0.2 ns, and la - lb is averaged over the two
periods that follow the first three. The residual of the legs against that average corrects the reading by
the share of it that loads the gate outputs, measured wherever two runs of a kind differ. A reading stands at
up to 3 mV of residual before that share is known and at up to 25 mV after.

A search decides a code by its reading against the comparator threshold, inverted in chop 1. Every other
code takes the decision of a read code beyond the null on its side, so a search reads the two codes around
its null and rarely more. The search itself is the calibration's, with the window and the rounding of the
loaded code as the logic has them.

The threshold is bisected once in each chop state with the idle legs at the common mode of the first
readings, down to a bracket of 0.156 mV, and the two are averaged. Chop 0 starts at +-10 mV and chop 1 at
+-1.25 mV around the start that chop 0 predicts, both on the same grid, and a threshold outside a bracket
widens it to +-20 mV. An end of a bracket is run only when no decision inside fell on its side, so a
bisection takes 7 runs in chop 0 and 4 in chop 1 where the ends took 9 and 6 (one more when the threshold
lies in an outer step), and it ends on the same step.
The idle mux holds a and b low, so these runs hold the phases too.

The step table times the rising and falling delay of the chains at every carry into bit 4, 5 or 6 and the
first carry into bit 3, on cycles 3 and 4 after the start and at a 10 ps step. At the nominal corners the four
chains are alike, so each run sets one code on each chain (Q takes 16 and 112 for the fall-to-rise ratio),
and the table takes four runs. A carry step is the new bit less all the lower ones, so a lowest bit of the
wrong weight moves the carries the other way and can hide in them. A fifth run therefore steps into 17, 33,
49 and 65 from codes the carries have already timed, which gives bit 0 alone. The table runs first, because
its delays place the nulls of the other skews.

| Row | Figure | Limit |
|---|---|---|
| monitor_error | error_deg at -10, 0 and +10 deg, tt, ss, ff | within +-1.5 deg |
| monitor_mismatch | error_deg at -10 and +10 deg, 8 samples at tt | within +-1.5 deg |
| trim_step | step_deg, largest step of the table | at most 0.6 deg |

The spacing gain gain_mv_per_deg is the mean slope between the two codes around each null of the plain I-Q
searches in chop 0, which every search reads whatever its path (the failure note “Spacing gain fitted to whichever codes were read”).

## Operating points

A first process (`monitor_start.log`) solves one operating point with the phases held and the monitor idle.
The session proper starts every node from a nodeset parameter with that value, and after each run moves the
parameters of the nodes that changed to that run's initial solution. Without nodesets every operating point
gave up plain Newton after 100 iterations and took 200 (tt) to 1700 (ff) iterations of gmin stepping. With
them one takes 10 to 40, except after a jump of many code bits. Nodes left free, or set to the logic levels
of codes far away, sent the step table's runs back to gmin stepping. A second process on the same deck and
seed is the same mismatch sample: sample 1 gave the same codes and errors as the CI run.

## Where the searches start

Each reading costs about the same, so the time is the number of runs. The searches start as follows:
- skew 0 at the centre code, and each other skew where the step table's delays put its null, moved from the
  null at skew 0 by the skew over the mean of the rising and falling delay
- a mismatch sample's first pair search where the I-Q spacing of its last duty reading puts the null, since
  a sample's own skew put the -10 deg null of sample 1 at code 114, where the nominal step alone gives 91
- the other pairs at the code nearest to the I-Q null, and the duty shift search where a skew of 1.8 deg a
  percent would put the null
- chop 1 at the chop 0 null moved by the mean chop shift of the earlier searches of the same pair or phase,
  else of the same kind, which a sample's offsets make up to 9 codes
- the first run of a kind from the other kind's leg offsets

## Where the time goes

The log of every run holds its wall time and `rusage all`. At 7a6fb6d, run alone at tt (run 12 below) and
for sample 1 (run 13), the runs split as follows.

| Runs | tt runs | tt iterations | tt wall (s) | Sample 1 runs | Sample 1 iterations |
|---|---|---|---|---|---|
| Readings, 6.47 ns | 35 | 79097 | 313.6 | 25 | 56207 |
| Step table, 7.9 to 8.6 ns at 10 ps | 4 | 14701 | 52.6 | | |
| Threshold bisection, 1.6 ns | 15 | 4491 | 37.0 | 15 | 4538 |
| Edge runs at a code not read | 1 | 2358 | 8.0 | 2 | 4760 |
| Leg time constant | 1 | 231 | 2.0 | 1 | 231 |
| All | 56 | 100878 | 413.2 | 43 | 65736 |

The operating points take about 1060 of those iterations in either run, so with the nodesets they are 1 %.
A reading spends 78 % of its analysis in device evaluation. Each run takes about 1.1 s beyond its analysis
at tt, almost all of it the `reset` that expands the kit's subcircuits again after the `alterparam` lines
(100 `alterparam` lines take 0.12 s). That is 15 % of the bench, and 45 % of a threshold run.

A search needs a settled reading at the codes on either side of its null, or at the end of its window, and
every other code takes its decision from them. At ss and ff (runs 23 and 21) every search read exactly those
two codes, and only the first reading of each kind and one more (the +1 % duty gain reading at ss, the first
-10 deg reading at ff) took a second run, so 47 of the 50 runs at each are the floor of this method. At tt the
two +-10 deg searches started 1.3 and 1.8 codes from their nulls and read a third code, because the step
table's delay line joins four chains whose delays need not agree at one code. Sample 1 took 25 reading runs
where its searches needed 15. The extra ones are the centre code of each duty search and a code read past the
null from it, the first chop 1 code of each kind (whose chop shift is not known yet), the first pair search's
start three codes from its null, and the second runs of the first reading of each kind.

## Settings tried

Each was run at tt (the nodesets at ff) on the CI run's netlist against the same reading with the kept
settings, except the one-period average, which was compared with the CI run's extraction readings.

| Setting | Change of a pair reading | Time | Kept |
|---|---|---|---|
| Device bypass | la - lb 0.74 mV, mean spacing 0.034 deg | 20 % less a run | no |
| 40 ps time step in place of 20 ps | mean spacing 0.16 deg | 36 % less a run | no |
| Average over one period | 1.0 to 2.9 mV | 13 % less a run | no |
| Reading after a code change in a paused run | 1.5 mV after correction | 34 % less a run | no |
| Reading after a mux change in a paused run | 2.3 mV, the mux change kicks the legs | 24 % less a run | no |
| Operating point from gmin stepping (noopiter) | none, to every digit | 100 iterations less | replaced by nodesets |
| Nodesets from the run before | none, to every digit (ff) | 1700 iterations less at ff | yes |
| Threshold runs with the phases held | 1 uV at the clock | a quarter less a run | yes |
| abstol 1e-10 in place of 1e-12 (this pass) | 0.034 mV, mean spacing 0.0009 deg | 1.5 % fewer iterations | no |
| Second duty gain reading started from the pair readings' duty (this pass) | 0.64 mV, standing at 18 mV of residual | one run a corner | no |
| Threshold ends run only when no decision bounds that side (this pass) | none, same bracket | 4 runs a bench | yes |
| Settling window of 2.5 periods in place of 3 (this pass) | 1.7 to 3.6 mV, Qb-I spacing 0.21 deg (tt), 1.1 to 2.8 mV (ss) | 10 % fewer iterations | no |

The rows of this pass were run on this pass's netlist, the abstol row at tt on the first two codes of the I-Q
search at skew 0, the settling window at tt and ss on those two codes, Qb-I at code 64 and the duty of I at
code 32, and the others in whole bench runs at tt (runs 12, 15 and 18 below). The tolerances are 0.3 mV of
reading (0.012 deg) and 0.05 deg of spacing, and 0.02 deg for a step of the table. KLU stays, as in the
earlier comparison with Sparse. A met `stop when` condition prints a doAnalyses line of its own, so that line
is not taken as a failure, while a transient that gives up still fails on its timestep and aborted lines.

## Model extraction

The model bench's monitor extraction (`bench/monitor_extraction.py`) takes the same readings at code 64: I-Q
at +-2 deg and I at +-1 % in chop 0 for the gains, every pair and phase in both chop states, and the threshold
at the common mode of the gain readings with a 0.625 mV bracket. It shares the chain's session, nodesets,
threshold bisection and leg starts. The tolerance kept against the CI run's parameters is 0.01 % of duty and
0.01 deg for the errors, 0.5 % for the gains, 0.1 mV for the offset and 0.1 % for the leg time constant.

## Ring trim session

The ring trim bench (`bench/ringtrim.py`) keeps its simulate, resume and write steps on `spice.Session`, with
singular matrix and no convergence as failed lines beside the runner's own. Run at tt on a2f5ab2
(`signoff sim signoff/keaquad.toml ringtrim --corner tt --samples 0`), it printed every figure of the CI
run: spacing 89.869 to 90.114 deg, duty 49.755 to 49.812 %, duty codes 28 and skew codes 64, untrimmed
spacing 89.906 to 90.148 deg, in 3.90 CPU minutes (4.01 wall) against 3.3 in the CI run.

The bench now runs its first band probe in a session of its own (`ringtrim_start`), and the main session
starts every operating point from that probe's node voltages. The probes pause at their end, and the trim run
carries on the last one where it ran at the chosen band and vctrl. The runs, times and tolerances are in the
note “Ring-and-trim bench”.

## Runs

The monitor runs are `signoff sim signoff/keaquad.toml monitor --corner C --samples 0`. A sample is
`bench/monitor.py` run alone with the environment of a sample run and the CI run's header and netlist of that
sample. The extraction runs call `model_parameters` alone on the CI run's monitor netlist and header. The
machine was shared with other benches at a load of 5 to 7, so CPU minutes moved by about 10 % between runs of
the same work, and the Newton iterations compare better. Runs 7 to 11 hold the monitor code of f5e6d22 (the
later commits add notes and other parts' changes), and their counts leave out the first process's run of
about 230 iterations.

| Run | Commit | Corner | Runs | Newton iterations | CPU (min) | Errors (deg) | Step (deg) |
|---|---|---|---|---|---|---|---|
| CI run | ef2370f | tt | 73 | 153734 | 14.98 | -0.208, -0.391, -0.565 | 0.3707 |
| CI run | ef2370f | ss | 73 | 138090 | 14.09 | +0.274, +0.013, -0.270 | 0.519 |
| CI run | ef2370f | ff | 72 | 249621 | 21.28 | +0.214, -0.313, -0.053 | 0.263 |
| CI run | ef2370f | sample 1 | 53 | 92101 | 8.24 | +0.348, +1.026 | |
| CI run | ef2370f | sample 6 | 53 | 96212 | 9.01 | +0.775, +0.672 | |
| 1 | 86873fa | tt | 61 | | 10.19 | -0.208, -0.391, -0.565 | 0.3707 |
| 2 | 97fc071 | tt | 56 | | 8.94 | -0.208, -0.391, -0.565 | 0.3707 |
| 3 | 97fc071 | sample 1 | 46 | | 6.46 | +0.348, +1.026 | |
| 4 | 24380a1 | ff | 54 | | 12.36 | +0.214, -0.313, -0.053 | 0.2562 |
| 5 | 24380a1 | sample 1 | 43 | | 6.05 | +0.348, +1.026 | |
| 6 | de2b7d3 | sample 1 | 43 | 66167 | 6.69 | +0.348, +1.026 | |
| 7 | f5e6d22 | ff | 54 | 117375 | 9.81 | +0.214, -0.313, -0.053 | 0.2562 |
| 8 | be55c57 | tt | 56 | 100878 | 8.75 | -0.208, -0.391, -0.565 | 0.3707 |
| 9 | be55c57 | ss | 54 | 82771 | 6.84 | +0.274, +0.013, -0.270 | 0.5202 |
| 10 | 4a35726 | sample 1 | 43 | 65736 | 5.44 | +0.348, +1.026 | |
| 11 | 771b0ea | sample 6 | 45 | 69905 | 5.77 | +0.775, +0.672 | |

Every figure of runs 7 to 11 is the CI run's except these:
- gain_mv_per_deg, by the new fit: 22.86, 27.38 and 15.62 mV/deg at tt, ss and ff, 23.10 and 19.22 in
  samples 1 and 6
- the step table: the largest step 0.5202 against 0.5189 deg at ss and 0.2562 against 0.263 deg at ff, and
  the fall-to-rise ratio 1.0009 against 1.003 at ff
- comp_offset_drift_mv, by up to 0.002 mV (ff), inside the bracket's 0.078 mV
- gain_mv_per_pct at ff, 39.24 against 39.23 mV/%, from the first duty reading's new start

Sample 1 kept duty codes 51 and 26 and the codes 113, 105 and 59, 51 of the CI run, and sample 6 kept 28 and
60 and 76, 75 and 25, 24.

Runs 12 to 23 are this pass's, on the clone's netlist. A sample was `bench/monitor.py` run alone with a
header of the kit's tt_mm section and the sample's seed, which is how signoff writes one, because
`signoff sim` takes no single sample. Sample 1 printed every figure of run 10, to the iteration. The machine
ran other benches at a load of 3 to 9, so the CPU minutes of runs of the same work moved by up to 30 %. Runs
14 to 18 hold cuts that were dropped again (the failure note “Monitor bench time at the floor of its runs”),
and runs 19 to 23 hold the bench code of the final commit.

| Run | Commit | Corner | Runs | Newton iterations | CPU (min) | Errors (deg) | Step (deg) |
|---|---|---|---|---|---|---|---|
| 12 | 7a6fb6d | tt | 56 | 100878 | 7.02 | -0.208, -0.391, -0.565 | 0.3707 |
| 13 | 7a6fb6d | sample 1 | 43 | 65736 | 7.41 | +0.348, +1.026 | |
| 14 | 2a8c0b0 | sample 1 | 39 | 59794 | 5.82 | +0.348, +1.026 | |
| 15 | 2a8c0b0 | tt | 52 | 99695 | 8.22 | -0.208, -0.391, -0.565 | 0.3707 |
| 16 | 55a02bb | ff | 50 | 116121 | 10.46 | +0.214, -0.313, -0.053 | 0.2562 |
| 17 | 55a02bb | ss | 49 | 79726 | 8.01 | +0.274, +0.013, -0.270 | 0.5202 |
| 18 | 55a02bb | tt | 51 | 97481 | 8.03 | -0.208, -0.391, -0.565 | 0.3707 |
| 19 | 3565251 | sample 6 | 41 | 68712 | 5.44 | +0.775, +0.672 | |
| 20 | e1b9ce9 | tt | 52 | 99695 | 8.06 | -0.208, -0.391, -0.565 | 0.3707 |
| 21 | e1b9ce9 | ff | 50 | 116122 | 8.21 | +0.214, -0.313, -0.053 | 0.2562 |
| 22 | e1b9ce9 | sample 1 | 39 | 64546 | 4.34 | +0.348, +1.026 | |
| 23 | e1b9ce9 | ss | 50 | 81603 | 4.77 | +0.274, +0.013, -0.270 | 0.5202 |

Runs 20 and 22 printed every figure of runs 12 and 13, except comp_offset_mv at tt, which moved by 1e-9 mV.
Runs 19, 21 and 23 printed the figures of runs 11, 7 and 9 that these notes give, and run 23 every figure of
run 17 but gain_mv_per_pct (43.65 mV/%). Each run of the final code took 4 runs fewer, all of them threshold
runs, which is 1 to 2 % of the iterations and about 10 s of a corner or sample on this machine. The dropped
cuts of runs 14 to 18 moved gain_mv_per_deg in sample 1 to 23.05 mV/deg and gain_mv_per_pct to 41.78, 43.68
and 39.36 mV/% at tt, ss and ff. Runs 21 to 23 ran at a load of 2 to 3 and runs 12 and 13 at 3 to 9, which
is most of the change of their CPU minutes.

| Extraction | Commit | Corner | Runs | Newton iterations | CPU (min) | Largest change against the CI run |
|---|---|---|---|---|---|---|
| CI run, in the model bench | ef2370f | tt | 40 | 66205 | 6.80 | |
| CI run, in the model bench | ef2370f | ss | 41 | 60233 | 6.44 | |
| CI run, in the model bench | ef2370f | ff | 39 | 104480 | 9.14 | |
| A | 74d1d9a | tt | 35 | 57200 | 4.67 | duty error 0.0014 %, gains 0.001 % |
| B | 74d1d9a | ss | 36 | 51262 | 4.37 | duty error 0.0006 % |
| C | f5e6d22 | ff | 34 | 70834 | 5.41 | duty error 0.0022 %, duty gain 0.03 % |
| D | f5e6d22 | tt | 35 | 54521 | 5.46 | duty error 0.0014 % |
| E | f5e6d22 | ss | 36 | 48124 | 5.21 | duty error 0.0006 %, pair error 0.000005 deg |
| F, in the model bench | 4a67b74 | tt | 35 | 54521 | 4.43 | as D |

The pair errors, gains, offset and leg time constant of every extraction run are within 0.00001 deg, 0.03 %,
0.00005 uV and 0.001 % of the CI run's. Runs D and E ran side by side with each other and other benches.
Run F is `signoff sim signoff/keaquad.toml model --corner tt --samples 0` in a clone of 4a67b74, with
lap_monitor_min = 4.43 and cpu_min = 10.86 for the whole bench (18.2 in the CI run). Its spacing_calibrated
(89.601 to 90.419 deg) and duty_calibrated (50.278 to 50.323 %) rows held as in the CI run, and the bench
exited 1 on the jitter row, which has no figure yet. The extraction stays above the 3 minutes aimed at,
because its 20 readings of about 10 s each remain.
