# Cases for the waveform tests

| File | Use |
|------|-----|
| rc_raw.cir | RC deck that the raw reader's tests run with `ngspice -b` in a temporary folder, for a binary and an ASCII transient and a complex AC raw file |
| lock_small.csv | a damped sine typed in numpy, only to exercise the lock plot |

The truncated, empty and garbled raw files are cut from the ngspice output in a temporary folder by the tests.
No raw file is kept under version control.
