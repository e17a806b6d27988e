# keaquad

keaquad is a quadrature clock generator IP for the SKY130 1.8 V process. From a 100 MHz reference a
charge-pump PLL multiplies by 6, 7 or 8 and a two-stage differential ring oscillator gives four phases
(I, Q, Ib, Qb) at 600, 700 or 800 MHz. The two ring stages are a quarter period apart, so quadrature comes
from the ring itself. Each phase passes a differential-to-CMOS converter, a duty trim, a skew trim and a
spine buffer into a 150 fF clock-spine load. An XOR skew monitor with a clocked comparator lets the control
logic trim duty and spacing.

```
ref --> PFD (en) --> pump (N x gain code) --> R-C-C3 --> vctrl --> ring, 2 stages, 16 bands --> ip/in, qp/qn
         ^                                                               |
         +---------- TSPC /6 /7 /8 <-- tap <-- D2S(I) <------------------+
                                                                         v
                            D2S --> duty trim --> skew trim --> spine buffer --> 150 fF   (x4)
spine phases --> mux --> XOR, XNOR --> chop --> RC legs (50 ns) --> comparator --> control logic
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no
layout yet), in the `signoff run signoff/keaquad.toml` that `.ci/run` made on the commit that added this table.
The loop figures are from the loop bench at N = 8 (`make loop CORNER=tt`) and the range figures from the
oscillator bench (`make osc`). Spacing and duty are before any trim, with every duty code at 32 and every
skew code at 64. They are reported, not held.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock (plan's definition) | yes | no, still settling | yes | loop bench |
| Lock time from a 1 ns phase error (us) | 0.63 | 0.90 | 0.17 | loop bench |
| Residual phase error, last 20 reference cycles (ps) | 11.4 | 22.1 | 7.8 | loop bench |
| Output frequency (MHz) | 799.967 | 800.023 | 799.949 | loop bench |
| vctrl in lock (V) | 1.021 | 0.913 | 0.993 | loop bench |
| Band, oscillator gain at the middle preset (MHz/V) | 5, 464 | 1, 612 | 10, 365 | loop bench |
| Gain code, pump current (uA) | 4, 42.4 | 2, 32.9 | 6, 55.4 | loop bench |
| Power in lock, all four phases into 150 fF (mW) | 8.90 | 7.55 | 10.38 | loop bench |
| Untrimmed spacing I-Q, Q-Ib, Ib-Qb, Qb-I (deg) | 90.0, 91.9, 88.0, 90.2 | 90.1, 91.6, 88.1, 90.2 | 90.1, 91.5, 88.5, 89.9 | loop bench |
| Untrimmed duty I, Q, Ib, Qb (%) | 49.2, 49.1, 49.6, 49.2 | 51.9, 51.8, 52.2, 51.9 | 48.3, 48.1, 48.7, 48.2 | loop bench |
| Covered range (MHz) | 340 to 1552 | 210 to 1139 | 534 to 2068 | osc bench |
| Smallest band overlap (%) | 21.1 | 27.2 | 15.8 | osc bench |
| Oscillator gain nearest 800 MHz (MHz/V) | 414 | 435 | 235 | osc bench |
| Slowest band with vctrl at vss (MHz) | 339 | 208 | 534 | osc bench |
| Ring, four D2S with taps, nearest 800 MHz (mW) | 2.61, 0.76 | 2.07, 0.65 | 3.37, 0.92 | osc bench |

The loop locks at tt and ff. At ss the residual is 22.1 ps against 20 ps at the end of the 100-cycle run,
because the preset left a 2.6 % frequency error there and the loop was still settling, so the row for lock
at every corner stands in `signoff/pending`. The lock transient at tt is in `doc/lock_tt.png` and the tuning
curves in `doc/tuning_tt.png`, both from the same run. The loop design and its bench are described in
`doc/loop.md`, the design review in `doc/design_review.rst`, and each design failure in `doc/failures/`.

### CPU time

The whole transistor loop holds 760 transistors. Each loop bench run below includes the band search, the
gain and pump measurements and the 40 ns pre-run. The times are wall times on one core each, with the three
corners and the oscillator bench sharing 8 cores, in the same CI run.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (plan: 25 minutes) | 40.6 min | 36.6 min | 45.3 min |
| osc | 2.5 min | 2.1 min | 7.9 min |

Every corner of the loop runs past the plan's 25 minutes and past 30 minutes. The specification's two-run
form (a behavioural settling run and ten reference cycles on transistors) needs the block models, which are
not built yet, so the whole transistor loop still runs in CI. The whole CI run took 46 minutes on 8 cores.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice, GNU make and
Python 3 with venv. The SKY130 PDK must be under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest) are
installed into `build/venv` by the Makefile.

`signoff run signoff/keaquad.toml` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set everything up on a fresh machine:

```
make loop CORNER=tt    # the whole transistor loop at N = 8; prints lock, spacing and duty
make test              # the project's own tests
```

`make corners` runs the loop at the slow and fast corners, `make osc` the oscillator bench,
`make blocks CORNER=tt` every block bench (`bench/blocks.toml`, figures only, no rows), `make plots` the two
plots from the last runs, and `make signoff` the whole sign-off. `.ci/run` installs what it needs, runs
`make test` and then `signoff run` on every configuration in `signoff/`, and prints the time of every bench.

## Not built yet

The block models, the control logic `kq_ctrl` and its flow, the ring-and-trim and monitor benches, the jitter
budget, the drawn ring core, the planted faults, `make bist` and `make datasheet` are not built. `make model`,
`make budget`, `make layout`, `make bist` and `make datasheet` say so and fail. Each of these parts, and every
row that they would measure, stands in `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `kq_core`, the top level |
| `bench/` | ngspice decks, the command benches `osc.py` and `loop.py`, and the measurement code |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, design-failure notes and plots |
| `tests/` | tests of the measurement code, inputs in `tests/cases/` |
