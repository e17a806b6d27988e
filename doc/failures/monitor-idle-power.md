# Monitor idle power over its budget

## What failed
The first monitor drew 0.37 mW at the tt corner with the comparator clock held low and the mux passing I and Q, against about 0.3 mW.

## Cause
The mux and the XOR gates switch at 800 MHz and 1.6 GHz, and the first sizes (NAND4 stacks of 1.68 um, 0.84 um phase gates, 1.68 um AOI PMOS, 0.84 um chop switches) loaded every node more than the edges needed.

## Fix
The NAND4 stacks are 1 um, the phase gates and their selects 0.64 um, the chop switches minimum. The gates later grew again for accuracy (split stacks, matched true inputs), and the idle power is 0.33 mW at tt, 0.28 mW at ss and 0.36 mW at ff. This remains about 10% over the budget at tt. Holding the duty pair of one phase while idle would stop the b path and halve the XOR output rate, which the logic can choose. That state was not simulated.

## Run
`bench/monblocks.sp` at the tt, ss and ff corners (idle_power_mw).
