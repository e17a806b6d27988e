# Fastest bands overlap too little at ff

## What failed
Once the oscillator bench credited only the part of each band whose local gain stays within 0.7 to 1.4
of the secant between the 4/9 and 6/9 vdd presets, bands 0/1 overlapped by 6.26 % and bands 1/2 by
7.44 % at ff, below the 8 % of band_overlap. The smallest overlap was 8.73 % at tt (bands 2/3) and
17.25 % at ss.

## Cause
The always-on tail (8/0.3, gate at vdd) carried most of the cell current, so vctrl moved band 0 by only
19 % across its credited window at ff (1675.6 to 1996.7 MHz, 0.84 to 1.26 V). The binary ladder puts its
largest relative step between the two fastest bands, 12 % at ff. The overlap of a pair is roughly the
window ratio over the step, less one, which left about 6 %.

A fixed capacitance on each node with a smaller unit lowers that step, but it also lowers the top of
band 0. We estimated it from the measured band frequencies and did not simulate it. For 10 % at ff
the fixed part has to be about 1.6 units, which takes the credited top at ss from 1081 to about
850 MHz and leaves band 15 at ff near 575 MHz, so both range rows would be close to their limits.

## What was tried
A screening bench ran bands 0, 1, 2 and 15 with the oscillator bench's grid, presets and credit rule,
and gave the same 6.26 % and 7.44 % as the oscillator bench on the old ring at ff. The always-on tail
was narrowed in both stages, with the triode tail left at 16/0.3.

| Always-on tail | Corner | Overlap 0/1, 1/2 (%) | Band 15 at vss (MHz) | Band 0 at vss (MHz) | Band 0 at window top (MHz) |
|---|---|---|---|---|---|
| 8/0.3, 4 fingers (old) | ff | 6.26, 7.44 | 534.0 | | 2068.2 |
| 4/0.3, 2 fingers | tt | 76.90, 90.71 | 123.7 | | 1461.3 |
| 4/0.3, 2 fingers | ff | 42.21, 37.63 | 285.0 | | 1980.9 |
| 6/0.3, 3 fingers | tt | 16.10, 19.83 | 266.8 | | 1511.5 |
| 6/0.3, 3 fingers | ff | 16.05, 17.81 | 449.3 | | 2029.2 |
| 7/0.3, 4 fingers | tt | 14.65, 12.77 | 306.0 | 1027.7 | 1531.9 |
| 7/0.3, 4 fingers | ss | 20.62, 26.01 | 180.4 | 678.8 | 1119.4 |
| 7/0.3, 4 fingers | ff | 10.43, 11.83 | 495.7 | 1490.1 | 2048.7 |

A wider triode tail (24/0.3, 6 fingers, with the old always-on tail) was also screened, as it keeps the
frequency at vss. It bends the top of each curve further, so at ff the credited window of band 0 shrank
to 0.945 to 1.26 V and the overlaps fell to 0.76 % and 1.68 % (12.49 % and 15.23 % at tt, 19.11 % and
24.13 % at ss).

At ss the 4/0.3 and 6/0.3 tails stopped the screen at its first probe, a 12 ns run of band 0 at vctrl = vss,
which gave 2 and 4 rising edges where 5 are needed. The oscillator bench starts with the same probe, so
band 0 at vss has to stay above roughly 650 MHz at ss, where the old ring ran it at 761.7 MHz. This
floor limits how far the always-on tail can shrink.

## Fix
The always-on tail is 7/0.3 with 4 fingers in both stages. The oscillator bench on the new ring gave the
following.

| Figure | tt | ss | ff |
|---|---|---|---|
| Covered range (MHz) | 333.6 to 1454.3 | 202.5 to 1054.3 | 500.6 to 1967.8 |
| Smallest overlap (%) | 12.77 | 20.62 | 10.43 |
| Lowest band at vss (MHz) | 306.0 | 180.5 | 495.7 |
| Oscillator gain at 800 MHz (MHz/V) | 727.7 (was 569.4) | 879.3 (was 731.3) | 546.9 (was 435.2) |
| Pushing at 800 MHz (MHz/V) | 765.0 (was 746.9) | 816.4 (was 767.5) | 664.5 (was 662.2) |
| Ring power at 800 MHz (mW) | 2.544 (was 2.634) | 1.814 (was 1.968) | 3.546 (was 3.673) |
| Band 0 at vctrl = vdd - 0.4 V, ring bench (MHz) | 1531.7 (was 1551.7) | 1119.8 (was 1139.0) | 2046.7 (was 2066.0) |

The ring still starts from all nodes low, all high and a 20 mV imbalance with vctrl at vss. The
oscillator gain at 800 MHz rises by 20 % to 28 %, which the pump's gain code has to absorb, and at ss
800 MHz now falls in band 0.

## Run
Screening bench on a private copy at tt, ss and ff for the first table, then the oscillator bench at each
corner (`signoff sim signoff/keaquad.toml osc --corner tt`, ss, ff) and the ring bench
(`signoff sim signoff/kq_ring.toml ring --corner tt`, ss, ff) for the second. The oscillator bench now runs
36 dense points at ff where it ran 32, and took 6.1 minutes there against 5.1 before.
