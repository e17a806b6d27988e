# Monitor idle power over its budget

## What failed
The first monitor drew 0.37 mW at the tt corner with the comparator clock held low and the mux passing I and Q, against about 0.3 mW.

## Cause
The mux and the XOR gates switch at 800 MHz and 1.6 GHz, and the first sizes (NAND4 stacks of 1.68 um, 0.84 um phase gates, 1.68 um AOI PMOS, 0.84 um chop switches) loaded every node more than the edges needed. Nothing stopped that switching after calibration.

## Fix
The NAND4 stacks are 1 um, the phase gates and their selects 0.64 um, the chop switches minimum. The gates later grew again for accuracy (split stacks, matched true inputs), and the monitor draws 0.33 mW at tt while it reads a pair (0.28 mW at ss and 0.36 mW at ff).

The mux now has an idle input m3. With m3 high every a select and every b select is low, so a and b sit at logic zero, the XOR outputs stay static and the legs settle at the rails. The selects are static logic, so the eight reading codes keep their matched delays. Idle, the monitor supply carries 3.9e-5 mW (39 nW) at tt, and a and b stay within 3 uV of ground.

## Run
`bench/monblocks.sp` at the tt corner (active_power_mw 0.330, idle_power_mw 3.85e-5, idle_a_max_v and idle_b_max_v 2.5 uV). `bench/muxorder.sp` at tt gives the four pair lags with m3 low (79.90, 84.91, 95.01 and 100.18 deg for 80, 85, 95 and 100 deg at the inputs) and a and b held below 3 uV with m3 high. The earlier active figures at ss and ff are from the same bench before the idle input was added.
