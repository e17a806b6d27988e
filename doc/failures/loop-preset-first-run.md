# First pre-run off by 350 to 840 ppm

## What failed
In the CI run of ef2370f the first whole-core pre-run of the loop bench read the divided clock -407, -839
and -354 ppm off at tt, ss and ff, against the 100 ppm that the preset is held to. Every corner needed a
second pre-run of about 5 minutes.

## Cause
Two differences between the oscillator runs that place the preset and the whole core:
- The oscillator runs took ngspice's default step cap of 20 ps, while the loop deck caps its step at
  25 ps. With trap the ring's frequency follows the cap. The CI run's oscillator deck at the second
  pre-run's vctrl read 409, 260 and 583 ppm faster at tt, ss and ff with the 20 ps cap than with 25 ps.
- The oscillator runs load the ring with the duty trims and the divider only. The core also hangs the skew
  trims, the spine buffers into 150 fF and the parked monitor on the four phases. Without them the deck
  at 25 ps still read +98, +529 and -189 ppm against the core's second pre-run at the same vctrl, and with
  them +28, +16 and +56 ppm.

## Fix
Every oscillator run now uses the loop deck's step cap and minbreak. The preset is placed by the three
tuning runs as before, and then one run with the skew trims, spine buffers, spine loads and monitor at
that estimate moves it by the offset it reads over the local slope. A deck with those loads takes about
four times as long as one without them, so only this one run carries them.

## Run
The deck variants ran in plain ngspice in a scratch folder, from the CI run's oscillator decks at 0.94997,
0.97116 and 1.05274 V (the second pre-run's vctrl at tt, ss and ff), 72 ns each, measured by a line
through the ring's edges from 48 ns on, as the pre-run measures. The loop bench runs with the fix are
listed in the loop notes.
