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

The bench then took 3.2, 3.2 and 3.3 minutes of CPU at tt, ss and ff, and 3.6 minutes for one mismatch
sample at tt (seed 3, five trim settings). At tt the codes came out as before, and the ends of the
trimmed spacing and duty ranges moved by 0.02 deg and 0.01 %.

## Levers not taken
- Device bypass stopped the ring after 5 ns and left the phases without edges.
- Node sets of every node of the plain operating point brought the operating point at tt from about
  3400 iterations to 26, at other bands and control voltages too, and halved each probe at tt and ss.
  At ff every operating point still took gmin stepping, and the run started in another state: the
  untrimmed spacing read 89.17 to 90.95 deg against 89.87 to 90.08, the edges of the trim run wandered by
  up to 1.5 deg from cycle to cycle, and the trimmed skew codes came out 84 to 86 against 73 to 78. Node
  sets of the bias, the oscillator, the chains, the mux or the divider alone did not help at tt.
- The waits after a code step were kept. The outputs settle within about 3 ns of a step, but the
  spacing drifts by up to 0.9 deg over the first 20 ns of a mismatch sample.

## Run
`signoff sim signoff/keaquad.toml ringtrim --corner tt|ss|ff --samples 0` before and after each change,
one mismatch sample run alone with the sample's header, and copies of the session's deck run alone with
`rusage all` under Sparse, KLU and bypass and with node sets.
