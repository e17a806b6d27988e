# Model bench time

## What failed
The model bench took 14.5, 13.7 and 20.1 minutes at tt, ss and ff in the CI run, against 12.

## Cause
The bench prints the CPU of each of its steps. Run on its own at ff, the unchanged bench took 13.5 minutes
of CPU in these steps.

| Step | CPU at ff (min) |
|---|---|
| Oscillator table: probe, 96 coarse and 38 fine runs | 4.78 |
| Monitor readings: leg relaxation, 8 threshold runs, 33 settle runs | 3.73 |
| PFD and pump at seven phase errors, loop delay, divider | 2.39 |
| Trim tables (13 chains, 11.75 ns) and ring with trims (30 ns) | 2.05 |
| Cold start of the model with kq_ctrl | 0.36 |
| Support, bias start, pump currents | 0.21 |

The oscillator table costs what the oscillator bench's sweep costs, for the same reason (11 Newton
iterations a point at ff in the slower bands). The monitor readings are the monitor bench's runs. The
probe ran 20 and 40 ns where the oscillator bench needs 12 and 24. The trim chains settle within the two
periods left out, so six measured cycles repeat the same edges: on a stored ss run, duty and delay from
three cycles differ from six by at most 0.004 % and 0.03 ps. The ring with trims is still settling at
30 ns (its Q offset moves 0.2 deg between the windows 14 to 24 ns and 20 to 30 ns), so it was left alone.

## Fix
- The probe runs 12 and 24 ns, as in the oscillator bench.
- The trim tables measure three cycles.
- The monitor readings use KLU and start each pair or phase from its own earlier runs (monitor bench
  time note).

## Result
The load on the shared machine rose from about 9 to 13 between the two ff runs, so the unchanged PFD step
took 1.59 times its CPU in the second run. The changed steps are compared by their work as well.

| Step at ff | Before | After |
|---|---|---|
| Probe (ngspice CPU) | 19.1 s | 12.6 s |
| Trim tables, simulated time | 11.75 ns | 8.0 ns |
| Monitor readings: runs, Newton iterations | 42, 76021 | 36, 63776 |
| PFD step, unchanged (min) | 2.39 | 3.80 |
| Whole bench (CPU min) | 13.52 | 16.54 |

Bandwidth, phase margin, settle, calibrated spacing and calibrated duty are the same to every printed digit
(2.716 to 2.735 MHz, 61.26 to 61.35 deg, 34.30 us, 88.58 to 93.56 deg, 50.81 to 53.02 %). The probe moves
the sweep's time steps a little, so the lock-point gain at N = 7 moves from 448.6 to 448.4 MHz/V and the
largest spur from -67.526 to -67.525 dBc. The monitor pair errors in chop 1 move by at most 0.003 deg. The
cuts are small next to the 12 minutes aimed at, which the oscillator table and the PFD step (pump
transients, outside this bench's own code) keep out of reach at ff.

At tt the bench took 11.6 minutes of CPU after the changes, with the load near 5, and its bandwidth
(3.18 to 3.20 MHz), phase margin (65.2 deg), settle (35.2 us), calibrated spacing (88.19 to 91.74 deg) and
calibrated duty (52.05 to 53.29 %) are those of the CI run. The unchanged bench was not run at tt apart
from CI.

## Run
`signoff sim signoff/keaquad.toml model --corner ff` before and after, and `--corner tt` after. The trim windows were compared on the
trims run of an earlier development run at ss.

## Second round
The bench took 17.6 minutes of CPU at tt before this round (commit 69de90b), against 12. Its laps were
the oscillator sweep 2.79, the PFD and pump transfer with its delays 5.65, the trims and ring 2.65 and
the monitor extraction 5.69 minutes. The PFD and pump deck carried a second bias and pump through every
transient for two operating points, ran the reference up to a reference period late to meet fb, and the
loop figures left out the capacitance on vctrl, whose run had to be added.

The PFD and pump runs now hold the DC pump only in their short first run, run on KLU, and start the
divider's clock late instead of the reference. The trims and the ring run on KLU, and the oscillator sweep
uses device bypass and the short start-up of `osc.sweep`, each within the tolerances in the notes “Block models”.
A shorter ring run, a 10 ps step or one cycle less of the PFD and pump runs each moved a figure past its
tolerance and were not taken. At the same load the transfer costs about 40 % less and the sweep about a
third less, but the one-run capacitance measurement adds 1.5 minutes, and on a machine loaded to 5 to 8
the bench took 25.0, 23.5 and 23.1 minutes at tt, ss and ff, of which 12.9, 12.7 and 12.1 outside the
monitor extraction and the cold start. The bench is still over its time.
