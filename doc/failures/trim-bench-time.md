# Ring-and-trim bench over its time

## What failed
The ring-and-trim bench took 6.4 to 6.9 minutes a corner and 5.7 to 7.7 minutes a mismatch sample in
the CI run, against 6. A development run of the same code took 5.2 minutes at tt (5.0 of CPU) for four
10 ns probes and three trim settings, about 92 ns of simulated time.

## Cause
With `rusage all` on a 10 ns probe of the session's deck (4777 equations), the transient took 506 time
points at 4.7 iterations a point, three quarters of it in device evaluation. Its operating point took
about 3400 iterations more, since Newton and dynamic gmin stepping fail there and true gmin stepping
solves it. The tt run also measured one setting twice, because the skew codes of the first step did not
move with an untrimmed spread below half a code. The probes ran 10 ns, where the period is settled
within 0.05 % from the second cycle.

## Fix
- The deck uses KLU, which gave the same edges as the default solver to 0.001 deg and 0.001 % and cut the
  transient by about a third.
- The probes run 7 ns and measure from 2 ns.
- A first step whose codes do not move is not measured again.

The bench then took 3.2, 3.2 and 3.3 to 4.5 minutes of CPU at tt, ss and ff, and 3.6 minutes for one
mismatch sample at tt (seed 3, five trim settings), against 5.0 and 8.0 minutes at tt and ff before. At
tt the codes came out as before, and the ends of the trimmed spacing and duty ranges moved by 0.02 deg
and 0.01 %. At ff the trimmed spacing read 89.80 to 90.21 deg against 89.51 to 90.22, and the untrimmed
spacing 89.87 to 90.08 deg against 89.28 to 91.09. In both ff runs the spacing of I and Q scatters by
0.35 to 0.6 deg rms from cycle to cycle, so the ff figures move by tenths of a degree with any change
of the run.

## Levers not taken
- Device bypass stopped the ring after 5 ns and left the phases without edges.
- Node sets of every node of the plain operating point brought the operating point at tt from about
  3400 iterations to 26, at other bands and control voltages too. The tt run took 2.2 minutes against
  3.2, with the same untrimmed figures to the last digit, and each probe at ss took half as long.
  At ff every operating point still took gmin stepping, so they saved nothing there, and that run's
  search ended at a trimmed spacing of 88.68 to 91.19 deg with skew codes of 84 to 86, against 89.80 to
  90.21 deg and 73 to 78 without them. Node sets of the bias, the oscillator, the chains, the mux or the
  divider alone did not help at tt.
- The waits after a code step were kept. The outputs settle within about 3 ns of a step, but the
  spacing drifts by up to 0.9 deg over the first 20 ns of a mismatch sample.

## Run
`signoff sim signoff/keaquad.toml ringtrim --corner tt|ss|ff --samples 0` before and after each change,
one mismatch sample run alone with the sample's header, and copies of the session's deck run alone with
`rusage all` under Sparse, KLU and bypass and with node sets.
