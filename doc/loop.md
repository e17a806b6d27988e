# Loop design and bring-up

## Loop

The loop is a type-II charge-pump PLL with a passive R-C-C3 filter. We hold the loop constant
Icp Kvco / N at 2700 A Hz/V, which with the filter below puts the crossover near 3.1 MHz, the closed-loop
bandwidth near 5.1 MHz and the phase margin near 64 deg with half a reference period and 1 ns of delay in the
loop. The equations are in `bench/loopdesign.py`.

| Part | Value |
|---|---|
| R (res_high_po) | 7.5 kOhm |
| C, C3 (cap_mim_m3_1) | 40 pF, 1.2 pF |
| Pump unit | N x 5.4 uA at tt, following vdd / R (see Pump reference), gain codes 0 to 15 from 0.63 to 1.92 of it |

The pump current scales with N, and the gain code takes out the oscillator's gain at the chosen band and
corner. The sequencer sets the code from the two gain counts and its table of pump units at tt (see the
logic notes), so the code sees Kvco and nothing else. The model bench picks the band and the code the same
way, and so does the loop bench from its own oscillator runs at the two presets.

## Pump reference

The pump's unit current is drawn from a voltage across a resistor of the filter's kind, so that Icp R, which
the gain code cannot see, holds over the resistor's corner and temperature. In kq_bias an amplifier forces
vdd / 2, taken from a divider of four equal res_high_po units, across RCP through a PMOS pass device, and a
copy of the pass device gives `ib_cp`. RCP is four units of about 44 kOhm of res_high_po at the filter's
width of 1.41 um, so its corner and temperature coefficient are the filter's own. `ib_cp` is 5.0 uA at tt,
4.0 uA at ss and 6.3 uA at ff, and kq_cp's unit carries 1.08 of it (see below). The beta multiplier now only
biases the amplifier's 2.5 uA tail, and its spread no longer reaches the loop.

Icp R still follows vdd. The gain counts read Kvco times the presets' spacing, which kq_vhold also takes
from vdd, so the code steps up at low vdd by as much as the unit falls, and the two cancel in the loop gain.

| Item | Value |
|---|---|
| Divider | four res_high_po units of about 100 kOhm, w = 0.35 um, switched off with en |
| RCP | four res_high_po units of about 44 kOhm, w = 1.41 um |
| Amplifier | NMOS pair w = 4 l = 1, PMOS mirror load, 2.5 uA tail from the beta multiplier |
| Pass device and copy | PMOS w = 16 l = 2, gate held at vdd while disabled |
| Compensation | 0.5 pF Miller capacitor with a 10 kOhm zero resistor |
| Start from enable to 1 % | 0.46 to 1.36 us (the slowest at ss, 1.71 V, -40 C) |
| Loop gain | 58.5 to 63.1 dB, unity at 3.5 to 8.3 MHz, 52.3 to 74.4 deg of phase margin |
| Offset of vr against vref | under 0.6 mV |

The start and offset come from the block bench `cpref` (enable step, then a 20 mV supply step) at tt, ss, ff
and the four crossings on commit 1ae5064. The loop gain was read once from a copy of kq_bias with the loop
broken at XMA1's gate, which is not kept. Before the pump reference existed the bias settled within 0.4 to
0.55 us, and kq_ctrl waits 1.5 us, so the settle time from cold start does not move.

### Spread of the loop gain

The loop gain Icp K R / N over its target at 7.5 kOhm is the product of five factors, which
`bench/loopspread.py` reads from a model bench run's figures and parameter file:
- unit, the pump current at the picked code over the logic's pump table at 5 uA a unit
- presets, the 0.388 V spacing that the logic's target assumes over the measured spacing
- R, the filter's resistor over 7.5 kOhm
- step, the logic's product of pump table and count slope over its target, which carries the code's step and
  the count's resolution
- local, the local gain over the secant, 0.7 at the credited window's ends and higher at the lock points

