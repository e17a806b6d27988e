# Ring-and-trim bench

The ring-and-trim bench (`bench/ringtrim.py`) runs the oscillator, the divider and the four phase chains at
800 MHz with N = 8. One deck holds the bias, the hold, the loop filter, `kq_vco` with its taps, `kq_div` with
the PFD input as its load, and on each phase the duty trim, the skew trim and the spine into 150 fF, with
`kq_monmux` loading the four phases. A DC source behind a high-poly resistor sets vctrl, and every code pin
is driven through 1 kOhm. The bench tunes the ring to 800 MHz, searches the duty and skew codes on the
measured edges, and prints the untrimmed and trimmed spacings and duties with the codes.

## Runs of a corner

- The first band probe (band 4 at the middle of the vctrl window) runs in an ngspice process of its own. It
  starts from node sets of the bias solved alone and of the phase chains and monitor mux solved on that bias
  with their inputs held. A mismatch sample first solves the whole deck with mismatch switched off, at the
  same corner, and starts from that (the failure note “Ring-and-trim operating point in mismatch at ss”).
  The probe's initial transient solution, less the ring nodes that the `.ic` holds, becomes the `.nodeset`
  list of the session that makes every later run.
- A probe runs 7 ns and takes the frequency of the divider input from 2 ns. It pauses at its end with the
  five trim nodes saved.
- The band comes from bands 4 and 10 and a third band where the line between them points elsewhere. vctrl
  comes from a gain point 0.1 V to the target's side and up to two secant corrections, and the tuning stops
  within 0.2 % of 800 MHz.
- The trim run carries on the last probe where that probe ran at the chosen band and vctrl, and otherwise
  starts afresh. It reads the untrimmed edges from 10 to 20 ns. Each later setting waits 5 ns after its code
  step and reads the next 8.75 ns, and a window in which an output misses edges moves on by 8.75 ns.
- The search moves the skew codes alone, then the duty codes alone, then both from the fitted steps up to
  three times. It stops early once every rising-edge spread is within 0.3 deg and every duty within 0.3 %.
- Two more settings put every phase once at duty code 63 with skew code 127 and once at duty code 0 with skew
  code 0, and the bench prints each phase's duty there (`duty_end_code0_<phase>_pct`,
  `duty_end_code63_<phase>_pct`).
- A phase that passes no clock (a full-swing rising edge in every period of the divider clock) in the search
  or at the end settings reads its duty from its time above half the supply. The search stops there, and
  the bench prints the duties and codes it has and then fails, naming the phase and its codes.

## Duty trim

