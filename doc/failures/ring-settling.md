# Frequency drifts after start-up

## What failed
With every band switch off, the frequency measured at the D2S output of band 0 moved by 0.5 % between
4 and 15 ns after the start, more than the 0.1 % that the oscillator bench must resolve.

## Cause
Two slow nodes. The switch node under each off band capacitor floated and was pumped by the ring swing
through the switch junction. The D2S bias node, shared by four mirrors, settled over a few
nanoseconds to its value under switching.

## Fix
A weak PMOS (0.42/1, gate on the band bit) holds each off switch node at vdd, which also keeps the
junction reverse biased and raised the top band by about 9 %. The bench leaves the first 6 ns out of
every measurement, which the bias needs.

## Run
Oscillator sweep at tt, band 0 at vctrl 0.6 and 1.4 V, frequency taken over 2 to 4, 4 to 6, 6 to 10,
10 to 15 and 15 to 30 ns.