The first three are what the gain code does not see, and their product is given as Icp R below. N enters
only through the step, since the code is set for each N. The bandwidths are at the window's ends with the
lowest and highest code of the count's range, and at the lock points with the picked code, as the model bench
prints them. The figure in brackets is the lock point with the top code of the range, which a count one off
gives, and the margin in brackets belongs to it.

| Corner | Commit | Unit | Icp R | Step | Local at lock | Window ends (MHz) | Lock points (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 86ad4c2 | 1.00 to 1.01 | 1.020 to 1.029 | 0.92 to 1.08 | 1.07 to 1.17 | 2.94 to 3.46 | 5.19 to 5.22 (5.77) | 62.8 (62.1) |
| ss | 86ad4c2 | 1.00 | 1.274 to 1.277 | 0.95 to 1.08 | 1.06 to 1.13 | 3.83 to 4.49 | 6.38 to 7.33 (7.33) | 57.2 (57.2) |
| ff | 86ad4c2 | 1.02 to 1.03 | 0.826 to 0.832 | 0.95 to 1.14 | 1.06 to 1.14 | 2.54 to 3.01 | 4.06 to 4.49 (4.61) | 59.7 (62.8) |
| ss_cold | 86ad4c2 | 0.64 to 0.65 | 0.761 to 0.770 | 0.92 to 1.13 | 1.19 to 1.24 | 2.17 to 2.67 | 4.35 to 4.55 (5.05) | 63.1 (62.3) |
| ff_hot | 86ad4c2 | 1.50 to 1.53 | 1.461 to 1.488 | 0.92 to 1.11 | 1.12 to 1.16 | 4.42 to 5.40 | 8.49 to 8.79 (9.68) | 58.6 (57.3) |
| ss_rc_low | 86ad4c2 | 1.61 to 1.62 | 1.550 to 1.566 | 0.96 to 1.05 | 1.15 to 1.17 | 4.86 to 5.47 | 9.12 to 9.77 (9.93) | 57.0 (56.8) |
| ff_rc_high | 86ad4c2 | 0.66 to 0.67 | 0.710 to 0.715 | 0.93 to 1.15 | 1.02 to 1.15 | 2.03 to 2.52 | 3.15 to 3.77 (4.15) | 64.2 (64.0) |
| tt | 7a12796 | 1.05 to 1.06 | 1.076 to 1.084 | 0.92 to 1.08 | 1.07 to 1.17 | 3.10 to 3.66 | 5.52 to 5.56 (6.14) | 62.4 (61.6) |
| ss | 7a12796 | 0.85 to 0.86 | 1.087 to 1.090 | 0.95 to 1.08 | 1.06 to 1.13 | 3.19 to 3.73 | 5.32 to 6.17 (6.17) | 59.8 (59.8) |
| ff | 7a12796 | 1.32 to 1.33 | 1.070 to 1.080 | 0.95 to 1.14 | 1.06 to 1.14 | 3.24 to 3.90 | 5.43 to 6.07 (6.24) | 61.8 (61.8) |
| ss_cold | 7a12796 | 0.86 to 0.87 | 1.018 to 1.032 | 0.92 to 1.13 | 1.19 to 1.24 | 2.92 to 3.69 | 6.12 to 6.41 (7.06) | 59.7 (58.4) |
| ff_hot | 7a12796 | 1.11 to 1.14 | 1.085 to 1.107 | 0.92 to 1.11 | 1.12 to 1.16 | 3.23 to 3.87 | 5.93 to 6.14 (6.78) | 61.9 (61.2) |
| ss_rc_low | 7a12796 | 1.12 to 1.13 | 1.084 to 1.095 | 0.96 to 1.05 | 1.15 to 1.17 | 3.31 to 3.66 | 5.90 to 6.35 (6.46) | 61.5 (61.4) |
| ff_rc_high | 7a12796 | 0.99 to 1.00 | 1.068 to 1.078 | 0.93 to 1.15 | 1.02 to 1.15 | 3.08 to 3.94 | 5.05 to 6.07 (6.68) | 60.7 (59.5) |

Runs: `signoff sim signoff/keaquad.toml model --corner C` for tt, ss and ff, and `signoff sim
bench/crossings.toml model --corner C` for ss_rc_low and ff_hot. At ss_cold and ff_rc_high the model bench
stops in the trim table (see the failure note on the duty trim at the cold crossings), so those rows come from
`signoff sim bench/crossings.toml loopcheck --corner C`, which runs the same block runs for the loop alone.
The runs of 86ad4c2 at the cold crossings ran loopcheck on that commit's benches.

Before, Icp R spread from 0.85 at ff to 1.57 at ss_rc_low, since the beta multiplier's current goes as
1/(mu R^2) and the gain code saw none of it. It held within 2 % at the three CI corners, where mu and R
happened to cancel, rose to 1.5 to 1.6 times its share at the hot crossings and fell to 0.71 to 0.77 at the
cold ones, where the window's ends missed 2.5 MHz. Now Icp R stays within 1.018 to 1.107 at every corner and
crossing, which is 1.08 (the centring below) times 0.94 to 1.03. What remains is the local gain, 0.7 at the
window's ends against 1.02 to 1.24 at the lock points, and the step, 0.92 to 1.15 over the count's range.

With the spread cut, the bandwidth was centred so that the lowest window end and the highest lock point sit
alike inside the aim of 2.75 to 7.2 MHz. The pump's unit is 1.08 of the 5 uA that kq_ctrl's table counts in
(XMPC in kq_cp is 11.1 um against 12 um for a source unit), so kq_ctrl takes the same codes as at 7941 and the
benches' physical target is 2700 A Hz/V. Raising LOOP_TARGET to 8576 instead gave the same figures, but the
logic bench's cold start at ss and N = 7 then took a code one step above the count's range (see the failure
note on the gain code at ss). The model bench's figures now lie between 2.92 and 3.94 MHz at the window's
ends and between 5.05 and 6.41 MHz at the lock points at every corner, crossing and N, with 59.7 deg of phase
margin or more, against 2.03 to 9.77 MHz before. Both ends meet the aim of 10 % inside the limits, the
lowest end by 6 % more, and the margin meets its aim of 55 deg. With the top code of the count's range the
lock points reach 7.06 MHz at ss_cold and N = 7 (58.4 deg).

The attempts, each with the model bench (loopcheck at the cold crossings):
- 655772e at tt, ss and ff and 1ae5064 at ss_cold, ff_hot and ss_rc_low (pump reference, target 7941):
  window ends 2.76 to 3.67 MHz, lock points 4.95 to 6.03 MHz, 60.5 deg or more
- 6c2ef6b (LOOP_TARGET 8576): 2.99 to 4.02 and 5.15 to 6.65 MHz, 59.2 deg or more, and one miss in the logic
  bench
- 83ed6b4 (back to 7941): 2.76 to 3.70 and 4.72 to 6.03 MHz, 60.5 deg or more, the lowest end 0.4 % inside the
  aim
- 7a12796 (pump unit 1.08 of the table's): the table above

The settle row reads 37.745, 37.585 and 37.455 us at tt, ss and ff (margins of 5.6, 6.0 and 6.4 % against
40 us) and 37.745 and 35.185 us at ff_hot and ss_rc_low, where it read 37.77, 37.53 and 37.61 us at tt, ss
and ff before. The pump current now settles in 0.66 to 0.99 us from enable in the model bench's bias run,
inside the 1.5 us that kq_ctrl waits, so the sequence's timing does not move.

The loop bench picked its code from the measured currents against the target, where kq_ctrl uses its
table at 5 uA a unit. With the unit at 0.85 of it at ss and 1.33 at ff, that would have put the loop bench's
code up to three steps away from the sequencer's (codes 4, 4 and 5 against 3, 2 and 8 at N = 8 with the
model bench's figures at tt, ss and ff), and its loop would have carried the resistor spread that the
sequencer's no longer does. It now takes the code from the counts, as the sequencer does.

## Model bench

The model bench, its block runs, start-up choices, results and time are described in the block model
notes (Block models, section Model bench).

## Loop bench

`bench/loop.py` runs at each corner. It first makes the choices the sequencer will make, from transistor runs
of the blocks:
- a binary search of the band with vctrl parked at the middle preset by `kq_vhold`, on `kq_vco` loaded as in
  the core by the four duty trims and the divider, with each band run once however often the search reads it.
  The search runs two bands at a time: the first band that it still lacks and the next one that it would read
  if the bands not yet run lay on the line of log frequency through those that were. Only measured
  frequencies decide, so a wrong guess costs one run and never changes the band. The tt search took two
  turns in place of four runs, the ss search three in place of five and the ff search three in place of
  four
- the oscillator gain as the chord between the low and high presets, and the pump gain code that the
  sequencer's two counts give from the same runs. The measured current of all 16 codes at the middle preset
  (`blockruns.pump_currents`, one ngspice run whose table the model's block runs take over) gives the
  pump current
- three oscillator runs at the chord's estimate of the 800 MHz point and 30 mV either side of it. The
  parabola through them gives a second estimate and the local slope there. The tuning bends by about
  1.5 GHz/V^2 near the ss lock point, where the chord of the two outer runs had put the estimate 870 ppm off
- one oscillator run at that estimate with everything else that the core hangs on the phases (skew trims,
  spine buffers into 150 fF, the parked monitor), whose offset over the local slope moves the estimate
- the operating point of the bias, pump, hold and filter at that estimate, whose bias voltages become the node
  sets of the whole core's operating point

Each oscillator run lasts 44 ns, caps its time step at 25 ps and sets `minbreak` as the loop deck does, and
measures the ring from 20 ns on by a line through its edges. The step cap matters, because with trap the
ring's frequency follows it (409, 260 and 583 ppm faster at tt, ss and ff with a 20 ps cap). Without the
phase loads the deck still read +98, +529 and -189 ppm against the core at one vctrl, and with them +28,
+16 and +56 ppm. A run with those loads costs about four times one without, so the band search, presets
and tuning run without them (see the note on the first pre-run). The band search's runs stop at 32 ns,
since they only compare the ring with 800 MHz. Cut there, the CI run's band runs read within 40 ppm of
their 44 ns figures, and neighbouring bands lie 6 to 17 % apart. The whole core then runs with the PFD
disabled.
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

The run's length follows the loop. The loop deck starts as soon as the pre-runs have fixed the preset. The
model's block runs start beside the first pre-run, and they and the real-number model on the same 0.2 ns step
go on beside the deck's first stretch, which the first look never precedes. Up to that floor the deck pauses
every 200 points, where a run straight to the first look pauses too, and it waits within 200 points of the
floor for the model's first look. The model's lock time is the reference edge that completes 20 edges within a
band, which the response then holds. For the first look it is read in a band of 24 ps, the 20 ps of lock
widened by the model's own agreement limit of 20 %, and the look comes at that edge, or 0.3 us after the step
(the comparison's window) if that is later. The run then goes on five reference cycles at a time until the
transistors' own last 20 edges hold lock, up to a cap of 0.8 us. The model only sets the first look, because
the time at which a response enters the 20 ps band jumps by over 150 ns when its undershoot crosses 20 ps. The
widened band keeps an undershoot that peaks just past 20 ps (22.1 ps in the model at ff) from moving the first
look, and no margin is added, because a look costs a write and a read of the waveform (under 0.1 s) while each
five cycles of deck cost 1 to 2.3 minutes. The bench prints the 20 ps lock as `model_lock_us` and the 24 ps
lock as `model_band_lock_us`. Every look is taken in the middle of a reference cycle, and only reference edges
with a quarter of a period of run after them count, so each has its fb edge. The bench prints `first_stop_us`,
`run_us` and `run_cap_us`.

The loop deck runs in one ngspice process in pipe mode (`spice.Session`, whose log gives each command's
wall time). The bench pauses it by a count of accepted points,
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
(`loop_params` in `bench/model.py`) at the band, gain code and corrected preset of the loop. The presets,
filter values and pump table that the loop bench has already measured with the same decks are passed in,
so they are not run twice. C3 there carries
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
| model_band_lock_us | model's lock time in the 24 ps band, which sets the first look |
| model_error_pct | largest of model_rms_pct, model_crossing_pct and model_gain_pct |
| model_gain_fit | fitted factor on the model's pump currents |
| settled_phase_ps, crossing_10pct_us, settling_10pct_us, overshoot_pct | transistor step response, with model_ twins |
| pump_offset_ps, pump_alignment_ps, pump_gain_frac | offset in lock from the PFD and pump run, fb less reference at its zero error, smaller charge slope over Icp |
| filter_c3_pf, vctrl_load_pf | the filter's C3 and the other capacitance on vctrl, summed in the model |
| loop_run_min, cpu_min, wall_min | CPU of the loop deck alone, CPU and wall time of the whole bench |

### CPU time

Sign-off counts a bench as one core and starts the three loop benches together with five other benches, so
the bench never runs more than two ngspice processes at a time. The band search runs two bands at a time,
the low and high presets run together, and the three tuning runs share two turns with the support and pump
table runs. The loaded oscillator run, the start state and the pre-runs each need the result before them
and run alone. The model's block runs start beside the first pre-run and go on, with the model step, beside
the loop deck's first stretch. The bench prints `wall_min` and `cpu_min` for the whole bench and
`loop_run_min` for the loop deck's process alone, and it writes the wall time of each part to its log and
to `loop_summary.json`, with the parts that ran beside the deck's path listed apart.

The table gives the laps in wall minutes of the CI run of ef2370f (fresh clone, the whole sign-off on 8
cores) and of the runs of this step, each `signoff sim signoff/keaquad.toml loop --corner C` in a scratch
clone while other helpers' runs loaded the machine to 6 or 7. Commit 304d62a has the new first look, the
oscillator runs at the loop deck's step cap, the loaded run and the shared pump table. Commit 0c24ace adds
the band search's runs at 32 ns, and the later commits listed change only other benches' files besides
the check of the pump table in `loop_params`.

| Run | Band, gain, preset | Pre-runs | Model block runs | Loop deck (length) | Comparison | Wall, CPU |
|---|---|---|---|---|---|---|
| tt, CI | 6.40 | 10.81 (two) | 4.16 | 18.17 (0.396 us) | 0.12 | 39.67, 39.43 |
| tt, 304d62a | 7.31 | 4.09 (one) | 3.58 | 14.74 (0.336 us) | 0.16 | 29.89, 29.79 |
| tt, 900ae59 | 5.51 | 3.63 (one) | 3.09 | 14.15 (0.336 us) | 0.14 | 26.52, 26.50 |
| tt, block runs beside | 6.68 | 4.22 (one, with the block runs) | 0.00 | 14.04 (0.336 us) | 0.13 | 25.08, 27.84 |
| tt, 99caca8 | 5.43 | 4.37 (one, block runs beside) | 0.00 | 14.78 (0.336 us) | 0.12 | 24.70, 29.10 |
| ss, CI | 6.72 | 9.42 (two) | 4.41 | 16.25 (0.397 us) | 0.12 | 36.97, 36.79 |
| ss, d2c1754 | 6.83 | 3.78 (one) | 3.18 | 12.29 (0.337 us) | 0.09 | 26.18, 26.00 |
| ss, 72aa173 | 5.18 | 4.09 (one, block runs beside) | 0.00 | 10.70 (0.337 us) | 0.10 | 20.07, 26.15 |
| ff, CI | 5.35 | 10.85 (two) | 4.48 | 28.75 (0.636 us) | 0.24 | 49.69, 49.45 |
| ff, 304d62a | 6.08 | 4.15 (one) | 4.33 | 20.20 (0.436 us) | 0.18 | 34.96, 34.82 |
| ff, f5e6d22 | 4.98 | 3.77 (one) | 3.59 | 24.73 (0.536 us) | 0.12 | 37.19, 36.98 |
| ff, block runs beside | 5.73 | 4.09 (one, with the block runs) | 0.00 | 22.92 (0.536 us) | 0.17 | 32.93, 36.15 |
| ff, 99caca8 | 4.61 | 3.96 (one, block runs beside) | 0.00 | 23.16 (0.536 us) | 0.19 | 31.92, 36.11 |
| ff, 72aa173 | 3.63 | 3.81 (one, block runs beside) | 0.00 | 17.88 (0.536 us) | 0.11 | 25.44, 30.58 |

Where the time went, and what was cut:
- The loop deck is half the bench or more. Its 15423 (tt) and 20885 (ff) accepted points took 57 and 58 ms
  each, and the operating point at its start took about 63 s. The first look now comes at the model's
  lock in the widened band, so tt and ss end at the 0.3 us floor (0.336 us from the run's start) in one
  look. At ff the transistors' undershoot lies within a few ps of the 20 ps band. In the run of 304d62a
  it peaked at 20.5 ps and the window held from 0.411 us, so the look at 0.436 us held. In the run of
  f5e6d22, whose preset was 0.01 mV lower and whose step 2 ps smaller, it reached 23.5 ps and stayed past
  20 ps until 0.30 us after the step, so the run went on to 0.536 us. A look took 13 ms to write and about
  15 ms to read and judge.
- One pre-run in place of two, since the first now lands at -25.7 ppm (tt), -40.8 ppm (ss) and
  -19.9 ppm (ff). The pre-run takes about 4 minutes, of which 68 s is its operating point.
- The loaded oscillator run costs about 2 minutes of the first lap, and the band search's runs at 32 ns
  save about a quarter of each of its 4 or 5 runs.
- The pump table is one run of `blockruns.pump_currents` (15 s) that the model's block runs take over, in
  place of 16 pump decks and the block runs' own pump table.
- Of the model's block runs, the PFD and pump transfer (a probe and four or five errors) takes 2 to 2.5 minutes
  and the capacitance on vctrl about 0.6. Neither has a figure in the loop bench to reuse.

Node sets of every node from the pre-run's initial transient solution were tried on the tt loop deck (569
nodes, without those that have an `.ic`), to spare the deck's own operating point. Plain Newton, dynamic
gmin and true gmin stepping all failed from them and ngspice went on to source stepping, so the run was
stopped after 3 minutes and the deck keeps the bias, ring and mux node sets of the start state.

The bench is still over its budget on a loaded machine: 26.5 and 26.2 against 25 minutes at tt and ss in
the runs of the last commits, and 35.0 and 37.2 against 30 at ff. The deck at the 0.3 us floor is 12 to 15
minutes at tt and ss, so the parts ahead of it would have to fit in about 10, where they take 12.2 and 13.8
now. The tt run of 900ae59 placed the same preset as that of 304d62a (0.94995 V), read it at -28.4 against
-25.7 ppm, and gave the same lock, power and spacing, with model_error_pct 4.19 % and phase_error_ps 8.60 ps.

The loop at ff is the longest run of the sign-off, so the model's block runs now go beside the pre-run, at
the estimate that the pre-run keeps whenever it lands inside 100 ppm. Only a second pre-run moves the preset,
and the block runs are then repeated at the new one. The PFD and pump transfer of those block runs now runs
0 and +-10 ps and adds +-20 ps only where those leave the zero crossing outside, as the model bench does.
The two runs marked "block runs beside" ran in scratch clones of 4ffbbc3 with this change, on a machine
loaded to 2 or 3. Their bench code differs from 37a99fe only in how `spice.Session` treats a deck that fails
to load. The bench took 25.1 minutes at tt and 32.9 at ff, with the same preset, lock, power and spacing as
the runs above. model_error_pct read 4.19 % at tt and 4.49 % at ff, and pump_offset_ps 7.63 and 6.72 ps.
The bench's CPU stays as it was (27.8 and 36.2 minutes), and for about 4 minutes it holds two cores.

In the CI run of f5c6e36 the bench still took 27.9, 25.3 and 37.0 minutes at tt, ss and ff, and at ff the
band, gain and preset runs took about 6.8 minutes, the pre-run with the block runs beside it 6.3 and the deck
24.8. The runs now go in two lanes, as described at the top of this part. Commit 99caca8 runs the band search
beside the support and pump table runs, the two presets together and the tuning runs two at a time, and starts
the deck as soon as the pre-run ends. Commit 72aa173 runs the band search two bands at a time and moves the
support and pump table runs beside the third tuning run. The runs marked with these commits ran in a scratch
clone while four other benches loaded the machine to 5 to 7, except the ff run of 72aa173, during which the
load fell to 2 or 3. Each printed the figures of the CI run to the last digit: the same preset and offset
(-28.4, -40.8 and -21.8 ppm), lock, power, spacing and duty, run_us of 0.336, 0.337 and 0.536 us, and
model_error_pct of 4.19, 5.43 and 4.49 %.
- The path ahead of the pre-run took 5.4 minutes at tt and 4.6 at ff with 99caca8, against 6.7 and 5.7 in
  the runs with the block runs beside the pre-run, and 5.2 at ss and 3.6 at ff with 72aa173. Its band
  search took 1.4 minutes at ss and 1.1 at ff.
- The block runs at the estimate took 3.2 to 3.9 minutes and ended within the pre-run (3.8 to 4.4 minutes)
  in every run, so at this load the deck started no earlier than before, and only the model step (about
  1 s) left the path. In the CI run the pre-run with the block runs took 6.3 minutes at ff, and the deck now
  starts when the pre-run alone ends. The deck never waited for the model.
- The bench runs the same decks as before, so its CPU moves only with the load and with a wrong guess of
  the band search, which costs one band run (about 0.4 minutes of CPU), as at ff, where band 4 ran beside
  band 8.

The bench met its budget at tt and ss (24.7 and 20.1 against 25 minutes). At ff it took 31.9 minutes with the
machine loaded to 6 or 7, where the deck alone took 23.2 minutes to 0.536 us, and 25.4 minutes at a load of 2
or 3, where the same deck took 17.9. The deck's CPU a point moved from 54 to 42 ms with the load. The failure
notes “Loop bench at ff over its time budget” and “Slow entry into the lock band at ff” give the causes.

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
- each oscillator run that places the preset stops at 44 ns, which leaves 24 ns (19 periods at 800 MHz)
  after the 20 ns start. Cutting the CI run's stored oscillator runs to 40, 36 and 32 ns moved their
  frequencies read from the two end edges by up to 107, 203 and 439 ppm (at ss), more than the 100 ppm that
  the preset is held to. The band search's runs, which are read by a line through their edges, stop at 32 ns
- each pre-run measures the ring from 48 ns on and stops at 72 ns (see the note on the pre-run window)
- the PFD and pump transfer of the model part runs at five errors, since its charge is straight within
  0.002 fC over +-20 ps

### Results

The table gives the loop bench's figures from `signoff sim signoff/keaquad.toml loop --corner C` on the
schematic, in scratch clones while other runs loaded the machine to 6 or 7, with the commit of each run.

| Figure | tt, 304d62a | ss, d2c1754 | ff, 304d62a | ff, f5e6d22 |
|---|---|---|---|---|
| band, gain_code | 4, 4 | 1, 1 | 10, 8 | 10, 8 |
| vctrl_preset_v, preset_offset_ppm | 0.94995, -25.7 | 0.97107, -40.8 | 1.05274, -19.9 | 1.05273, -21.8 |
| initial_error_ns | 0.2024 | 0.2038 | 0.1996 | 0.1975 |
| locked, phase_error_ps, lock_time_us | 1, 8.63, 0.080 | 1, 8.48, 0.080 | 1, 18.56, 0.190 | 1, 15.98, 0.300 |
| fout_mhz, vctrl_lock_v, power_mw | 800.032, 0.95008, 9.363 | 800.013, 0.97108, 8.131 | 799.943, 1.05252, 11.040 | 799.939, 1.05252, 11.040 |
| model_lock_us, model_band_lock_us | 0.269, 0.259 | 0.269, 0.269 | 0.449, 0.279 | 0.449, 0.279 |
| first_stop_us, run_us | 0.336, 0.336 | 0.337, 0.337 | 0.336, 0.436 | 0.336, 0.536 |
| pump_offset_ps, pump_gain_frac | 7.63, 1.083 | 10.76, 1.088 | 6.72, 1.099 | 6.72, 1.099 |
| filter_c3_pf, vctrl_load_pf | 1.222, 0.180 | 1.373, 0.189 | 1.080, 0.184 | 1.080, 0.184 |
| model_error_pct | 4.29 | 5.43 | 5.21 | 4.49 |
| model_rms_pct, model_crossing_pct, model_gain_pct | 4.29, 2.87, 3.70 | 4.81, 3.76, 5.43 | 5.21, 5.05, 4.95 | 4.49, 4.00, 0.97 |
| model_gain_fit | 1.037 | 0.949 | 1.049 | 0.990 |
| settled_phase_ps, model_settled_phase_ps | -6.57, -9.35 | -5.11, -2.97 | -10.12, -15.29 | -5.50, -6.82 |
| crossing_10pct_us, model_crossing_10pct_us | 0.0780, 0.0803 | 0.0803, 0.0773 | 0.1027, 0.1079 | 0.1030, 0.0988 |
| overshoot_pct, model_overshoot_pct | 0.99, 1.38 | 1.61, 1.45 | 4.95, 3.15 | 8.87, 7.27 |
| spacing_deg | 89.96 to 90.08 | 89.86 to 90.10 | 89.82 to 90.14 | 89.88 to 90.14 |
| duty_pct | 49.30 to 49.35 | 53.53 to 53.57 | 48.01 to 48.11 | 48.00 to 48.11 |
| loop_run_min, cpu_min, wall_min | 14.7, 29.8, 29.9 | 12.3, 26.0, 26.2 | 20.1, 34.8, 35.0 | 24.5, 37.0, 37.2 |

Every corner locked. At tt and ss the first look at 0.336 us held. At ff the looks at 0.336 and 0.386 us
missed, and the one at 0.436 us held in the run of 304d62a and the one at 0.536 us in the run of f5e6d22
(see the deck's part above). The CI run had ended at 0.396, 0.397 and 0.636 us.

The earlier end moves the figures that are read over the last 20 reference cycles, because the loop is
still settling there. At ff in the run of 304d62a those cycles begin 0.19 us after the step, where the undershoot
has just come back inside 20 ps, so phase_error_ps reads 18.56 ps against 5.78 ps in the CI run, the
settled phase -10.12 ps against -2.95 ps and the overshoot, which is taken about it, 4.95 % against
8.66 %. Spacing there spans 89.82 to 90.14 deg against 89.93 to 90.08 deg. At tt phase_error_ps reads 8.63
against 7.59 ps and the output frequency 800.032 MHz, and ss reads 8.48 ps as the CI run did.
These figures are printed and hold nothing, and lock, power and model_error_pct are met at every corner.
The model comparison reads the same 0.3 us window as before, and its figure moved from 4.22, 4.95 and
7.67 % in the CI run to 4.29, 5.43 and 5.21 % (4.49 % in the second ff run).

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
enable fault in the failure note “Pump pulling vctrl before the first reference edge” was found there. The transistor PFD, pump, filter and bias
then replaced their stand-ins with the oscillator and divider still behavioural, and that loop settled from
0.58 ns in about 0.2 us at tt. The ring, converters, taps, divider, trims, spine buffers and monitor then went
in together, because each had passed its own block bench. No behavioural block is kept, since no bench uses
one.
