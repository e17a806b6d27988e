# Monitor bench time at the floor of its runs

## What failed
In the CI run of f5c6e36 the monitor bench took 10.2, 8.2 and 11.0 minutes at tt, ss and ff and 5.5 to 6.5
minutes a mismatch sample, against 10 and 6 in the plan, and this pass aimed at 8 and 4.5. The one cut that
kept every figure takes 4 threshold runs off each corner and sample, about 10 s of each, so the bench stays
close to those figures.

## Cause
The monitor bench notes give the split of the runs at tt and in sample 1. Readings of 6.47 ns are 76 % of
the wall time at tt and 85 % of the iterations in sample 1, the step table 13 % at tt, and the threshold
bisection 9 %. Every run also pays about 1.1 s for the `reset` that expands the kit's subcircuits again.

The readings were already close to their floor:
- At ss and ff every search read only the two codes around its null, and at tt two searches read a third.
- A reading is one run whenever its legs start close enough, and only the first reading of each kind took
  a second run at the corners.
- The runs that a sample adds are starts with nothing to go on yet (the centre code of a duty search, the
  first pair search, the first chop 1 search of each kind).

Cuts that keep the method cannot take much more. The times left need a change of the method itself, such
as a reading without the `reset` or a first run of a search that only places it, each of which moves the
readings and needs its own tolerance runs at every corner and sample. A shorter settling window moves them
too far (below).

## Fix
- The threshold bisection runs an end of its bracket only when no decision inside fell on that side. A
  bench takes 11 threshold runs where it took 15 (12 when a threshold lies in an outer step of its
  bracket), with the same bracket and every figure the same. The model bench's monitor extraction shares it
  and takes 7 to 9 where it took 11 at its 0.625 mV bracket, which was not run here.

Tried and dropped:
- The duty gain's second reading expected the first one's duty error. Its first run at tt came 27 mV from
  settled where it came 41 mV, still over the 25 mV a reading stands at, so it saved no run.
- The duty gain's second reading started from the pair readings' duty. At tt it stood at 18 mV of residual
  and moved by 0.64 mV against its settled value, beyond the 0.3 mV a reading is held to.
- A sample's first pair reading started its legs from the spacing of the last duty reading, as the search's
  start does. Its first run in sample 1 came 25 mV from settled where it came 146 mV, but it still took a
  second run, because the share of the residual that loads the gates is not known before a pair reading
  has two runs, and gain_mv_per_deg moved by 0.23 %.
- abstol at 1e-10 in place of 1e-12 saved 1.5 % of the iterations of a reading and moved it by 0.034 mV.
- A settling window of 2.5 periods in place of 3 saved 10 % of the iterations of a reading and moved
  readings by 1.7 to 3.6 mV at tt and 1.1 to 2.8 mV at ss, and the Qb-I spacing by 0.21 deg at tt, so
  the first pulses of the chains still reach that window.
- A sample's first chop 1 pair reading started from the duty readings' change between chop states. In the
  log of sample 1 that change was 6 and 12 mV on the two legs, while the pair legs moved by 34 and 43 mV, so
  the start would have been no better. This was read from the log, not run.

## Run
Runs 12 to 22 in the monitor bench notes: `signoff sim signoff/keaquad.toml monitor --corner C -j 1
--samples 0`, and the samples as `bench/monitor.py` alone with a sample's header.
