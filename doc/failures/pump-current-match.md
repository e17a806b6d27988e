# Pump down current above up current over the window

## What failed
With a unit sink reference, the down current was 1.7 % above the up current at vctrl = 1.0 V and 3.6 % above it at 1.31 V at the slow corner (6.2 % at gain code 7). The step from gain code 3 to 4 was 15.06 % at the slow corner.

## Cause
The up sources run at a source-drain voltage near 0.6 V at mid window, against 1.16 V for their diode reference. The sink sources run near 0.8 V, against 0.69 V for theirs. Channel-length modulation moves both currents in the direction that favours the sink. The code 3 to 4 step was set by a 17/10 ratio in stage C with no margin.

## Fix
The sink reference diode is 2 % wider than a sink unit (w=4.08), which centres the two currents at mid window. Stage C switches 6.86 units instead of 7. The slow corner now reads within 2 % at the nominal code over the whole window (-3.9 % at code 7 and 1.31 V), and the largest gain step is 14.95 %.

## Run
`bench/cp.sp` at the ss corner, current section.
