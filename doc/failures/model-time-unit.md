# Model time lost below a nanosecond in Verilator

## What failed
The first model files used a 1 ns time unit with 1 fs precision and took the time in seconds from
`$realtime`. Icarus ran `tb_step` correctly, but the Verilator build printed no phase error within 10 s
of run. A trace of the oscillator showed the filter's next-step time stuck at 0.1 ns over the whole first
nanosecond and the ring's phase not advancing between steps.

## Cause
The filter and the oscillator compute step lengths and edge times from the difference of two `$realtime`
readings. In the Verilator build those readings inside the models' functions only moved in whole units of
1 ns, so every step inside a nanosecond had zero length and no edge was ever placed.

## Fix
Every model file and testbench now uses a 1 fs time unit, so the simulator's time is an integer number of
femtoseconds in both simulators. Delays are written as seconds times 1e15.

## Run
`tb_step` with a probe parameter set (band 5, gain 4, vctrl0 1.0 V, 60 cycles) in Icarus 13.0 and
Verilator 5.046. After the fix both print the same phase error at every reference edge, 200.0 ps at the
step and -7.52 ps after 60 cycles.
