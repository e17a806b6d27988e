# Pre-run frequency read while vctrl still recovers

## What failed
With the pre-runs cut from 64 to 44 ns and 16 ring periods measured from 20 ns on, the ss loop bench
corrected the preset to the same vctrl as before (0.96934 V) but read its offset as -74.3 ppm, where the
CI run had read -50.8 ppm over 32 periods. The transistor step response was unchanged (overshoot 6.17 %,
final error +8.22 ps), but the model, which takes the offset as its frequency error, overshot 5.00 %, and
the model error rose from 15.2 % to 19.0 %.

## Cause
The pre-run starts the ring from a static state. As it starts, it draws vctrl about 0.7 mV down at ss
(0.9686 V over the first 4 ns against 0.9693 V at 56 ns, CI run's second ss pre-run), and C3 recovers
through R with R C3 near 14 ns. On the same run the ring read -63.8 ppm over 20 to 44 ns, -25.5 ppm over
30 to 60 ns and -17.2 ppm over 44 to 60 ns. Any window that starts at 20 ns therefore reads the ring low,
and the shorter window read it lower still. The loop itself runs most of its 60 cycles with vctrl
recovered, while the model starts at the offset it is given and keeps it.

## Fix
The pre-run measures its 16 periods from 48 ns on (3.4 R C3 at ss) and stops at 72 ns. The divider's edges
for placing the step are still taken from 20 ns on, so the loop run is unchanged. Rerunning the model on
the CI run's ss transistor response with offsets of -50.8, -25 and -17 ppm gave model errors of 15.2,
10.8 and 9.4 %.

## Run
`signoff sim signoff/keaquad.toml loop --corner ss` with the 44 ns pre-runs, the model rerun with other
offsets against the CI run's ss transistor response, then the loop bench at ss with the 72 ns pre-runs. That
run read -35.8 ppm at 0.96932 V, and its model error was 12.4 %.
