# Gain code two steps high after a short park

## What failed
The first cold start around the core model at tt and N = 8 chose band 5 and gain code 9, where the
oscillator's secant between the two gain presets (466 MHz/V) calls for code 7. The loop gain came out about
17 % above its target.

## Cause
Each gain count started 0.5 us after the preset changed. The hold path (4.97 kOhm from the hold block bench)
settles vctrl with a time constant of about 0.35 us in the model, so the count at the high preset started
55 mV short of it, and the one at the low preset 29 mV above it. The count difference read 13 instead of
about 14.4. The logic also took the presets as 0.4 V apart, while the hold bench puts them 0.388 V apart.

## Fix
Each park before a gain count now lasts 1.5 us (150 reference cycles), which leaves about 5 mV at the start
of the high count, and the loop target is scaled to the measured preset spacing (7941 instead of 8192). The
park before the band search stays at 0.5 us, since a 32-cycle count resolves only 3 %. Code 7 is now chosen
at N = 8, and the cold start takes 35.8 us instead of 33.7 us.

## Run
`bench/logic.py`, cold start at tt and N = 8, with vctrl printed at the start and end of each count.
