# Comparator clock-to-out over 1 ns

## What failed
The first comparator took 1.1 to 1.8 ns from the clock to out at the tt corner with 40 to 50 mV at its inputs.

## Cause
The input pair (4/0.5 um) started with about 0.3 V of overdrive from a 0.9 V common mode, and the tail (2 um) and the cross-coupled devices (1 um) were small, so the outputs took about 0.5 ns to separate and the NAND latch then switched on a slow edge.

## Fix
The input pair is 6/0.3 um with about the same gate area, the tail 4 um, and the cross-coupled NMOS and PMOS 2 and 1.5 um. The delay is now 0.50 to 0.57 ns at tt.

## Run
`bench/monblocks.sp` at the tt corner (clk_to_out_ps).
