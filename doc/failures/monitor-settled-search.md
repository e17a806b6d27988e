# Monitor bench time spent deciding every code of a search

## What failed
The monitor bench took 28.2 and 27.5 minutes at tt and ss in the CI run of 80bc745, and 42.3 minutes at ff in a development run, against 10 minutes a corner and 6 a mismatch sample. Run alone on a shared machine, commit 7352e7a took 20.9 minutes at tt.

## Cause
The bench ran the calibration's successive approximation on the transistor chain, with a whole-chain run for every code it decided and reruns until the legs were within 1 mV of settled. The step table's delay runs came second. At tt the time went as follows (`rusage all` after every run).

| Runs at tt, commit 7352e7a | Runs | Time points | Newton iterations | ngspice wall (s) |
|---|---|---|---|---|
| Decisions, 6.1 ns | 67 | 32153 | 140928 | 692 |
| Step table delays, 8 ns at 5 ps | 16 | 27856 | 95570 | 491 |
| Leg time constant, 20 ns | 1 | 1476 | 6570 | 26 |
| Edge runs | 5 | 1759 | 7560 | 37 |
| All | 89 | 63244 | 250628 | 1246 |

Two faults came to light on the way. A decision was read on fx - fxn at the clock, and in a 6 ns run the second section of the legs had not settled. In runs with less than 1 mV of residual, the input at the clock lay 2.0 to 3.6 mV below the settled leg difference in chop 0 and 2.0 to 2.9 mV above it in chop 1 at tt. That sign follows the chop as a skew does, so it moved both searches by about a third of a code the same way, and the tt search at 0 deg kept code 65 where the settled difference (2.0 mV) already lay above the threshold. The comparator threshold read with idle legs also follows the chop. The idle legs relax toward the rails during the decision, and the bisection reads +0.88 mV in chop 0 and -0.88 mV in chop 1 at tt (+-0.60 mV at ss), while the comparator itself is symmetric at the nominal corners.

