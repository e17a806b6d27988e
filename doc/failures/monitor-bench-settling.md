# Monitor bench read the legs before they settled

## What failed
The first bench started the legs at the ideal gate averages. The leg difference still moved 3.6 mV in the 40 ns before the comparator clock, which is 0.16 deg, and it was not monotonic.

## Cause
Two errors added up. The gate averages differ from the ideal ones by up to 10 mV because the XOR and XNOR outputs overlap at their edges. The first gate cycle after the operating point also puts a step of 14 to 24 mV on the legs, since x and xn sit at 0 and vdd until the first phase edges pass the mux. The main pole is also near 50 ns only with both capacitors counted, so the first leg (500 and 200 fF) gave about 70 ns.

## Fix
A 25 ns run now measures the averages at the leg inputs and the leg difference at 10 ns. The decision run starts the legs at the averages less that step. The leg capacitors are 350 and 150 fF for a 50 ns main pole. The drift before the clock is now 0.5 mV at tt and 1.9 mV at ss.

## Run
`bench/monblocks.sp` at the tt corner (settle_drift_mv), and a 300 ns deck that wrote the leg difference every 10 ns.
