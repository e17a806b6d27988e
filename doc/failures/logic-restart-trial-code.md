# A restart left a trial code on the outputs

## What failed
The reference was stopped for 2 us, 1.5 us into the third spacing search of a calibration rerun at tt and
N = 8. After it returned the sequence restarted and calibrated again, but Qb's trial skew code 72 stayed on
the output from the restart through lock (10 us), against 65 from the completed calibration, about 2.6 deg
at 800 MHz. A stop 1.5 us into the third duty search of the first calibration left Ib's trial duty code 22
and the finished codes of I and Q the same way.

## Cause
A restart reset the sequencer, the band search and the monitor, but no trim code, so the codes of an
interrupted search stayed where the search had left them until the next calibration wrote them again.

## Fix
A second register set keeps the codes of the last completed calibration (the centre codes after reset), and
every restart loads it before the band search. Both cases now hold those codes on every cycle from the
restart to lock, and calibrate again without fail.

## Run
`bench/logic.py` cases `reference_stop_duty` and `reference_stop_spacing` in Verilator, on the previous and
the new `kq_ctrl`.
