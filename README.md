# keaquad

keaquad is a quadrature clock generator IP for the SKY130 1.8 V process. From a 100 MHz reference a
charge-pump PLL multiplies by 6, 7 or 8 and a two-stage differential ring oscillator gives four phases
(I, Q, Ib, Qb) at 600, 700 or 800 MHz. The two ring stages are a quarter period apart, so quadrature comes
from the ring itself. Each phase passes a differential-to-CMOS converter, a duty trim, a skew trim and a
spine buffer into a 150 fF clock-spine load. The control logic `kq_ctrl` brings the loop up from reset,
picks the band and the pump gain code from fb counts, watches lock and the reference, and trims duty and
then spacing against an XOR skew monitor with a chopped RC filter and a clocked comparator.

```
ref --> PFD (en) --> pump (N x gain code) --> R-C-C3 --> vctrl --> ring, 2 stages, 16 bands --> ip/in, qp/qn
         ^                                       ^ hold, presets                                  |
         +---------- TSPC /6 /7 /8 <-- tap <-- D2S(I) <-------------------------------------------+
                          | fb                                                                    v
                          v                    D2S --> duty trim --> skew trim --> spine buffer --> 150 fF (x4)
   kq_ctrl (ref and fb clocks) --> en, N, gain, band, hold, presets, duty and skew codes, mux, chop, cclk
        ^
        +-- comparator <-- RC legs (50 ns) <-- chop <-- XOR, XNOR <-- mux <-- spine phases
```

## Results

Every figure below comes from the `signoff run` of `signoff/keaquad.toml` and `signoff/kq_ring.toml` that
`.ci/run` made in a fresh clone of commit 4d81bdf (the CI run). The commit that added this table changes
only documents, `signoff/pending` and the wording of the logic bench's no-corners reason. Its source is the schematic (transistors with junction
areas and estimated wire loads, no layout yet) or the model (real-number SystemVerilog models and the loop
equations, with parameters from block runs on the schematic at the same corner). The bench is named in the
last column. Rows of the specification that are missed are in bold and stand in `signoff/pending`.

| Figure | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| Lock from preset codes after a 0.2 ns step | yes | yes | yes | schematic | loop |
| Residual phase error, last 20 reference cycles (ps) | 8.18 | 9.04 | 10.85 | schematic | loop |
| Phase error settled to (ps) | -3.3 | +8.2 | +5.3 | schematic | loop |
| Preset frequency offset after the pre-runs (ppm) | 79.0 | -50.8 | -30.0 | schematic | loop |
| Output frequency (MHz) | 799.961 | 799.990 | 799.953 | schematic | loop |
| Band, gain code, vctrl in lock (V) | 4, 4, 0.949 | 1, 1, 0.969 | 10, 8, 1.052 | schematic | loop |
| Power in lock, four phases into 150 fF (mW) | 8.31 | 7.14 | 9.91 | schematic | loop |
| Model against transistors on the step (%) | 2.8 | **24.7** | 8.5 | model and schematic | loop |
| Untrimmed spacing (deg) | 89.95 to 90.06 | 89.92 to 90.06 | 89.91 to 90.06 | schematic | loop |
| Untrimmed duty (%) | 49.42 to 49.47 | 52.23 to 52.26 | 48.42 to 48.44 | schematic | loop |
| Covered range (MHz) | 334 to 1454 | 203 to 1054 | 501 to 1968 | schematic | osc |
| Smallest band overlap on the credited window (%) | 12.77 | 20.62 | 10.43 | schematic | osc |
| Slowest band with vctrl at vss (MHz) | 306.0 | 180.5 | 495.7 | schematic | osc |
| Oscillator gain at 800 MHz (MHz/V) | 727.7 | 879.3 | 546.9 | schematic | osc |
| Supply pushing at 800 MHz (MHz/V) | 765.0 | 816.4 | 664.5 | schematic | osc |
| Ring, four D2S with taps, at 800 MHz (mW) | 2.54, 0.78 | 1.81, 0.67 | 3.55, 0.94 | schematic | osc |
| Fastest band at vdd - 0.4 V, ring core alone (MHz) | 1532 | 1120 | 2047 | schematic | ring |
| Bandwidth at the credited window's ends, N = 6, 7, 8 (MHz) | 3.18 to 3.20 | 3.78 to 3.96 | 2.72 to 2.74 | model | model |
| Phase margin there (deg) | 65.2 | 65.3 to 65.5 | 61.3 | model | model |
| Bandwidth at the 600, 700, 800 MHz lock points (MHz) | 5.53 to 5.73 | 6.50 to 6.82 | 4.31 to 4.44 | model | model |
| Gain code picked, N = 6, 7, 8 | 8, 5, 4 | 4, 1, 0 | 11, 9, 7 | model | model |
| PFD and pump gain at -10 and +10 ps, share of Icp times the error | 1.09, 1.09 | 1.10, 1.10 | 1.10, 1.11 | schematic | model |
| Reference spur, worst N (dBc, stretch) | -66.2 | -65.4 | -67.5 | model | model |
| Lock and calibration from cold start, N = 8 (us) | 35.2 | 35.3 | 34.3 | model | model |
| Spacing after the monitor-driven calibration (deg) | 88.19 to 91.74 | 88.73 to 90.74 | **88.58 to 93.56** | model | model |
| Duty after the monitor-driven calibration (%) | **52.05 to 53.29** | **54.20 to 55.01** | **50.81 to 53.02** | model | model |
| Spacing after trim on the measured edges (deg) | 89.99 to 90.01 | 89.54 to 90.45 | 89.75 to 90.16 | schematic | ringtrim |
| Spacing after trim, 8 mismatch samples at tt (deg) | **89.31 to 90.74, sample 5 gives no figure** | | | schematic | ringtrim |
| Untrimmed spacing at 800 MHz (deg, reported) | 89.85 to 90.20 | 89.73 to 90.29 | 89.89 to 90.10 | schematic | ringtrim |
| Duty after trim (%) | 49.78 to 49.79 | 50.05 to 50.09 | 50.15 to 50.29 | schematic | ringtrim |
| Duty after trim, 8 mismatch samples at tt (%) | **44.69 to 54.78, sample 5 gives no figure** | | | schematic | ringtrim |
| Trim codes, duty (all four) and skew I, Q, Ib, Qb | 28; 64, 64, 64, 64 | 54; 48, 47, 48, 47 | 19; 67, 67, 67, 67 | schematic | ringtrim |
| Monitor error at -10, 0, +10 deg (deg) | **-1.84**, -0.49, **+1.57** | **-1.54**, -0.51, +0.83 | **-1.82**, -0.00, +1.12 | schematic | monitor |
| Monitor error, 8 mismatch samples at +-10 deg (deg) | **-8.11 to +8.28, sample 3 gives no figure** | | | schematic | monitor |
| Largest skew trim step at 800 MHz (deg) | 0.559 | 0.490 | **0.602** | schematic | monitor |
| Logic bench: failed checks, checks, unknown outputs after reset | 0, 203, 0 | | | model and RTL | logic |

