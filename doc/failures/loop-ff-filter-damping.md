# Slow entry into the lock band at ff

## What failed
At ff the transistor loop undershoots the 0.2 ns step by 23.5 ps and stays beyond 20 ps until about 0.30 us
after the step, so the loop deck runs to 0.536 us where tt and ss end at 0.336 us. The five cycles of deck
after each missed look cost 2 to 2.5 minutes on a loaded machine, and the ff loop bench stays above its
time budget of 30 minutes.

## Cause
The filter's resistor (res_high_po) and main capacitor (cap_mim_m3_1) follow the kit's resistor and
capacitor corners, which the gain code does not track. The model's block runs at ff give R = 6.41 kOhm and
C = 35.6 pF, against 7.66 kOhm and 40.1 pF at tt, so the filter's zero moves from 518 to 697 kHz. The gain
code is picked from the chord gain between the presets, which lies 18 % below the local slope at the tt
lock point and 6 % below it at ff, so the loop constant with the local slope is 2955 A Hz/V at tt and
2659 at ff. With the measured R, C and C3, the loop design equations put the crossover at 3.44 MHz at tt
and 2.68 MHz at ff, 6.6 and 3.8 times the zero, while the phase margin stays at 61 and 62 deg. The
closed-loop pole next to the zero then carries a larger share of the step at ff, and its slow tail is the
undershoot.

The real-number model reproduces the undershoot from those block runs, and the filter accounts for most
of it. We reran the model's step response at ff with one parameter at a time taken from the tt run:

| Parameter from tt | Model undershoot (ps) | Model lock in 20 ps (us after the step) |
|---|---|---|
| none (ff as run) | 22.1 | 0.449 |
| filter R | 16.3 | 0.279 |
| filter C | 19.5 | 0.289 |
| filter R and C | 14.2 | 0.279 |
| C3 and vctrl load | 22.5 | 0.459 |
| pump offset | 21.0 | 0.439 |
| pump gain | 22.4 | 0.459 |
| PFD reset, PFD and divider delays | 22.1 | 0.449 |
| pump mismatch | 22.0 | 0.449 |

The undershoot is the largest error past zero. In the ff model it peaks near 0.2 us after the step and
recovers only over the next few hundred ns towards the pump offset's +6.7 ps on the step's side, so an
undershoot just past 20 ps holds the error outside the band for about 0.1 us.

## Fix
Not fixed here, since it lies in the filter and the gain code, not in the bench. The ratio of crossover to
zero could be held by a gain code that also takes out the filter's measured R and C (a larger code at ff),
or by a filter resistor with a smaller corner spread. Either moves the loop's figures at every corner and
needs the loop design note's equations rechecked.

## Run
Loop bench at ff, commit 99caca8, and at tt, commit 99caca8: the model's parameter files of both runs
(`model_step/pump_x1.000000/params.txt` in the run folders). Each row of the table is one run of
`stepresponse.model_step` with the ff file, one entry replaced by its tt value, the ff band, gain code,
preset and offset, and 80 reference cycles.
