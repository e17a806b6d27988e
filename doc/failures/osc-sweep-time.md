# Oscillator bench over its time at the fast corner

## What failed
The oscillator bench took 7.9 minutes at ff in the CI run, against 5 minutes a corner. A development run
of the same code took 7.0 minutes at ff (6.5 minutes of CPU), 2.6 at ss and 5.1 at tt (2.8 of CPU) on
the loaded machine.

## Cause
The time is in the sweeps' runs. The bench now prints the time points and Newton iterations of each
ngspice process, and the split at ff, before and after the fix below, was as follows.

| Part at ff | Runs | ngspice CPU before (s) | After (s) | Iterations a point, after |
|---|---|---|---|---|
| Probe | 3 | 16 | 11 | 12.6 |
| Coarse sweep | 82 | 207 | 118 | 8.3 |
| Dense sweep | 36 | 104 | 55 | 9.8 |
| Pushing, and the bypass check after | 3, 1 | 8 | 10 | 10.1 |
| Start-up from three states | 6 | 53 | 29 | 13.7 to 14.5 |

About three quarters of each run is the evaluation of the kit's devices. At ff (-40 °C) every band with a
switch on needs 8.6 to 9.8 iterations a point against 4.5 for band 0, so the iterations follow the
design and not the deck. KLU left the iterations and the figures unchanged and gave no clear gain on
676 equations. Device bypass (`.option bypass=1`) halved the device load time of the runs, moved
frequencies by up to 0.03 %, but moved the duty by up to 0.1 % and the D2S power by up to 1 %. The
period after a kick is within 0.03 % of its final value from the second cycle on, so the 4 ns left
out of every run was mostly spent on the fast bands.

## Fix
- The probe, the coarse and dense sweeps and the start-up runs use device bypass. The pushing runs,
  which give the duty and the power, do not.
- The 800 MHz point is run once more with bypass, and the bench fails if the two frequencies part by
  more than 0.1 % (`bypass_error_pct` is printed).
- A sweep run leaves out two guessed periods, at least 2 ns and at most the former 4 ns.

Against the old code at each corner, the 118 (tt, ff) and 106 (ss) frequencies of the table agree
within 0.028, 0.046 and 0.066 % at tt, ss and ff. The covered range and the slowest band at vss moved
by 0.03 % at most, and the overlaps by 0.03 points at tt and ff.

At ss the smallest overlap reads 26.03 % against 20.59 %. Band 0's segment from 0.689 to 0.760 V has a
slope of 561.4 MHz/V against a floor of 561.0 (0.7 times the secant), where the old code read 560.1
against 560.6. A 0.03 % move of one point thus credits or drops the segment, and the lowest credited
frequency of band 0 moves from 748.0 to 707.7 MHz. The same cliff moves the printed gain at the window's
low end from 877.6 to 561.8 MHz/V. Both readings meet the 8 % limit with wide margin, and the
measurement's own period noise is of the same 0.03 %.

The bench took 3.8, 1.6 and 2.3 minutes at ff, ss and tt (3.7, 1.6 and 2.2 minutes of CPU).

## Run
`signoff sim signoff/keaquad.toml osc --corner tt|ss|ff --samples 0` with the old code (a clone of
1f413ec) and the new, compared table by table, and `rusage all` on copies of the decks with and without
KLU and bypass.
