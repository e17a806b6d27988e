# Skew trim loads float when switched off

## What failed
On the ring-and-trim bench the trimmed spacings and duties depended on the order in which codes had been set. At tt a fresh run at the codes that one search had ended on read 90.5 and 89.6 deg for Q to Ib and Ib to Qb, and 50.5 % duty on Ib, where the search itself had read 89.6 and 90.6 deg and 49.8 %. With every code at its centre the four spacings were 89.9, 92.7, 87.2 and 90.1 deg, although the four phase chains are the same circuit.

## Cause
A skew bit that is off leaves the source and drain of its gate-load nfet connected to nothing but the open switch. The coupling from the loaded node swung these nodes from -0.62 to +0.5 V, so the switch junction was forward biased at every low peak. Their mean level was still moving after 55 ns (the low peak went from -0.62 to -0.37 V), and the load of each off bit depended on that level. The off nodes of each phase started from their own state and saw their own code changes, so each chain settled to its own delay.

## Fix
Every switched load node now has a weak pfet (w=0.42 l=1) to vdd with its gate on the same code bit, as the ring's band switches have. An off node sits at vdd, where the gate load is off and adds only its overlap. A bit that is on turns the pfet off, so the switch does not fight it. With the fix the four untrimmed spacings at tt are 89.84 to 90.24 deg.

## Run
`signoff sim signoff/keaquad.toml ringtrim --corner tt --samples 0`, before and after the change, and a 60 ns transient at the same corner that saved the off nodes of the Ib skew trim at code 61.
