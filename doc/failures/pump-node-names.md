# Pump gain table scrambled by a shared node name

## What failed
After the buffer was rewritten, the gain table in `bench/cp.sp` read ratios from 0.27 to 3.9 in no order, and up and down currents differed by 57 %.

## Cause
The new buffer nodes were named `xa` and `xb`, which were already the switched-leg nodes of gain stages A and B. The buffer shorted the gain switches.

## Fix
The buffer nodes were renamed `oa`, `ob` and `om`. Internal node names in `kq_cp` must stay unique per stage.

## Run
`bench/cp.sp` at the tt corner, gain table section.
