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
