# Skew trim steps too large at the major code transitions

The first full sweep at tt was monotonic but stepped 2.65 ps at code 64, 2.36 ps at 32 and 2.05 ps at 16, against a typical 1.05 ps. The per-unit delay of each bit rose from 0.94 ps for bits 0 and 1 to 1.11 ps for bits 3 to 6.

A switched-off load still couples to the node through its gate overlap and the floating diffusion, and a single finger has more diffusion per unit than a shared many-finger device, so the low bits lose more of their weight. We widened the gate loads of bits 0, 1, 2 and 3 by 17, 18.5, 4.5 and 1 %. The largest step at tt fell to 1.70 ps (0.49 deg) at code 64.

## Run
`bench/trim.sp` at tt, skew sweep.
