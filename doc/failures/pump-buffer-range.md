# Pump replica buffer lost the top of the vctrl window

## What failed
The first buffer was two five-transistor OTAs in parallel, an NMOS pair with a PMOS mirror load and a PMOS pair with an NMOS mirror load. At vctrl = 1.4 V (typical corner) the dummy node sat 120 mV below vctrl, and the locked-state charge in `bench/cp.sp` read a static offset of -137 ps.

## Cause
The kit's pfet_01v8 needs about 1.0 V of gate drive at a few microamps (1.03 V at 10 uA for w=20 l=0.5, typical). The PMOS pair therefore only works below about 0.5 V, and the PMOS diode load pulled the NMOS pair's drain down to about 0.52 V, so that pair went into triode above about 1.1 V.

## Fix
The buffer is now an NMOS-input symmetrical OTA. Both pair drains sit on wide PMOS diodes, and the output is built from a PMOS copy of one side and an NMOS-mirrored copy of the other. The pair is wide (w=40 l=0.5) to keep its gate drive low at vctrl = 0.6 V.

## Run
`bench/cp.sp` at the tt corner, locked-state section at vctrl = 1.4 V.
