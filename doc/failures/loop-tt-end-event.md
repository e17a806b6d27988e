# Event at the end of the tt loop run

## What failed
In the CI run of commit ede5004 the last three reference cycles of the tt loop run moved fb from -5.0 to
+2.4 ps, while vctrl dipped by 0.3 mV at 580 to 610 ns after 400 ns within 0.1 mV. Nothing in the deck
changes there, and the lock window counts those cycles.

## Cause
Not found. Our own tt run of the same deck (scratch run of commit 69de90b, 0.631 us, with the idle monitor,
comparator latch, bias, pump and filter nodes saved) shows the same event. Read in 10 ns windows over the
lock window, every idle monitor node, the comparator's latch and the bias lines stay within 3 uV of their
levels, and the reference source's edges lie on their ideal times to 1 fs, so no source and no idle node
starts it. The PFD's up pulse starts 1.6 ps later after the reference edge from 561 to 591 ns and the phase
error drifts from -5.3 to -4.7 ps, before vctrl falls. At 591.343 ns, on the corner where the reference
source's rising ramp ends, a time point had landed 49 fs ahead of the corner, and ngspice stepped 49 fs onto
it and restarted its step pattern from 0.1 ps, which moved the points of the PFD's pulses by 8 ps against
every earlier cycle. Rerun with `minbreak` at 60 fs, the deck is the same to the point up to 591.343 ns and
then takes no step below 1.1 ps after 100 ns, but vctrl still dips by 0.23 mV (0.29 mV before) and fb still
moves to +0.5 ps (+2.4 ps before) by 621 ns. The 49 fs step deepened the event but does not start it. The
step pattern of 25 ps over the PFD's pulses, which drifts slowly from cycle to cycle, is the remaining
suspect and was not tested.

## Fix
Every loop deck sets `minbreak` to 1 ps, which removes such steps (the run also had steps of 150 and 189 fs
ahead of the same corner at 76 and 71 ns). The loop run now ends at 0.40 us at tt and ss, before the event,
and at 0.64 us at ff, whose last 20 edges stay within 5.78 ps. The cause stays open.

## Run
`signoff sim signoff/keaquad.toml loop --corner tt` in a scratch clone with extra saved nodes, then its
loop deck alone with `.option minbreak=6e-14`, both read in 10 ns windows and edge by edge from 500 ns on.
