# Divider silent in the first closed-loop run

## What failed
The first whole-loop pre-run gave one fb edge in 30 ns. The ring oscillated, but every D2S output sat high.

## Cause
The deck started with `uic`, so every node without an `.ic` began at 0 V. The beta-multiplier bias needs about
0.9 us to start from 0 V, and until then `ib_d2s` sat near 0.13 V and the converters had no current.

## Fix
The bias, pump, hold and filter nodes now start at their own operating point (see `loop-operating-point.md`),
and the reference is placed only after a 100 ns pre-run in which the converters, trims and divider settle.

## Run
`bench/loop.py` at tt, pre-run `loop_pre`.
