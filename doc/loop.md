# Loop design and bring-up

## Loop

The loop is a type-II charge-pump PLL with a passive R-C-C3 filter. We hold the loop constant
Icp Kvco / N at 2500 A Hz/V, which with the filter below puts the crossover near 2.9 MHz, the closed-loop
bandwidth near 4.6 MHz and the phase margin near 64 deg with half a reference period and 1 ns of delay in the
loop. The equations are in `bench/loopdesign.py`.

| Part | Value |
|---|---|
| R (res_high_po) | 7.5 kOhm |
| C, C3 (cap_mim_m3_1) | 40 pF, 1.2 pF |
| Pump unit | N x 5 uA, gain codes 0 to 15 from 0.63 to 1.92 of it |

The pump current scales with N, and the gain code takes out the oscillator's gain at the chosen band and
corner. The sequencer sets the code from the secant gain between the low and high presets: the code whose
measured Icp times that gain over N lies nearest the target on a log scale. The model bench picks the band
and the code the same way.

## Model bench

The model bench, its block runs, start-up choices, results and time are described in the block model
notes (Block models, section Model bench).

## Loop bench

`bench/loop.py` runs at each corner. It first makes the choices the sequencer will make, from transistor runs
of the blocks:
- a binary search of the band with vctrl parked at the middle preset by `kq_vhold`, on `kq_vco` loaded as in
  the core by the four duty trims and the divider, with each band run once however often the search reads it
- the oscillator gain as the chord between the low and high presets, and from it the pump gain code, using the
  measured current of all 16 codes
- three oscillator runs at the chord's estimate of the 800 MHz point and 30 mV either side of it. The
  parabola through them gives a second estimate and the local slope there. The tuning bends by about
  1.5 GHz/V^2 near the ss lock point, where the chord of the two outer runs had put the estimate 870 ppm off
- the operating point of the bias, pump, hold and filter at that estimate, whose bias voltages become the node
  sets of the whole core's operating point

Each oscillator run lasts 44 ns and measures from 20 ns on. The whole core then runs with the PFD disabled.
Each pre-run lasts 72 ns and measures the ring from 48 ns on by a least-squares line through its 19 or so
rising edges, and vctrl is moved by the local slope until the divided clock is within 0.01 % of the
reference. Edges read from the run's 25 ps points scatter by 0.5 to 0.8 ps a period, so the two end edges
of 16 periods, which the bench used before, read the CI run's last tt pre-run at +14 ppm, where the line
through the same edges gives -31 ppm and a 400 ns run of the same deck -30 ppm. The model comparison starts
the model with this offset. The ring's start draws vctrl about 0.7 mV
down, and C3 recovers through R with a time constant near 14 ns at ss, so the ring is measured only after
3.4 of them. The bench
allows five pre-runs and fails if the last is still outside. The pre-runs also run the reference, so the
delay of its driver is measured and the loop run can place the first reference edge exactly 0.2 ns ahead of
an fb edge.

The loop run repeats the last pre-run with the PFD enabled between an fb edge and the first reference edge.
The reference comes from a pulse source with 60 ps edges through two kit inverters. Every code pin is tied to
a rail through 1 kOhm. The monitor's mux is parked on its idle code (m3 high), so the XOR, legs and
comparator are still.

The run's length follows the loop. Before the loop deck starts, the bench runs the model's block runs at the
corrected preset and then the real-number model on the same 0.2 ns step, which takes seconds. The model's
lock time (the reference edge that completes 20 edges within 20 ps, which it then holds) with a third of
margin, and at least the 0.3 us that the comparison reads, sets the first look at the transistors. The run
then goes on five reference cycles at a time until the transistors' own last 20 edges hold lock, up to a cap
of 0.8 us. The model only sets the first look, because the time at which a response enters the 20 ps band
jumps by over 150 ns when its undershoot crosses 20 ps. Every look is taken in the middle of a reference
cycle, and only reference edges with a quarter of a period of run after them count, so each has its fb edge.
The bench prints `first_stop_us`, `run_us` and `run_cap_us`.

