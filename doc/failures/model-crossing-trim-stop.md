# Model bench stopped by the duty trim at the cold crossings

## What failed
At ss, 1.71 V and -40 C with the resistor and capacitor high, the model bench stopped in the trim table with
an IndexError, before it printed any loop figure (model bench on `bench/crossings.toml` at commit 86ad4c2,
corner ss_cold). The same stop was known at ff, 1.89 V and -40 C with the passives high.

## Cause
The duty trim chains for codes 56 and 63 passed no edge at 800 MHz, and their outputs stayed low, so
`trim_tables` found no rising edge to measure from. Codes 0 to 48 passed the clock. The duty trim's bias
comes from the beta multiplier, as at the crossing ff_rc_high.

## Fix
Not mended here, since the duty trim's bias and range are another part of the design. So that the loop is
judged at these two crossings, `bench/loopcheck.py` (bench `loopcheck` of `bench/crossings.toml`) runs the
model bench's block runs for the loop alone, with the same functions, and prints the same loop figures.

## Run
Model bench at ss_cold on commit 86ad4c2 and at ss_cold and ff_rc_high on commits 6c2ef6b and 68c646e, and loopcheck at
ss_cold and ff_rc_high on commits 86ad4c2 (with this loopcheck) and 7a12796.
