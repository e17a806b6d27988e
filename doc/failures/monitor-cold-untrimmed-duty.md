# Monitor reads up to 3.4 deg off at ss and -40 C

## What failed
The monitor bench at the crossing ss_cold (ss, 1.71 V, -40 C, resistor and capacitor high) read 3.39, 0.91 and
0.38 deg of error at -10, 0 and +10 deg of injected skew, against 1.5 deg. At zero skew the pairs read 1.22
(I-Q), 3.46 (Q-Ib), -0.43 (Ib-Qb) and 2.87 deg (Qb-I) off in chop 0, and the chop took out little of it. The
same bench met the row at the other three crossings, with 0.73 deg at most.

## Cause
The bench leaves every duty trim at code 32 at the corners, and at ss_cold that code turns the bench driver's
52.1 % into 55.7 % at the duty trim's output and 57.8 % on the spine. The mux outputs then carry 60.2 %, so in
a pair 90 deg apart the XNOR's pulse with both inputs low is only about 185 ps wide, and the slow XOR gate at
-40 C does not complete it. With the codes at their centres the raw XOR and XNOR averages read 92.2 deg for
I-Q and 92.1 deg for Q-Ib, where the spine phases were 90.0 deg apart. The mux and XOR read 0.30 to 0.32 deg
high for every pair at the same crossing when the spine phases carry 54.7 % (the mux bench with 90 deg
phases), so the error grows steeply with the pair's common duty.

The legs' common mode sat at 0.556 V, against 0.75 to 0.78 V at the other crossings, and at 0.550 V with the
duty trimmed (below), so it does not come from the duty. There the comparator had not decided 1.2 ns after
its clock with 1.1 mV and 2.9 mV at its inputs, so the threshold bisection ended on its first run in each
chop state (the note “Comparator slow at ss and -40 C”). The XOR does not complete its 310 ps pulses at ss
and -40 C: at the centre codes its outputs peaked at 1.57 and 1.63 V and averaged 0.741 and 0.697 V, against
0.855 V for full pulses, and the legs' minimum chop switches took another 0.1 V off (la 0.645 V). Switches
four times as wide pulled the XOR outputs down to 0.628 and 0.580 V, so the XOR's drive sets the low common
mode.

The calibration trims every duty before any spacing, so the bench was tried with the duty search of I and Q
at every corner (commit c2da31c). At ss_cold the search stopped on its second reading, at code 63, where
phase I has no edge. The bench picks its next code from the nominal duty step of 0.13 % a code, so the
6.8 % that it read at code 32 sent it to the end of the range. A sweep of I's duty code at ss_cold gave these
duties on the spine:

| Code | 32 | 40 | 41 | 42 | 43 | 44 | 45 | 48 | 52 | 56, 60, 63 |
|---|---|---|---|---|---|---|---|---|---|---|
| Duty (%) | 57.83 | 54.36 | 53.71 | 52.89 | 51.93 | 50.46 | 48.64 | 36.96 | 22.06 | no edge |

So the trim reaches 50 % near code 44, with steps of 0.65 to 1.8 % a code there against the plan's 0.2 %, it
falls steeply above code 45, and from code 56 up the skew trim's first loaded node never switches. This is the
failure W7 of the design review at ff with the resistor and capacitor high, now also at ss and -40 C.

With every duty code at 44 (a scratch copy of the bench, about 50.5 % on the spine) the errors were
+1.44, +1.69 and -0.46 deg at -10, 0 and +10 deg, so the row is still missed at 0 deg. The error on the mean
of the rising and falling spacing was 0.85 deg at most, and the rest is the split between rising and falling
edges: near code 44 the duty trim turns 0.4 % of extra duty at Q's source into 3.95 % on the spine, where
at ff_hot it gave 0.38 %, and the skew trim moves falling edges 1.16 times as far as rising ones.

The different offsets of the pairs (the I-Q search nulled 1.3 deg and the Q-Ib search 3.3 deg from 90 deg
of mean spacing) are not explained. The raw XOR averages of the two pairs agree within 0.12 deg.

## Fix
Not mended here, because the largest part of the cause is in the duty trim. Proposed:
- `kq_duty` passes the clock at every code and every crossing, with steps near the plan's 0.2 % around
  the code that trims the chain's 57.8 % at ss_cold to 50 %.
- The monitor bench then trims the duty of I and Q at every corner before the spacing searches, as the
  calibration does (commit c2da31c, taken out again in 51f2d25 until every duty code passes the clock).
- `kq_comp` decides within the window at a 0.55 V common mode at ss and -40 C, and its block bench adds
  that common mode.
- `kq_xor` drives full-swing 310 ps pulses into the legs at ss and -40 C, and the legs' chop switches are
  then sized so that la follows x there.

## Runs
`signoff sim bench/crossings.toml monitor --corner ss_cold --samples 0` on 86ad4c2
(build/runs/monitor_ss_cold) and on c2da31c (build/runs/monitor_ss_cold_dutyfirst),
`signoff sim bench/crossings_blocks.toml comp --corner ss_cold` (build/runs/comp_ss_cold), and scratch
decks outside the tree: the monitor deck of that run with the codes at their centres and a sweep of I's duty
code, the mux bench with the phases 90 deg apart, and a copy of the monitor bench with every duty code at
44 (bench/monitor.py of 51f2d25 with that one change), and the monitor deck with the XOR outputs and legs
saved over 40 ns, with the legs' switches as drawn and four times as wide.
