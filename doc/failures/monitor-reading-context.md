# Monitor reading converted with delays from other runs

## What failed
The first monitor bench turned the loaded code into degrees with the trimmed chain's delay at that code, and took the skew at the monitor inputs as the injected skew plus the difference of the two chains' delays at code 64. Each delay was kept from the first run that measured it. At tt the skew at the inputs came out as -10.586 deg for -10 deg injected and -0.586 deg for none, because the delays had been measured with Q 10 deg early.

## Cause
A chain's delay at a given code is not fixed. With Q moved 10 deg earlier its delay at code 64 differed from the I chain's by 2 ps (0.59 deg), and with no skew by 0.35 ps. The four chains share the duty trim bias and drive the same mux, so the delay depends on where the other phases' edges fall. The coupling path was not isolated further.

## Fix
Every figure of a reading now comes from runs with the same phases. The error is 90 deg less the rising-edge spacing measured at the loaded code, and the skew at the inputs is the rising-edge spacing at code 64 less 90 deg, both with the skew and duty of that reading. This equals the reading less the injected skew when the chains are alike, and it keeps a mismatch sample's own chain skew in the skew that the monitor must read.

## Run
`bench/monitor.py` at the tt corner, printing the skew at the inputs and the reading for each injected skew.
