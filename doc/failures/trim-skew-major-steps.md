# Skew trim steps too large at the major code transitions

The first full sweep at tt was monotonic but stepped 2.65 ps at code 64, 2.36 ps at 32 and 2.05 ps at 16, against a typical 1.05 ps. The per-unit delay of each bit rose from 0.94 ps for bits 0 and 1 to 1.11 ps for bits 3 to 6.

A switched-off load still couples to the node through its gate overlap and the floating diffusion, and a single finger has more diffusion per unit than a shared many-finger device, so the low bits lose more of their weight. We widened the gate loads of bits 0, 1, 2 and 3 by 17, 18.5, 4.5 and 1 %. The largest step at tt fell to 1.70 ps (0.49 deg) at code 64, which would have been about 2.3 ps at ss against a limit of 2.08 ps.

Measured one bit at a time from code 0, bits 5 and 6 were within 1 % of the others, yet the steps at codes 32 and 64 were 0.25 and 0.6 ps above a typical step, and about twice that at ss. We shortened the gate loads of bit 5 by 0.7 % and of bit 6 by 1.2 %. Narrowing them instead was not possible because a finger below w=0.42 has no model bin. The largest step is now 1.19 ps at tt and 1.52 ps (0.44 deg) at ss. At ff the code 64 step falls to about 0.5 ps against a typical 0.95 ps, still monotonic.

## Run
`bench/trim.sp` at tt, ss and ff, skew sweep.
