# Monitor legs slower than the logic's waits

## What failed
The legs relaxed with a time constant of 58.5 ns at the tt corner and 78.3 ns at ss, against the 50 and 66 ns that the logic's calibration waits are sized for. At ss each decision was therefore taken after about 15 % fewer time constants than its wait intends, so a search step left more of the previous code in the leg difference.

## Cause
The main resistor (res_high_po, 0.35 x 100 um) and the two capacitors were sized for 50 ns from their nominal values. The measured pole also carries the resistor's body capacitance, the wire loads and the comparator's input. These parts were not measured apart.

## Fix
The main resistor of each leg is now 0.35 x 83 um. The capacitors and the second section (20 kOhm, 150 fF) are unchanged, so the comparator kick and the ripple after the second section see the same filter. The ripple should rise by the ratio of the time constants, about 17 %, and this was not measured.

| Corner | Before (ns) | After (ns) |
|---|---|---|
| tt | 58.5 | 49.9 |
| ss | 78.3 | 66.6 |
| ff | not run | 37.2 |

## Run
`bench/comp.sp` through `bench/blocks.toml` at each corner (leg_tau_ns, read at 10 and 20 ns as the monitor bench reads it), and `signoff sim signoff/keaquad.toml monitor --corner tt` (leg_tau_ns 49.95). The settled pole read at 50 and 150 ns (leg_tau_late_ns) is 49.6, 65.5 and 37.0 ns.
