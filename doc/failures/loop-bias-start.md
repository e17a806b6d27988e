# Divider silent in the first closed-loop run

## What failed
The first whole-loop pre-run gave one fb edge in 30 ns. The ring oscillated, but every D2S output sat high.

## Cause
The deck started with `uic`, so every node without an `.ic` began at 0 V. The beta-multiplier bias needs about
0.9 us to start from 0 V, and until then `ib_d2s` sat near 0.13 V and the converters had no current.

## Fix
The loop and oscillator decks solve the operating point with the `.ic` values held (no `uic`), so the bias,
the pump's replica buffer and every converter start settled, and only the ring, vctrl and the filter's main
node are preset.

## Run
`bench/loop.py` at tt, pre-run `loop_pre`.