The two-sided duty trim described in this section (commits c2363e1 to e20af63) met both mismatch rows at ss
and ff, but it was taken back, and `kq_duty` is again the earlier single-sided trim. Its step of 0.25 to 0.4 %
a code left a duty residual in the monitor bench's mismatch samples that moved the spacing reading to
-1.88 deg in sample 4 at tt, against the 1.5 deg of `monitor_mismatch` (the failure note on the two-sided duty
trim's step). The bench's changes of the same work (dead codes read as failing duties, the end settings, and
a sample's first operating point reached in steps of its mismatch) were taken back with it, because with the
earlier trim their search ended every duty code on 63 at ss at 48.99 % (db81046). The trim readings that
give a dead code a failing duty stay in the model bench's trim table.

The duty trim (`kq_duty`) is a current-starved inverter followed by an output inverter. The pull-up ramp of
its slow node sets the output's falling edge and the pull-down ramp its rising edge. The starving pfet
mirrors a pull-up diode fed with a fixed current, and the starving nfet mirrors a pull-down diode fed from a
second pfet diode that no code moves. A set bit takes a unit from the pull-down diode and adds one to the
pull-up diode, so the duty falls as the code rises, and the two ramps bend opposite ways, which keeps the
step nearly even. Both DACs are l=14 units on local l=14 diodes, and every ratio in the cell is one of
finger counts, so the DAC's share of each diode holds where the bias block's current runs low (6.6 uA at ff
with the passives high, against 10.1 to 10.3 uA at tt, ss and ff).

| Corner, nominal, e20af63 | Untrimmed duty (%) | Code 0 (%) | Code 63 (%) | Codes after trim |
|---|---|---|---|---|
| tt | 48.54 to 48.65 | 56.4 to 56.5 | 42.0 | 25, 26, 25, 25 |
| ss | 51.63 to 51.95 | 60.4 to 60.5 | 44.4 to 44.5 | 40 |
| ff | 47.60 to 47.80 | 53.9 to 54.3 | 41.8 to 41.9 | 19 |

Codes 0 and 63 are read with the skew code at 0 and 127 in the bench's end settings. The fitted step near
the trim point is about 0.3 % at tt and 0.4 % at ss, against 0.17 to 0.26 % before.

## Where the time goes

We split the session logs of the runs of 7a6fb6d by command. The operating point is a command's wall time
less the transient time that ngspice reports for it.

| Run of 7a6fb6d | Probes | Operating points (s) | Probe transients (s) | Trim settings | Trim transient (s) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 4 | 94 | 28 | 2 | 39 | 2.74 |
| ss | 5 | 130 | 49 | 5 | 88 | 4.43 |
| ff | 4 | 40 | 36 | 6 | 134 | 3.57 |
| Sample 1 at tt | 4 | 71 | 30 | 6 | 138 | 4.05 |

Every operating point gave up plain Newton after 100 iterations and dynamic gmin stepping after about 2900
(tt), and true gmin stepping then solved it in about 370. The trim run solved the same operating point again
at the band and vctrl of the last probe, and ran its first 7 ns again. A transient takes about 50 time
points a nanosecond, capped by the 25 ps step, at 4.7 Newton iterations a point, and three quarters of it
is device evaluation.

## Settings and tolerances

| Setting | Work saved | Tolerance |
|---|---|---|
| Every run after the first probe starts its operating point from the first probe's nodes | gmin stepping of four or five operating points, except at ff where plain Newton still fails | with the next row |
| The trim run carries on the last probe | one operating point and 7 ns of transient | 0.3 deg and 0.1 % a reading at the same codes (0.6 deg and 0.25 % at ff), codes one apart (three at ff) |
| A duty step waits 5 ns, as a skew step does, instead of 10 ns | 5 ns a duty setting, 5 to 20 ns a run | the same |

The seeded operating points came out within 0.4 mV of the full ones on the divider's dynamic nodes and within
microvolts elsewhere, in 10 to 70 iterations. A pause at the probe's end puts a breakpoint into the trim
run's transient, and that alone moved the untrimmed spacings at tt by up to 0.08 deg. The readings are this
sensitive because they still drift after a code step (I to Q crept by 0.17 deg over the 13 cycles after a
step in sample 1), and at ff the phases scatter by about 1 deg from cycle to cycle. Moving the window of each
reading of the runs of 7a6fb6d by 1 ns moved it by up to 0.18 deg and 0.03 % in sample 1, and by up to
0.34 deg and 0.11 % at ff. The tolerance is set from that. A search reads its next codes from these
readings, so it can end a code apart, which moves its trimmed readings by up to a code's step. The fitted
steps, which are printed for the record only, moved by up to 40 %.

The 10 ns wait after a duty step dates from before the duty DAC fix (the failure note “Duty DAC kicks the
shared bias line”), when a duty step held the outputs for about 5 ns at tt. In the runs of 7a6fb6d no rising
edge came more than 1.03 periods after the one before it after any code step, and reading each duty setting
5 ns earlier moved it by up to 0.19 deg and 0.08 % at tt, ss and in sample 1 and by up to 0.63 deg and
0.16 % at ff.

## Runs

Each corner run is `signoff sim signoff/keaquad.toml ringtrim --corner C -j 1 --samples 0`. `signoff sim`
takes `--samples 0` or 2 and more, so sample 1 ran as `bench/ringtrim.py` alone with the header and netlist
that a run with `--samples 2` wrote for it. Sample 2 ran the same way on that header with `.option seed=2`,
a draw made here and not the CI run's sample 2. The machine was shared with other runs, and CPU time rose
with its load, so each corner of 7a6fb6d ran a second time (the bench alone on the same header and netlist,
with the same figures to every digit) at the load of the runs of e9c1cb4, 3 to 6.

| Run | Commit | CPU (min) | Spacing after trim (deg) | Duty after trim (%) | Untrimmed spacing (deg) | Untrimmed duty (%) | Codes, duty; skew |
|---|---|---|---|---|---|---|---|
| tt | 7a6fb6d | 2.74, 3.31 | 89.869 to 90.114 | 49.755 to 49.812 | 89.906 to 90.148 | 49.345 to 49.390 | 28; 64 |
| tt | e9c1cb4 | 1.61 | 89.871 to 90.070 | 49.748 to 49.801 | 89.856 to 90.163 | 49.345 to 49.409 | 28; 64 |
| ss | 7a6fb6d | 4.43, 4.88 | 89.996 to 90.008 | 49.883 to 49.886 | 89.614 to 90.489 | 53.405 to 53.735 | 58; 61 |
| ss | e9c1cb4 | 2.41 | 89.993 to 90.013 | 49.882 to 49.888 | 89.584 to 90.429 | 53.400 to 53.721 | 58; 61 |
| ff | 7a6fb6d | 3.57, 4.27 | 89.795 to 90.214 | 49.832 to 50.184 | 89.866 to 90.084 | 48.058 to 48.099 | 14, 11, 14, 12; 73, 78, 75, 75 |
| ff | e9c1cb4 | 3.63 | 89.787 to 90.264 | 49.916 to 50.061 | 89.619 to 90.156 | 47.964 to 48.122 | 13, 12, 14, 12; 74, 75, 74, 73 |
| Sample 1 | 7a6fb6d | 4.05 | 89.169 to 90.814 | 49.933 to 50.207 | 86.529 to 92.677 | 49.582 to 53.445 | 33, 28, 55, 30; 64, 78, 45, 71 |
| Sample 1 | e9c1cb4 | 2.97 | 89.181 to 90.808 | 49.934 to 50.206 | 86.462 to 92.794 | 49.594 to 53.449 | 33, 28, 55, 30; 64, 78, 45, 71 |
| Sample 2 | 7a6fb6d | 4.60 | 89.812 to 90.315 | 49.981 to 50.092 | 82.879 to 96.923 | 46.994 to 50.464 | 33, 26, 24, 7; 63, 55, 74, 75 |
| Sample 2 | e9c1cb4 | 2.92 | 89.902 to 90.090 | 50.027 to 50.059 | 82.844 to 96.918 | 47.004 to 50.537 | 33, 26, 24, 7; 64, 55, 74, 75 |

At the load of the runs of e9c1cb4 the cut is 51 % at tt and ss, 15 % at ff and 37 % in sample 2 (27 % in
sample 1 against a run of 7a6fb6d at a lower load). Scaled to the CI run of f5c6e36 this gives 29 to 31 core
minutes for the bench's 11 runs against about 46, a third less. Only the next CI run can confirm it.

Band and vctrl came out as before at tt, ss and in both samples (vctrl within 0.4 uV). At ff vctrl moved by
9 uV and the oscillator gain by 0.17 %. The largest changes of one reading at the same codes were 0.19 deg
and 0.07 % at tt, 0.09 deg and 0.04 % at ss, 0.12 deg and 0.02 % in sample 1, 0.05 deg and 0.07 % in the
untrimmed readings of sample 2, and 0.35 deg and 0.14 % in the untrimmed readings at ff. In sample 2 the skew
code of I ended at 64 instead of 63, which moved I to Q and Qb to I by 0.39 and 0.28 deg. At ff the search
took another path and ended up to three codes apart. A first version without the shorter duty wait (ef1c3f8)
took 1.57, 2.72, 3.54 and 3.28 CPU minutes at tt, ss, ff and in sample 1, within the same tolerances.

## Runs of the duty trim rework

Each corner ran as `signoff sim signoff/keaquad.toml ringtrim --corner C --samples 8 -j 2` and each crossing
as `signoff sim bench/crossings.toml ringtrim --corner C --samples 0 -j 1`, all on e20af63, with other
benches sharing the machine. Sample 2 at ss stalled in its first operating point there and was stopped, and
ran again as `bench/ringtrim.py` alone on edc805e with the header and netlist that the run of e20af63 wrote
for it. Samples 4 to 8 at ff started after the bench file had moved to edc805e, which changes only the steps
to the first operating point, on the same netlist. Spacings and duties are the four phases' extremes, codes
are given for I, Q, Ib and Qb (duty; skew), and the end settings give each phase's duty at duty code 0 with skew code 0 and at duty code 63 with skew
code 127.

| Run | Commit | CPU (min) | Spacing after trim (deg) | Duty after trim (%) | Untrimmed spacing (deg) | Untrimmed duty (%) | Codes, duty; skew | End settings, code 0; code 63 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | e20af63 | 1.76 | 89.44 to 90.53 | 50.03 to 50.22 | 89.8 to 90.2 | 48.54 to 48.65 | 25, 26, 25, 25; 63, 61, 63, 62 | 56.4 to 56.5; 42.0 to 42.0 |
| tt sample 1 | e20af63 | 2.26 | 89.75 to 90.33 | 49.88 to 50.09 | 85.7 to 96.2 | 46.41 to 50.16 | 33, 21, 24, 16; 60, 68, 54, 66 | 54.0 to 58.2; 39.0 to 43.5 |
| tt sample 2 | e20af63 | 2.27 | 89.88 to 90.09 | 49.92 to 50.06 | 84.3 to 95.7 | 48.10 to 50.84 | 37, 36, 28, 24; 54, 71, 64, 64 | 56.3 to 58.6; 41.6 to 45.0 |
| tt sample 3 | e20af63 | 2.40 | 89.57 to 90.32 | 49.85 to 50.09 | 84.6 to 94.6 | 47.02 to 49.52 | 30, 22, 25, 20; 59, 55, 66, 65 | 55.6 to 58.2; 39.3 to 42.6 |
| tt sample 4 | e20af63 | 2.82 | 89.62 to 90.42 | 49.91 to 50.19 | 84.2 to 94.1 | 46.75 to 51.09 | 17, 29, 37, 27; 60, 66, 61, 62 | 55.1 to 59.1; 39.0 to 44.6 |
| tt sample 5 | e20af63 | 2.83 | 89.55 to 90.29 | 49.96 to 50.05 | 82.4 to 95.2 | 47.11 to 51.62 | 28, 40, 19, 19; 68, 61, 65, 55 | 54.2 to 58.9; 40.5 to 45.5 |
| tt sample 6 | e20af63 | 2.33 | 89.60 to 90.24 | 49.81 to 50.03 | 83.9 to 97.8 | 46.70 to 49.61 | 32, 23, 17, 25; 68, 69, 55, 56 | 54.9 to 56.6; 39.9 to 43.5 |
| tt sample 7 | e20af63 | 2.82 | 89.48 to 90.41 | 49.91 to 50.05 | 85.7 to 95.0 | 45.89 to 47.57 | 23, 18, 23, 15; 65, 55, 61, 58 | 54.0 to 56.8; 38.2 to 40.0 |
| tt sample 8 | e20af63 | 1.98 | 89.85 to 90.28 | 49.87 to 50.18 | 85.6 to 92.5 | 48.13 to 49.98 | 33, 26, 23, 29; 61, 64, 61, 67 | 56.5 to 57.9; 40.8 to 43.1 |
| ss | e20af63 | 1.96 | 89.97 to 90.06 | 50.12 to 50.15 | 89.7 to 90.3 | 51.63 to 51.95 | 40, 40, 40, 40; 68, 68, 68, 68 | 60.4 to 60.5; 44.4 to 44.5 |
| ss sample 1 | e20af63 | 1.96 | 89.73 to 90.21 | 49.85 to 50.19 | 83.3 to 94.6 | 49.07 to 54.07 | 48, 37, 37, 31; 64, 69, 60, 69 | 57.7 to 62.5; 41.0 to 46.6 |
| ss sample 2 | edc805e, alone | 3.14 | 89.89 to 90.27 | 49.92 to 50.74 | 83.8 to 98.6 | 51.84 to 56.94 | 41, 42, 60, 63; 68, 68, 62, 63 | 59.8 to 65.6; 44.8 to 51.3 |
| ss sample 3 | e20af63 | 2.10 | 89.63 to 90.30 | 49.75 to 50.10 | 85.9 to 95.0 | 49.70 to 53.25 | 47, 33, 38, 32; 59, 62, 68, 70 | 59.5 to 62.9; 41.3 to 45.6 |
| ss sample 4 | e20af63 | 1.60 | 89.70 to 90.19 | 49.98 to 50.13 | 83.5 to 96.3 | 49.14 to 55.12 | 29, 41, 54, 39; 67, 70, 62, 66 | 59.0 to 64.1; 39.7 to 48.1 |
| ss sample 5 | e20af63 | 1.61 | 89.58 to 90.56 | 49.92 to 50.10 | 84.0 to 95.8 | 49.99 to 55.50 | 41, 57, 34, 33; 69, 59, 71, 64 | 58.3 to 63.3; 42.3 to 48.9 |
| ss sample 6 | e20af63 | 1.60 | 89.33 to 90.86 | 49.89 to 50.40 | 84.1 to 97.6 | 49.85 to 53.22 | 48, 34, 31, 42; 67, 72, 61, 62 | 58.8 to 60.7; 41.8 to 46.4 |
| ss sample 7 | e20af63 | 1.51 | 89.73 to 90.31 | 49.85 to 50.13 | 83.0 to 96.5 | 48.34 to 50.90 | 36, 31, 35, 28; 69, 59, 63, 62 | 57.7 to 60.9; 39.4 to 42.1 |
| ss sample 8 | e20af63 | 1.81 | 89.58 to 90.42 | 49.96 to 50.14 | 84.0 to 93.7 | 50.98 to 53.13 | 45, 40, 36, 44; 63, 69, 65, 70 | 60.8 to 62.2; 42.8 to 45.3 |
| ff | e20af63 | 2.67 | 89.58 to 90.42 | 49.91 to 50.07 | 89.3 to 90.5 | 47.60 to 47.80 | 19, 19, 19, 19; 65, 65, 65, 66 | 53.9 to 54.3; 41.8 to 41.9 |
| ff sample 1 | e20af63 | 2.83 | 88.78 to 91.21 | 49.65 to 50.33 | 86.2 to 95.4 | 45.77 to 48.85 | 26, 14, 17, 9; 61, 73, 56, 67 | 52.2 to 55.7; 39.3 to 42.6 |
| ff sample 2 | e20af63 | 2.60 | 88.03 to 91.54 | 49.61 to 50.08 | 85.5 to 95.4 | 46.83 to 49.99 | 32, 30, 24, 15; 54, 72, 64, 67 | 54.0 to 56.6; 40.9 to 44.6 |
| ff sample 3 | e20af63 | 2.66 | 89.55 to 90.28 | 49.88 to 50.12 | 84.1 to 94.8 | 46.34 to 48.25 | 22, 15, 18, 12; 60, 55, 71, 67 | 53.4 to 55.5; 39.6 to 42.0 |
| ff sample 4 | e20af63, bench of edc805e | 2.82 | 89.40 to 90.77 | 49.77 to 50.03 | 84.6 to 94.9 | 45.94 to 49.39 | 12, 23, 29, 21; 58, 65, 63, 66 | 52.9 to 56.1; 39.4 to 43.4 |
| ff sample 5 | e20af63, bench of edc805e | 2.93 | 88.66 to 91.03 | 49.84 to 50.24 | 82.4 to 95.4 | 46.05 to 50.47 | 18, 34, 11, 11; 70, 67, 71, 53 | 52.1 to 56.7; 40.1 to 45.1 |
| ff sample 6 | e20af63, bench of edc805e | 2.92 | 89.05 to 90.72 | 49.85 to 50.07 | 83.1 to 97.8 | 45.44 to 48.58 | 24, 17, 9, 17; 70, 74, 52, 57 | 52.2 to 54.6; 39.2 to 42.7 |
| ff sample 7 | e20af63, bench of edc805e | 2.84 | 89.54 to 90.95 | 49.71 to 50.04 | 85.6 to 94.1 | 45.36 to 46.63 | 16, 11, 16, 9; 66, 55, 64, 59 | 51.9 to 53.9; 38.2 to 39.7 |
| ff sample 8 | e20af63, bench of edc805e | 3.30 | 89.02 to 91.59 | 50.01 to 50.31 | 86.6 to 92.4 | 47.28 to 49.10 | 26, 20, 17, 19; 62, 64, 60, 71 | 54.2 to 56.0; 41.0 to 43.0 |
| ff_rc_high | e20af63 | 2.71 | 89.71 to 90.34 | 49.91 to 50.18 | 89.6 to 90.4 | 47.13 to 47.24 | 25, 25, 25, 25; 48, 47, 47, 48 | 65.2 to 65.8; 33.7 to 33.9 |
| ss_cold | e20af63 | 2.55 | 89.77 to 90.19 | 50.15 to 50.26 | 89.6 to 90.4 | 46.24 to 46.66 | 26, 26, 26, 26; 36, 36, 36, 36 | 67.5 to 67.8; 9.2 to 15.5 |
| ss_rc_low | e20af63 | 2.42 | 89.94 to 90.05 | 50.11 to 50.13 | 89.8 to 90.3 | 52.83 to 53.05 | 63, 63, 63, 63; 37, 37, 37, 37 | 55.7 to 55.8; 50.3 to 50.4 |
| ff_hot | e20af63 | 2.21 | 89.99 to 90.00 | 50.17 to 50.18 | 89.9 to 90.2 | 51.10 to 51.23 | 44, 44, 44, 44; 54, 54, 54, 54 | 54.8 to 54.9; 48.2 to 48.2 |

Every run passed the clock at every setting, the end settings included. The lowest end reading is 9.2 % at
code 63 in ss_cold, a narrow pulse that still swings rail to rail each cycle, so the margin there is small.
At ss_rc_low the bias block gives 16.5 uA, the trim's range shrinks to +2.8 / -2.6 % around code 32, and the
nominal run ends on code 63. Neither crossing has a mismatch row.

At tt, ss and ff every duty after trim lies within 49.61 to 50.74 % and every spacing within 88.03 to 91.59
deg. Every skew code lies two or more codes inside its ends (52 to 74 in the samples, 36 to 68 at the nominal
corners and crossings). Duty codes lie at 9 to 40 at tt and ff and at 28 to 57 at ss, except ss sample 2,
which ends Qb on code 63 (50.74 %) and Ib on code 60 with its untrimmed duty at 56.9 %, so the two-code
margin is not met at ss. A sample at tt took 2.0 to 2.8 CPU
minutes, at ss 1.5 to 2.1 (3.1 for sample 2 alone with its five steps), and at ff 2.6 to 3.3.

The monitor bench at tt on e20af63 (`signoff sim signoff/keaquad.toml monitor --corner tt --samples 0`) read
error_deg -0.417 to -0.059 deg, step_deg 0.371 and gain_mv_per_pct 37.77 in 50 runs and 4.40 CPU minutes.

## Levers not taken

- Source stepping alone (`gminsteps=0`) solved the operating point at tt in a third of the time, but failed
  at ff and ran for 10 minutes without an answer in sample 1 (the failure note “Source stepping for the
  ring-and-trim operating point”).
- `gminfactor`, `itl1` and `itl2` gave no faster operating point at tt. A larger `itl1` let plain Newton
  converge neither at tt unseeded nor at ff seeded from band 4.
- At ff an operating point seeded from one at the same band and vctrl converged in about 60 iterations. A
  session seeded again after the band probes could save about 15 s at ff, which was not done.
- Shorter probes: from 2 to 5 ns the divider input shows one edge in band 10 at tt.
- Waits below 5 ns and windows shorter than 8.75 ns were not tried. The readings still drift after a step,
  and at ff a window averages the cycle-to-cycle scatter.
- Fewer trim settings would change the search and its codes. The settings are now most of a sample's time.