## Fix
- Each search reads the settled leg difference (the model extraction's runs, started near settled and corrected for the residual) only at the codes around its null. A code read is decided by its difference against the threshold. A code not read takes the decision of a read code beyond the null on its side, because the difference moves one way with the code. The next code read is the unread one of the two codes around the null interpolated from the codes so far. The search itself is the calibration's, so windows and clamping are as the logic has them. It reads 2 codes in most chop states and at most 4.
- The threshold is bisected once in each chop state with the idle legs at the common mode of the readings, and the mean of the two is used in both states.
- Codes that no reading visited get an edge run of a reading's length, so every spacing is timed on the same cycles.
- The step table's runs stop 0.1 ns (plus 3 ps a code) past the delay of the nearest code timed, and after the rising edge when the falling one is not needed. They run at 10 ps instead of 5 ps. Against 5 ps in the same run, that moved every step of the table by under 0.02 deg at tt and ss, the largest step from 0.3806 to 0.3706 deg at tt and from 0.5215 to 0.5203 deg at ss, and the fall-to-rise ratio from 1.0204 to 1.0178 and from 1.0921 to 1.0923. The ss comparison timed its edges at 0.9 V rather than at half of the 1.71 V supply, the same in both tables.
- The leg time constant is read with the phases held and 200 ps steps (49.949 against 49.950 ns at tt), since the idle mux holds a and b whatever the phases do.
- A corrected reading stands at up to 25 mV of residual, where corrected readings at 12 to 41 mV came within 0.33 mV of settled reruns at tt and ss.
- Device bypass was tried on four settled readings at tt. It cut the device load time by a third but moved a settled difference by up to 1.1 mV and a rising spacing by up to 0.07 deg, beyond the 0.05 deg allowed, so it is not used. KLU stays.

## Result
The after runs are commit 587a9c3 at tt, 3d4256a at ss, and at ff 8285df6 with the step table runs of 587a9c3. The machine was shared with other benches throughout, and the ngspice wall time of one run moved by up to 1.5 times between runs, so the time points and Newton iterations compare better than the minutes.

| | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| Runs (readings, step table, threshold, tau) | 89 | 72 (35, 16, 20, 1) | 73 (36, 16, 20, 1) | 77 (40, 16, 20, 1) |
| Time points | 63244 | 33425 | 33548 | 36384 |
| Newton iterations | 250628 | 137140 | 123279 | 159055 |
| Bench wall time (min) | 20.9 | 12.8 | 16.2 | 25.9 |
| Error at -10, 0, +10 deg (deg) | -0.544, -0.587, -0.859 | -0.208, -0.391, -0.565 | +0.274, +0.013, -0.270 | +0.214, -0.313, -0.053 |
| Codes kept in chop 0 and chop 1 | 90, 65, 37 in both | 89, 64, 36 in both | 85, 63, 42 in both | 97, 64, 31 in both |
| Largest trim step (deg) | 0.381 | 0.371 | 0.519 | 0.263 |
| Fall-to-rise ratio | 1.020 | 1.018 | 1.092 | 1.003 |

Every search at tt ended one code lower than before, the unsettled second section above. A last tt run at commit 63ab5fc gave every figure the same in 73 runs (139421 Newton iterations, 14.4 minutes under a heavier load). The earlier largest steps at 5 ps were 0.526 deg at ss (development run) and 0.270 deg at ff (CI run of 80bc745), 0.007 deg above the 10 ps figures. A search reads 2 codes in each chop state except the first one at a new skew, which reads 3 or 4 when the step at the centre differs from the mean step (ff, -10 deg). The bench stays above the 10 minutes a corner aimed at. At tt the readings take 53 % of the time, the step table 35 % and the thresholds 11 %.

Two mismatch samples were run at tt through the bench's own environment, with the run folder's header switched to the kit's mismatch and seeds 1 and 7 (SIGNOFF_SEED set, so the bench reads +-10 deg after the duty searches of I and Q). They ran with a threshold for duty and one for pair readings, each at its own common mode, which moved the mean threshold by 0.15 and 0.08 mV. The bench now takes one threshold at the common mode of the first readings. No pair reading of either run lies within 0.58 mV of either threshold, so every decision, and with it every figure below, is the same for the present bench. That was read from the logs and not rerun.

| Sample (seed) | Duty codes I, Q | Error at -10, +10 deg (deg) | Runs (readings, threshold) | Newton iterations | Wall (min) |
|---|---|---|---|---|---|
| 1 | 51, 26 | +0.348, +1.026 | 74 (33, 40) | 93884 | 17.0 |
| 7 | 37, 44 | -0.544, -1.103 | 75 (34, 40) | 95128 | 16.8 |

The two samples ran side by side with other benches, at about 1.7 times the wall time per Newton iteration of the tt run, and stay far above the 6 minutes a sample aimed at. With one threshold a sample runs 20 threshold runs fewer.

The model bench's extraction uses the same readings and took the threshold from chop 0 alone, at half supply. It now takes the mean of both chop states at the common mode of its gain readings. At tt it ran 40 runs (23 readings, 16 threshold runs of 1.6 ns, tau) against 35, with 58543 Newton iterations against 63477, in 8.1 minutes against 5.5 under a heavier load. At ff it ran 39 runs (62014 Newton iterations) in 10.6 minutes, against 12.6 minutes inside the model bench in the CI run of 80bc745. It is not faster, because the readings, at one run each for 20 of them, were already most of its time, and the second bisection takes what the shorter leg time constant run saves. comp_offset_v went from +0.476 mV to 0.0005 uV, mon_gain_v_per_deg from 24.150 to 24.217 mV/deg (the +2 deg reading now stands at 21 mV of residual), and every pair and duty error moved by under 0.01 deg and 0.001 %.

## Run
`signoff sim signoff/keaquad.toml monitor --corner tt --samples 0 -j 1` on commit 7352e7a (before) and on the commits above (after), and the same at ss and ff in clones of the tree. The samples ran `bench/monitor.py` with the tt run folder's netlist and a copy of its header with `MC_MM_SWITCH=1` and the seed. The bypass trial, the 5 ps against 10 ps step tables, the tau runs and the extraction ran from scripts with the tt run folder's header and netlist.