The supply pushing is larger than the oscillator gain at tt and ff, so a supply step moves the ring harder
than its control. A supply-independent bias for the always-on tail was tried and lost the band overlap, so it
was taken out (`doc/failures/ring-supply-pushing.md`).

The monitor reads each phase's duty low by 2.1, 3.1, 4.2 and 5.2 % at tt for I, Q, Ib and Qb, in both chop
states, so the calibrated duty misses 49 to 51 % at every corner in the model, and at ff the duty difference
within the Qb-I pair moves that spacing to 93.6 deg. The skew trim moves falling edges by about 0.8 of its
rising step, and the XOR nulls the mean of both, which sets most of the monitor's error at +-10 deg. In the
mismatch samples the untrimmed duty spreads from 35 to 58 %, beyond the duty trim's range. These are the
open design faults of this step, each listed in `signoff/pending`.

### CPU time

Wall time of each run on one core, with up to eight runs sharing the 8 cores, in the CI run. The loop
bench's own transistor run (`loop_run_min`) took 21.8, 19.9 and 25.0 minutes at tt, ss and ff, inside the
30 minutes a corner. The sign-off of keaquad took 78 minutes (364 core minutes) against the 50 aimed at,
which stands in `signoff/pending`.

| Bench | tt | ss | ff | Mismatch samples |
|---|---|---|---|---|
| loop | 38.1 | 38.0 | 44.4 | |
| model | 14.5 | 13.7 | 20.1 | |
| monitor | 14.3 | 15.6 | 20.1 | 7.8 to 9.1 |
| ringtrim | 4.0 | 6.1 | 5.6 | 4.4 to 6.4 |
| osc | 2.3 | 2.0 | 6.5 | |
| logic (no corners) | 5.7 | | | |
| ring (kq_ring alone) | 0.1 | 0.1 | 0.1 | |

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice, Icarus Verilog,
Verilator, GNU make and Python 3 with venv. The SKY130 PDK must be under `$PDK_ROOT`. Python packages (numpy,
matplotlib, pytest) are installed into `build/venv` by the Makefile.

`signoff run signoff/keaquad.toml` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set everything up on a fresh machine:

```
make loop CORNER=tt    # the whole transistor loop at N = 8; prints lock, spacing and duty
make test              # the project's own tests
```

`make loop` exits 0 when the loop's rows (lock_typical, lock, power and model_agreement) hold at that
corner, and 1 when one of them misses or the bench fails. It takes 35 to 45 minutes on one core.

| Target | What it runs |
|---|---|
| `make corners` | the loop bench at ss and ff |
| `make osc` | the oscillator bench (`CORNER=tt` by default) |
| `make model` | the logic bench: `kq_ctrl` around the real-number models in Icarus and Verilator |
| `make blocks CORNER=tt` | every block bench in `bench/blocks.toml`, figures only |
| `make plots` | the tuning and lock plots from the last runs |
| `make signoff` | the whole sign-off of every configuration |

`.ci/run` installs what it needs, compiles the logic, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints the time of every bench and the core minutes of each configuration.

## Not built yet

The jitter budget (`make budget`), the drawn ring core (`make layout`), the planted faults of the circuits
and the layout, the logic's OpenROAD flow, `make bist` and `make datasheet` are not built, and the crossing
corners have not been run. Each stands in `signoff/pending`, and the targets say so and fail.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, `kq_vco` (ring, converters and taps) and `kq_core`, the top level |
| `rtl/` | `kq_ctrl`, the control logic |
| `model/` | real-number SystemVerilog models of the blocks, their testbenches and `run.py` |
| `bench/` | ngspice decks, the command benches, the logic bench and the measurement code |
| `signoff/` | the configurations, the copies of the locked limits, and the pending list |
| `doc/` | loop, logic and model notes, design review, design-failure notes and plots |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
