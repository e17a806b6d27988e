# D2S duty far from 50 %

## What failed
The first D2S, a five-transistor amplifier (input 4/0.3) followed by one inverter, gave 58 to 67 % duty
at ss over band 0, and its input pair loaded each ring node with about 10 fF.

## Cause
The amplifier output swings from near vdd down to the tail node only, so the inverter threshold sits
below the middle of the swing, and its pull-up and pull-down slew differently. The wide, long input
pair also slowed the ring by about 15 %.

## Fix
The D2S is now a pair of 2/0.15 devices with diode loads, mirrored into a push-pull node that swings rail
to rail. The pull-down passes one mirror more than the pull-up, so its last mirror is 1.25 times wide.
The duty is 49.5 to 50 % from 550 to 900 MHz at tt. The smaller pair raised the top band at ss from 832
to 960 MHz.

## Run
Oscillator sweep at ss, band 0 at vctrl 0, 0.6, 1.0 and 1.31 V, and at tt, bands 0 and 6.
