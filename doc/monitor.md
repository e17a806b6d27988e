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
readings, down to a bracket of 0.156 mV, and the two are averaged. The idle mux holds a and b low, so these
runs hold the phases too.

The step table times the rising and falling delay of the chains at every carry into bit 4, 5 or 6 and the
first carry into bit 3, on the cycles 3 and 4 after the start and at a 10 ps step. At the nominal corners the
four chains are alike, so each run sets one code on each chain (Q takes 16 and 112 for the fall-to-rise ratio),
and the table takes four runs.

| Row | Figure | Limit |
|---|---|---|
| monitor_error | error_deg at -10, 0 and +10 deg, tt, ss, ff | within +-1.5 deg |
| monitor_mismatch | error_deg at -10 and +10 deg, 8 samples at tt | within +-1.5 deg |
| trim_step | step_deg, largest step of the table | at most 0.6 deg |

## Where the searches start

Each run costs about the same, so the time is the number of runs. The searches start as follows:
- skew 0 at the centre code, and each other skew where the step table's delays put its null, moved from the
  null at skew 0 by the skew over the mean of the rising and falling delay
- a mismatch sample's first pair search where the I-Q spacing of its last duty reading puts the null, since
  a sample's untrimmed skew reached 8.5 deg
- the other pairs at the code nearest to the I-Q null, and the duty shift search where a skew of 1.8 deg a
  percent would put the null
- chop 1 at the chop 0 null moved by the mean chop shift of the earlier searches of the same pair or phase,
  else of the same kind, which a sample's offsets make up to 9 codes
- the first run of a kind from the other kind's leg offsets

The spacing gain is fitted to the plain I-Q readings of chop 0. Fitted to every chop 0 reading, as before, it
read 25.20 mV/deg in the CI run of ef2370f and 23.73 mV/deg in run 2 below with the same I-Q readings, because
the other pairs read with their own offsets and the duty shift readings moved with their codes. The I-Q fit
gives 24.67 mV/deg from the readings of either run.

## Settings tried and not kept

Each was run at tt on the CI run's netlist against the same reading with the kept settings.

| Setting | Change of a pair reading | Time saved | Kept |
|---|---|---|---|
| Device bypass | la - lb 0.74 mV, mean spacing 0.034 deg | 20 % a run | no |
| 40 ps time step in place of 20 ps | mean spacing 0.16 deg | 35 % a run | no |
| Average over one period | up to 2.9 mV (Ib-Qb) | 12 % a run | no |
| Reading after a code change in a paused run | 1.5 mV after correction | 35 % a run | no |
| Reading after a mux change in a paused run | 2.3 mV, the mux change kicks the legs | 30 % a run | no |
| Operating point from gmin stepping (noopiter) | none, to every digit | 100 iterations a run | yes |
| Threshold runs with the phases held | none, 1 uV at the clock | a quarter of a threshold run | yes |

Tolerances kept for any setting are 0.3 mV of reading (0.012 deg) and 0.05 deg of spacing. KLU stays, as in
the earlier comparison with Sparse. A met `stop when` condition prints a doAnalyses line of its own, so that
line is not taken as a failure, and a transient that gives up still fails on its timestep and aborted lines.

## Model extraction

The model bench's monitor extraction (`bench/monitor_extraction.py`) takes the same readings at code 64: I-Q
at +-2 deg and I at +-1 % in chop 0 for the gains, every pair and phase in both chop states, and the threshold
at the common mode of the gain readings. Its threshold bracket is 0.625 mV. It shares the chain's threshold
bisection, held phases, gmin start and leg starts.

## Runs

Every run below is `signoff sim signoff/keaquad.toml monitor --corner C --samples 0` in the main tree, or for a
sample `bench/monitor.py` run alone with a sample run's environment and header (seed 1, the CI run's netlist).
The machine was shared with other benches, at a load of 5 to 7. CPU is the bench's own figure cpu_min.

| Run | Commit | Corner | Runs | CPU (min) | Wall (s) | Errors (deg) | Step (deg) |
|---|---|---|---|---|---|---|---|
| CI run | ef2370f | tt | 73 | 14.98 | | -0.208, -0.391, -0.565 | 0.3707 |
| CI run | ef2370f | ss | 73 | 14.09 | | +0.274, +0.013, -0.270 | 0.519 |
| CI run | ef2370f | ff | 72 | 21.28 | | +0.214, -0.313, -0.053 | 0.263 |
| CI run | ef2370f | sample 1 | 53 | 8.24 | | +0.348, +1.026 | |
| 1 | 86873fa | tt | 61 | 10.19 | 618 | -0.208, -0.391, -0.565 | 0.3707 |
| 2 | 97fc071 | tt | 56 | 8.94 | 540 | -0.208, -0.391, -0.565 | 0.3707 |
| 3 | 97fc071 | sample 1 | 46 | 6.46 | 389 | +0.348, +1.026 | |
