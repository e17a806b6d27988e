# Cases for the waveform tests

| File | Made by |
|------|---------|
| rc_tran_binary.raw | `ngspice -b rc_raw.cir` in this folder (transient, binary) |
| rc_tran_ascii.raw | `ngspice -b rc_raw.cir` in this folder (transient, ASCII) |
| rc_ac.raw | `ngspice -b rc_raw.cir` in this folder (AC, complex, binary) |
| lock_small.csv | a damped sine typed in numpy, only to exercise the lock plot |

The truncated, empty and garbled raw files are cut from these in a temporary folder by the tests.
The local `.gitignore` keeps these raw files under version control, since the top-level one ignores `*.raw`.
