# Comparator did not decide in time at a low leg common mode

## What failed
In the monitor bench's mismatch sample 3 at the tt corner, a decision run ended 0.9 ns after the comparator clock with on at 1.271 V and op at 0.594 V, so the bench had no decision to read and the sample stopped. The legs sat at 0.759 and 0.754 V at the clock.

## Cause
The first comparator was a StrongARM with a regular-threshold input pair (6/0.3 um), so the input pair carried both the integration and the regeneration current. The leg common mode is half the supply less the overlap of the XOR and XNOR outputs, which was 0.75 to 0.88 V in the last decision run of each corner and sample of the monitor bench, and at 0.75 V the pair had little overdrive left. On the block bench at the tt corner the first comparator took 1.34 ns from the clock to out with 2 mV at its inputs at 0.75 V, and at 0.6 V it decided nothing within 1.5 ns even with 30 mV.

## Fix
The comparator is now a double-tail latch. A low-threshold input pair (nfet_01v8_lvt, 12/0.18 um) discharges di1 and di2, and these release a cross-coupled latch that has a clocked PMOS tail of its own, so the regeneration no longer depends on the input common mode. The hold devices (2/0.3 um) are weak, so the latch starts while di1 and di2 are still falling, and the input stage's tail (2/0.3 um) limits the discharge at a high common mode, so that di1 and di2 are still apart when the latch tail has turned on. The port list, the internal nodes on, op, q and qb, and their meaning are unchanged.

The block bench bisects the threshold to about 1 nV at a common mode of 0.65, 0.8 and 0.95 V and then times the decision at the threshold and 1 uV to 10 mV either side. The table gives the longest time from the clock to the split of on and op by half the supply, at 1 uV and at 10 mV from the threshold.

| Corner | 0.65 V, 1 uV (ps) | 0.65 V, 10 mV (ps) | 0.8 V, 1 uV (ps) | 0.8 V, 10 mV (ps) |
|---|---|---|---|---|
| tt | 701 | 424 | 475 | 249 |
| ss | 829 | 482 | 588 | 322 |
| ff | 617 | 382 | 350 | 191 |

The output follows 80 to 230 ps later through the SR latch. At ss and 0.65 V a decision 1 uV from the threshold ends about 30 ps inside the monitor bench's window. Within about 1 uV of the threshold a decision can still take longer than the monitor bench's 0.9 ns window (4, 14 and 0 of the 78 bisection runs at tt, ss and ff), but every one of them has decided before the clock falls 4 ns later. The logic clocks the comparator for two reference cycles and reads its output through two flops.

The threshold in eight mismatch samples at tt, bisected as on the block bench with the legs at 0.8 V, was 3.34, 0.90, -0.30, 12.21, 7.24, 5.99, -4.42 and 5.36 mV (mean 3.8 mV, standard deviation 5.1 mV). With hold devices of 1/0.15 um the same samples reached 16.1 mV, and a larger input pair (7.2 um2) brought the worst to 7.8 mV but slowed the decision near the threshold at ss and 0.65 V to 1.23 ns, so it was not kept. The duty search's chop window of 4 codes, about 37 mV at the legs, holds an offset of up to about 18 mV.

## Run
`bench/comp.sp` through `bench/blocks.toml` at the tt, ss and ff corners (regeneration_ps, decision_ps, window_misses, unresolved), the saved waveform of the failing run of tt sample 3 in the monitor bench, and the samples with ngspice on the tt deck that signoff wrote, with the kit's mismatch switched on and seeds 1 to 8.
