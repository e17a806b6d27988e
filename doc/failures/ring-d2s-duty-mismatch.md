# D2S duty spread under mismatch

## What failed
In the ring-and-trim bench's eight mismatch samples at tt the untrimmed duty spread from 34.7 to 58.1 %,
beyond the duty trim's range, so four samples ended at 44.7 to 54.8 % after trim and a fifth stopped with
an output that missed edges after a code step.

## Cause
The converter bench runs the ring at 800 MHz with the four converters, their taps and the four phase
chains at the centre codes, and reads the duty at each stage. In its eight samples at tt the ring's
differential duty stayed between 49.7 and 50.6 %, the converter outputs read 44.1 to 52.6 %, and the phase
outputs read 36.9 to 56.8 %. Most of the spread came from the duty trim (see "Duty trim mirrors set the
duty spread"), and the converter gave the rest.

In the converter the sum node sets the duty. Its mirrors carry at most the 40 uA tail into roughly
10 fF, so the node slews slowly and turns every small current error and every difference in shape between
the ring's nodes into duty. Mirrors four times larger in area (l=0.3) gave 45.6 to 53.7 % at the converter
outputs, and an input pair sixteen times larger, which also slowed the ring to 650 MHz, gave 43.0 to
56.0 %. The device areas are not the lever. The slope of the sum node is.

## Fix
The tail now carries 80 uA (w=16), and the pfet loads and mirrors (w=4) and the nfet mirror (w=2) are
twice as wide. The last nfet mirror is 1.45 times its diode (w=2.9), which centres the converter at
49.7 % at 800 MHz. A tail three times the first one gave 47.5 to 49.7 % against 47.0 to 49.9 % for twice,
so we kept twice. The input pair is unchanged, so the ring sees the same gates, and the bench's frequency
moved from 800.9 to 800.1 MHz.

With the duty trim's fix as well, the converter outputs read 47.9 to 50.8 % and the phase outputs at
code 32 read 48.4 to 53.4 % in the eight samples. The four converters draw 602 uA at tt against 355 uA
before, about 0.45 mW more.

In the ring-and-trim bench's eight samples at tt the untrimmed duty spread from 46.4 to 53.7 %, the
duty after trim read 49.82 to 50.23 % and the spacing 89.46 to 90.50 deg. At ss the duty codes stopped at
63 with the duty at 51.07 to 51.11 %, still falling at fixed codes. That was the duty DAC's kick on the
shared bias line (see "Duty DAC kicks the shared bias line"), not a lack of range.

With the DAC steering its current, the ring-and-trim bench reads as follows.

| Corner | Untrimmed duty (%) | Duty after trim (%) | Duty codes | Spacing (deg) |
|---|---|---|---|---|
| tt | 50.54 to 50.64 | 50.10 | 36 | 90.00 |
| tt, eight samples | 47.02 to 52.60 | 49.90 to 50.28 | 5 to 52 | 89.55 to 90.61 |
| ss | 53.43 to 53.76 | 50.02 to 50.04 | 59 | 89.97 to 90.05 |
| ff | 49.72 to 49.87 | 49.71 to 49.83 | 31 | 89.80 to 90.26 |

The samples' untrimmed spread differs from the earlier run. We take it to come from the mismatch that
the added DAC devices draw, and did not check it further. At code 32 the chain still reads about 3 %
higher at ss than at tt, mostly from the duty trim (55.8 % at ss against 51.6 % at tt with a 50 % input in
its own bench), so ss ends four codes from the top. Centring the trim across corners is still open.

## Run
`bench/d2s.sp` at tt, nominal and eight mismatch samples, for each step above. The ring-and-trim bench at
tt with its eight samples, and at ss and ff (nominal), before and after the DAC change.
