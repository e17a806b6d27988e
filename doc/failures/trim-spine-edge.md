# Spine buffer edge too slow

The first spine buffer (driver pfet w=12, nfet w=6) gave a 20-80 % rise of 111 ps into 150 fF at tt against a target of 50 ps. The kit pfet is weak, so the driver now has a pfet of w=30 (nf=6) and an nfet of w=12 (nf=4) behind a predriver of w=6 and w=3, and the skew trim output inverter grew to w=3 and w=1.5 to drive it. The tt trim bench reads 50 ps.

## Run
`bench/trim.sp` at tt, figure rise_ps.
