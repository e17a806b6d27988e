# Oscillator bench time at the fast corner

## What failed
The oscillator bench took 2.3, 2.0 and 6.5 minutes at tt, ss and ff in the CI run, against 4 at every
corner.

## Cause
The bench runs nine ngspice processes (probe, coarse, dense, their reruns, pushing and three start states)
over 131 runs at ff. Each process costs about 0.7 s to load, so the time is in the runs themselves. The
stored log of an earlier development run at ff gives the split.

| Part at ff | Runs | ngspice CPU (s) |
|---|---|---|
| Probe | 3 | 13 |
| Coarse sweep, every band at the window ends and presets, bands 0 and 15 at vss | 82 | 205 |
| Dense sweep and its rerun | 37 | 92 |
| Pushing | 3 | 7 |
| Start-up from three states | 6 | 47 |

Every run is 4 ns of start-up and 6 measured cycles at 50 steps a cycle, so all runs have about the same
number of points. What makes ff slow is the number of Newton iterations a point. With `rusage all` on three
coarse runs at ff (-40 °C), band 0 at vctrl = 0.6 V took 4.8 iterations a point, and bands 8 and 14 at the
same vctrl 11.6 and 11.5, with 50 and 85 rejected points. The slow bands switch in the large band
capacitors, so the cost follows the bands with b3 set and not the bench. KLU in place of Sparse gave the
same iterations and 3 % less time on these runs, which is within the load noise of the shared machine, so
the deck was left on Sparse.

A shorter start-up skip was measured on the stored waveforms of an ff run, by cutting each run's
measurement window to the same number of cycles after an earlier start.

| Skip (ns) | Covered range (MHz) | Smallest overlap (%) | Slowest at vss (MHz) | Kvco at 800 MHz (MHz/V) |
|---|---|---|---|---|
| 4.0 | 500.61 to 1967.75 | 10.43 | 495.67 | 546.9 |
| 3.0 | 500.62 to 1967.70 | 10.43 | 495.68 | 547.0 |
| 2.5 | 500.59 to 1967.70 | 10.43 | 495.68 | 547.2 |

At ff the figures barely move. At ss, however, the slowest points (300 MHz, about one period in 4 ns) move
by up to 600 ppm with any shorter skip, because they are not settled in the window that 4 ns leaves. The
skip would save about 10 % of each run, so it was left at 4 ns.

## Fix
None in this bench. The model bench's oscillator table probes for 12 and 24 ns, as this bench does,
instead of 20 and 40 ns.

## Run
The stored log and waveforms of an earlier development run of `signoff sim signoff/keaquad.toml osc
--corner ff`, re-measured with shorter skips, and a copy of three of its coarse runs with `rusage all` under
Sparse and KLU. The bench itself was not run again, as its code is unchanged.
