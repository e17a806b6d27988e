# Oscillator bench slow at the fast corner

## What failed
The oscillator bench took 7.9 minutes at ff in CI against 2.5 at tt. With eight or more vctrl points in
the bands near 600 to 800 MHz it took 6.4 minutes at ff, over the 6 minutes a corner that it is allowed.

## Cause
Each run at ff costs about twice the CPU of the same run at tt. With `rusage all` on one run (band 7,
vctrl 0.6 V, the same stop time and step), ngspice needed the following.

| Models, temperature | Newton iterations | Accepted points | Rejected points | CPU (s) |
|---|---|---|---|---|
| tt, 27 °C | 2278 | 522 | 0 | 1.16 |
| tt, -40 °C | 2445 | 523 | 2 | 1.08 |
| ff, 27 °C | 2501 | 526 | 14 | 0.99 |
| ff, -40 °C | 6892 | 612 | 58 | 2.93 |

Only the fast models at -40 °C need about 11 iterations a point. Looser vntol and abstol, a larger gmin,
rshunt, a smaller chgtol and a looser reltol each left the count within 5 %, and gear integration was
slower, so the solver settings were left alone. The bench also spent time on points it did not need: a
12-point grid where the presets fell between the grid points, all sixteen bands at vctrl = vss, and
20 ns probes of a ring that settles in 4 ns.

## Fix
Each hold preset takes the place of the nearest point of a 9-point grid, so the bands near 600 to
800 MHz get 9 points at every corner. Only bands 0 and 15 are run at vctrl = vss, and the probes are
12 ns (band 0) and 24 ns (band 15) long. The other bands keep the window ends and the three presets.
The bench then took 4.8 and 5.1 minutes at ff in two runs on the shared machine, and 2.1 at tt.

## Run
`signoff sim signoff/keaquad.toml osc --corner ff` before and after the change, and the `rusage` runs of
one deck above at each model and temperature.