The loop deck runs in one ngspice process in pipe mode. The bench pauses it by a count of accepted points,
reads its time, and writes the waveform at each look. A pause set by a count of points leaves the time steps
as they are, so the saved waveform is the one that an uninterrupted run of the same length gives, point for
point (checked on a small deck). `stop when time > t` would put a breakpoint at t and restart the time step
there, so it is not used. Every loop deck sets `minbreak` to 1 ps, so that a time point landing just ahead
of a corner of the reference source drops the corner instead of stepping a few fs onto it (see the note on
the event at the end of the tt loop run).

Lock follows the plan's definition: the divided output within 20 ps of the reference for the last 20
reference cycles, and the output frequency within 0.1 % of 800 MHz over the same cycles.

### Model comparison

After the pre-runs the bench takes the loop's model parameters from the model bench's own block runs
(`loop_params` in `bench/model.py`) at the band, gain code and corrected preset of the loop. C3 there carries
the other capacitance on vctrl as well (the loaded oscillator's tail gates, the idle pump and the released
hold).

The comparison is `bench/stepresponse.py`. The model runs with the same band, gain code, vctrl, phase step,
frequency offset and number of reference cycles as the transistor run. Each response is taken about its own
settled phase (the mean over the transistor run's last 20 edges) over the edges from the step to 0.3 us.
`model_error_pct` is the largest of three figures:
- `model_rms_pct`, the rms difference of the two responses over the rms of the transistor response
- `model_crossing_pct`, the relative difference of the times at which each first falls below 10 % of the
  step
- `model_gain_pct`, max(g, 1/g) - 1, where g (`model_gain_fit`) is the factor on the model's pump currents
  whose response fits the transistors best, found by rerunning the model

Overshoot, 10 % settling time and the settled phase of each response are printed beside them and hold
nothing. `lock.csv` in the run folder holds vctrl, the transistor phase error and the model's response at the
measured pump currents, for `bench/plot_lock.py`.

### Figures

| Figure | Meaning |
|---|---|
| band, gain_code | codes from the band search and the gain measurement |
| kvco_mhz_per_v, icp_ua | chord gain between the presets, pump current at the chosen code |
| vctrl_preset_v, preset_offset_ppm | corrected preset and the divided clock's remaining offset |
| initial_error_ns | fb less reference at the first reference edge |
| locked, phase_error_ps, lock_time_us | lock, largest error over the last 20 cycles, time from the step |
| fout_mhz, vctrl_lock_v, power_mw | over the last 20 cycles |
| spacing_deg, duty_pct | untrimmed, four values each, I first |
| model_lock_us, first_stop_us, run_us, run_cap_us | model's lock time after the step, first look, length of the transient and its cap |
| model_error_pct | largest of model_rms_pct, model_crossing_pct and model_gain_pct |
| model_gain_fit | fitted factor on the model's pump currents |
| settled_phase_ps, crossing_10pct_us, settling_10pct_us, overshoot_pct | transistor step response, with model_ twins |
| pump_offset_ps, pump_alignment_ps, pump_gain_frac | offset in lock from the PFD and pump run, fb less reference at its zero error, smaller charge slope over Icp |
| filter_c3_pf, vctrl_load_pf | the filter's C3 and the other capacitance on vctrl, summed in the model |
| loop_run_min, cpu_min, wall_min | CPU of the loop deck alone, CPU and wall time of the whole bench |

### CPU time

Every run of the bench goes one after another in one process. Sign-off counts a bench as one core and starts
the three loop benches together, and with the paired oscillator and pump runs and the block runs beside the
loop deck, 9 to 10 processes had shared the 8 cores. The bench prints `wall_min` and `cpu_min` for the whole
bench and `loop_run_min` for the loop deck's process alone, and it writes the wall time of each part to its
log and to `loop_summary.json`.

The table compares two tt runs in scratch clones with other runs loading the machine to 7 or 8: the bench of
commit 69de90b (60 reference cycles, two processes at a time), and the bench with its run length set by the
model and every run in turn (the bench of commit 37806e2 before `minbreak` was added).

| Part (wall minutes) | tt, 60 cycles | tt, length from the model |
|---|---|---|
| Band search, presets, pump codes, local slope | 3.9 | 5.2 |
| Pre-runs (two) | 8.0 | 6.8 |
| Model block runs | 10.1 beside the deck | 10.4 |
| Model step and first stop | | 0.02 |
| Loop deck | 25.7 (0.631 us) | 19.4 (0.396 us) |
| Comparison | | 0.14 |
| Whole bench (wall, CPU) | 37.7, 46.8 | 41.9, 41.5 |

The deck of the second run took 18168 accepted and 2463 rejected time points and 1158 s of analysis, of
which device load took 65 %, matrix factor 20 % and matrix solve 9 % (`rusage all`), or 58 ms an accepted
point on the loaded machine (53 ms in the first run). The pauses of the pipe mode cost nothing that shows.
The bench is still well over its 25 minutes at tt. The deck is 19 of the 42 minutes, the model's block runs
10 (`loop_params` sweeps every band for the model's oscillator table), the two pre-runs 7 and the oscillator
and pump runs of the band search 5.

KLU and device bypass (off by default in this ngspice) were each run on the first 0.406 us of the first tt
run's loop deck, against that run's own waveform cut at the same time:
- KLU: the whole core's operating point failed dynamic gmin, true gmin and source stepping and had not
  finished its transient operating point after 7.5 minutes of CPU, when the run was stopped. With Sparse the
  same deck converges by true gmin stepping in about 75 s. The transient itself was not reached.
- bypass: 865 s of analysis for 18320 accepted points (47 ms a point), but the ring left its preset. At
  0.406 us the loop was 1.26 ns behind, at 797.84 MHz and 0.9466 V, where Sparse gives 5.9 ps, 799.998 MHz
  and 0.9500 V. Lock, residual and power (9.316 against 9.363 mW, 0.5 %) all disagree.

Neither is kept, since each is held to 0.3 ps of residual, 0.1 % of power and 0.05 deg of spacing
(`SOLVER_TOLERANCES` in `bench/loop.py`, checked with `python3 bench/loop.py --solvers REFERENCE.raw
TRIAL.raw VDD`).

The short runs were cut earlier as follows:
- the band search runs each band once
- each oscillator run stops at 44 ns, which leaves 24 ns (19 periods at 800 MHz) after the 20 ns start.
  Cutting the CI run's stored oscillator runs to 40, 36 and 32 ns moved their frequencies by up to 107, 203
  and 439 ppm (at ss), more than the 100 ppm that the preset is held to
- each pre-run measures the ring from 48 ns on and stops at 72 ns (see the note on the pre-run window)
- the PFD and pump transfer of the model part runs at five errors, since its charge is straight within
  0.002 fC over +-20 ps

### Results

The table gives the loop bench's figures from `signoff sim signoff/keaquad.toml loop --corner C` on the
schematic, in scratch clones while other runs loaded the machine to 7 or 8. The tt run is the bench of
commit 37806e2 before `minbreak` was added to the loop decks, and the ss and ff runs are that commit.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, gain_code | 4, 4 | 1, 1 | 10, 8 |
| vctrl_preset_v, preset_offset_ppm | 0.94999, -1.1 (two pre-runs, the first at -418.3 ppm) | 0.97116, +44.2 (two pre-runs, the first at -839.2 ppm) | 1.05274, -19.9 (two pre-runs, the first at -354.3 ppm) |
| initial_error_ns | 0.2012 | 0.2039 | 0.1996 |
| locked, phase_error_ps, lock_time_us | 1, 7.42, 0.080 | 1, 8.48, 0.080 | 1, 5.78, 0.190 |
| fout_mhz, vctrl_lock_v, power_mw | 799.994, 0.95003, 9.363 | 799.979, 0.97104, 8.131 | 799.999, 1.05264, 11.04 |
| model_lock_us, first_stop_us, run_us | 0.269, 0.396, 0.396 | 0.269, 0.397, 0.397 | 0.449, 0.636, 0.636 |
| pump_offset_ps, pump_gain_frac | 7.64, 1.083 | 10.76, 1.088 | 6.72, 1.099 |
| filter_c3_pf, vctrl_load_pf | 1.222, 0.196 | 1.373, 0.190 | 1.080, 0.184 |
| model_error_pct | 4.39 | 4.95 | 7.67 |
| model_rms_pct, model_crossing_pct, model_gain_pct | 4.39, 1.98, 3.41 | 4.50, 4.54, 4.95 | 7.67, 1.59, 2.94 |
| model_gain_fit | 1.034 | 0.953 | 0.971 |
| settled_phase_ps, model_settled_phase_ps | -6.41, -7.87 | -4.93, -3.13 | -2.95, -0.79 |
| crossing_10pct_us, model_crossing_10pct_us | 0.0767, 0.0782 | 0.0780, 0.0744 | 0.0945, 0.0930 |
| overshoot_pct, model_overshoot_pct | 2.62, 2.43 | 2.72, 2.79 | 8.66, 10.62 |
| spacing_deg | 89.95 to 90.08 | 89.87 to 90.09 | 89.93 to 90.08 |
| duty_pct | 49.29 to 49.35 | 53.54 to 53.57 | 47.97 to 48.08 |
| loop_run_min, cpu_min, wall_min | 19.2, 41.5, 41.9 | 25.0, 50.6, 51.1 | 43.8, 70.7, 71.2 |

Every corner held lock at its first look. At tt and ss that look came at 0.396 us, against 0.63 us before.
At ff the model's undershoot reaches 21.9 ps, past the 20 ps band, so the model holds lock only from 0.449 us
and the first look came at 0.636 us, while the transistors, which reach 21.1 ps on one edge 0.18 us after
the step, were inside from 0.19 us and held the window from 0.38 us after the step. The model thus cost ff about 0.24 us of deck, the reverse of the case in
which a model that locks early would have cut the run short. The 10 % settling time equals the crossing time
at tt and ss because neither response comes back past 10 % of the step there. At ff the model's undershoot
(10.62 %) crosses that band and the transistors' (8.66 %) does not, so the settling times read 0.246 and
0.094 us, which holds nothing. The model settles 1.5 ps below the transistors at tt and 1.8 ps above them at ss. The comparison over
0.3 us does not grow with the run length, while the same figure read over a whole 0.63 us run would: on the
first tt run (60 cycles, commit 69de90b) it gives 4.2 % with the run cut at 0.38 us and 12.3 % over all of it,
where the model's settled phase has moved from -9.1 to +1.1 ps through its R C tail.

The runs needed 42, 51 and 71 minutes at tt, ss and ff, against the 25, 25 and 30 of the budget, with the
machine loaded by other runs. The pre-runs took 6.8, 11.5 and 13.1 minutes, since the first pre-run was 418,
839 and 354 ppm off at each corner, and the loop decks 19.4, 25.2 and 44.0 (18168, 17343 and 30455 accepted
points, 58, 87 and 86 ms a point). The model's block runs took 10.4 minutes at tt and 6.5 and 6.7 at ss and
ff, after the model bench cut them to the loop's own band.

### Model against the CI run's transistor loop

This part uses the earlier model error, the larger relative difference of overshoot and of 10 % settling
time, each against the mean of the last 20 cycles.

The model's step response was rerun against the transistor responses of the CI run of commit c3efade, from
the loop bench's own parameter files, with pump_gain added from the transfer run of the same bench run.
This takes seconds a corner, since only the model runs.

| Model | tt | ss | ff |
|---|---|---|---|
| Transistor overshoot, settling | 5.83 %, 73.6 ns | 6.71 %, 72.5 ns | 9.67 %, 99.4 ns |
| Pump at Icp (CI run) | 7.44 %, 72.0 ns, 27.8 % | 5.51 %, 72.2 ns, 17.9 % | 10.18 %, 241.7 ns, 143.3 % |
| pump_gain on every lone pulse | 7.39 %, 66.0 ns, 26.9 % | 5.89 %, 65.9 ns, 12.2 % | 10.21 %, 225.4 ns, 126.8 % |
| pump_gain over the first 20 ps | 7.20 %, 70.5 ns, 23.6 % | 5.49 %, 71.0 ns, 18.0 % | 9.91 %, 95.0 ns, 4.4 % |

Each model row gives overshoot, settling and model_error_pct. The gain over the first 20 ps brings ff
inside, because the model's overshoot no longer leaves the 10 % band, and leaves tt and ss near where they
were. The ff figure is fragile, since both overshoots lie within 0.35 points of the 10 % band. With 4 ps
less pump_offset_s the model's ff overshoot reaches 10.07 % and model_error_pct 128 %, while tt and ss move
by less than a point. Halving or doubling the loop and divider delays moves no corner by more than 2 points,
nor does a reset pulse 1.5 times as long. Of the filter values, 0.2 pF less C3 or 5 % more C helps tt and
hurts ss, and only 5 % more R brings tt and ss inside (17.5 and 14.3 %), for which the filter's AC run gives
no cause.

The overshoot moves by 0.53 to 0.7 points for each 50 ppm of frequency offset at the step, so 20 % of the
transistor's overshoot at tt spans only about 110 ppm either way. The pre-runs of that CI run read the offset
from the two end edges of 16 ring periods, whose single periods scatter by 0.8 ps rms at tt with the 25 ps step cap. The tt pre-run read
+14 ppm this way, while the divided clock of the same run read -57 ppm over its last four periods. The
model meets the row at tt with 50 to 200 ppm less offset than it is given, at ss with 0 to 200 ppm more
and at ff with 0 to 150 ppm less.

A 400 ns run of the CI run's last tt pre-run deck, with the PFD held off as before, reads the ring at
-30 ppm (-18 to -39 ppm over each 50 ns from 100 ns on, with vctrl steady), where the bench's 16 periods
gave +14 ppm. With -30 ppm the model gives 15.4 % at tt (6.72 % against 5.83 %, 71.7 against 73.6 ns), and
with the pump at Icp 19.2 %.

The transistor loop does not end where the pre-run puts it. Over its last 20 reference cycles the mean of
vctrl lies 0.120 mV above the preset at tt, 0.100 mV below it at ss and 0.076 mV below it at ff in the CI
run of commit c3efade. With the local gain, that is a frequency offset at the step of -105, +95 and +43 ppm,
which neither the pre-run's end edges nor a line through its edges sees, since the pre-run has the PFD and
pump held off. Started with those offsets, the model agrees with the transistors within 1.4 % at tt and
5.5 % at ss, and misses by 160 % at ff, where its overshoot reaches 11.21 % against 9.67 %. The offsets are
read from the transistor run's own end state, so the bench does not use them, and the row is judged with
the pre-run's offset.

## Bring-up

The loop was first closed with every block behavioural (an XSPICE PFD and divider, a current-source pump, a
phase-integrator oscillator) to check the filter, the start sequence and the lock measurement. The PFD
enable fault in `doc/failures/loop-pfd-enable.md` was found there. The transistor PFD, pump, filter and bias
then replaced their stand-ins with the oscillator and divider still behavioural, and that loop settled from
0.58 ns in about 0.2 us at tt. The ring, converters, taps, divider, trims, spine buffers and monitor then went
in together, because each had passed its own block bench. No behavioural block is kept, since no bench uses
one.
